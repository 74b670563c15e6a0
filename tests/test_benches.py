import math

import numpy as np
import pytest

from huerta_pa import benches, hierarchy

# DRIVE


def test_open_circuit_amplitude():
    # -10 dBm available from 50 ohm is 0.1 V across the matched load, 0.2 V of EMF
    assert benches.open_circuit_amplitude(-10.0) == pytest.approx(0.2, rel=1e-9)
    assert benches.open_circuit_amplitude(0.0, ohms=200.0) == pytest.approx(math.sqrt(1.6), rel=1e-9)


def test_staircase_holds_each_level_to_its_end():
    points = benches.staircase([-10.0, 0.0], dwell=10e-9, ramp=1e-9)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (pytest.approx(1e-9), pytest.approx(0.2))
    assert points[2] == (pytest.approx(10e-9), pytest.approx(0.2))
    assert points[3] == (pytest.approx(11e-9), pytest.approx(math.sqrt(0.4)))
    assert points[-1] == (pytest.approx(20e-9), pytest.approx(math.sqrt(0.4)))
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_pwl_line_names_its_node():
    line = benches.pwl_line("venvelope", [(0.0, 0.0), (1e-9, 0.5)])
    assert line.startswith("venvelope envelope 0 pwl(")


# LEVEL MEASUREMENTS


def synthetic_levels(amplitudes, currents, dwell, points_per_cycle=64):
    period = benches.PERIOD
    count = len(amplitudes)
    time = np.arange(0, count * dwell + period, period / points_per_cycle)
    level = np.minimum((time // dwell).astype(int), count - 1)
    antenna = np.array(amplitudes)[level] * np.sin(2 * np.pi * benches.FREQUENCY * time)
    supply = -np.array(currents)[level]
    return {"time": time, "v(ant)": antenna, "i(vdd)": supply}


def test_level_powers_known_answer():
    dwell = 20 * benches.PERIOD
    data = synthetic_levels([1.0, 0.5], [0.010, 0.020], dwell)
    pout, pdc = benches.level_powers(data, [-10.0, -5.0], dwell, vdd=3.0)
    # 1 V peak into 50 ohm is 10 mW
    assert pout[0] == pytest.approx(10.0, abs=0.01)
    assert pout[1] == pytest.approx(10.0 - 6.0206, abs=0.01)
    assert pdc == pytest.approx([0.030, 0.060], rel=2e-3)


def test_level_windows_end_at_each_level():
    windows = benches.level_windows(3, dwell=1e-8)
    assert [stop for _, stop in windows] == pytest.approx([1e-8, 2e-8, 3e-8])
    assert all(stop - start == pytest.approx(benches.MEASURE_CYCLES * benches.PERIOD) for start, stop in windows)


# DEVICE STRESS


def stress_data(first_drain, second_drain):
    time = np.linspace(0, 1e-9, 101)
    swing = np.sin(2 * np.pi * 2.45e9 * time)
    return {
        "time": time,
        "v(d1)": 1.0 + first_drain * swing,
        "v(g1)": np.full_like(time, 0.2),
        "v(d2)": 1.0 + second_drain * swing,
        "v(g2)": -0.5 * swing,
    }


DEVICES = [hierarchy.Mos("x.m1", "d1", "g1", "0"), hierarchy.Mos("x.m2", "d2", "g2", "0")]


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_device_stress_picks_the_worst_in_either_order(first, second):
    data = stress_data(first, second)
    vds, vgd, worst_vds, worst_vgd = benches.device_stress(data, DEVICES, 0.0, 1e-9)
    assert vds == pytest.approx(1.0 + max(first, second), abs=1e-3)
    assert worst_vds == ("x.m1" if first > second else "x.m2")
    # the second gate moves against its drain, adding 0.5 V to that device's swing
    first_vgd, second_vgd = 0.8 + first, 1.5 + second
    assert vgd == pytest.approx(max(first_vgd, second_vgd), abs=2e-3)
    assert worst_vgd == ("x.m1" if first_vgd > second_vgd else "x.m2")


def test_device_stress_missing_node_fails():
    data = stress_data(1.0, 1.0)
    del data["v(g2)"]
    with pytest.raises(ValueError, match="not saved"):
        benches.device_stress(data, DEVICES, 0.0, 1e-9)


def test_device_stress_empty_window_fails():
    with pytest.raises(ValueError, match="too few samples"):
        benches.device_stress(stress_data(1.0, 1.0), DEVICES, 2e-9, 3e-9)


# HIERARCHY

NETLIST = """
.subckt leaf A B VSS
XM1 A G VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 B G A VSS sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XR1 A G VSS rppd w=1u l=1u
.ends
.subckt huerta_pa RFIN RFOUT VDD VSS
xone rfin net1 VSS leaf
xtwo net1 rfout VSS leaf
.ends huerta_pa
"""


def test_pa_devices_flattens_names():
    devices = hierarchy.pa_devices(NETLIST)
    names = {device.name: device for device in devices}
    assert set(names) == {"xpa.xone.xm1", "xpa.xone.xm2", "xpa.xtwo.xm1", "xpa.xtwo.xm2"}
    assert names["xpa.xone.xm1"] == hierarchy.Mos("xpa.xone.xm1", "rfin", "xpa.xone.g", "0")
    assert names["xpa.xtwo.xm2"].source == "xpa.net1"
    assert "xpa.xone.g" in hierarchy.saved_nodes(devices)
    assert "0" not in hierarchy.saved_nodes(devices)


def test_pa_devices_without_top_fails():
    with pytest.raises(ValueError, match="huerta_pa"):
        hierarchy.pa_devices(NETLIST.replace("huerta_pa", "other"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        hierarchy.read_subcircuits(".subckt leaf A B\nR1 A B 1\n")


# Cell B as Magic extracts it: its own device and net names, three pairs on one side, two on
# the other, and a shorted dummy at a row end.
EXTRACTED = """
.subckt pa_cell_b INP INN OUTP OUTN VG2 VSS
X0 VSS INP a_110_n40# VSS sg13_hv_nmos w=80u l=0.45u ng=8
X1 a_110_n40# G2P OUTP VSS sg13_hv_nmos w=80u l=0.45u ng=8
X2 OUTP G2P a_370_n40# VSS sg13_hv_nmos w=80u l=0.45u ng=8
X3 a_370_n40# INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
X4 a_630_n40# INP VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
X5 OUTP G2P a_630_n40# VSS sg13_hv_nmos w=80u l=0.45u ng=8
X6 a_890_n40# INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
X7 OUTN G2N a_890_n40# VSS sg13_hv_nmos w=80u l=0.45u ng=8
X8 OUTN G2N a_1150_n40# VSS sg13_hv_nmos w=80u l=0.45u ng=8
X9 a_1150_n40# INN VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
X10 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
X11 VG2 G2P VSS rppd w=1u l=10u
.ends
.subckt huerta_pa RFIN RFOUT VDD VSS
xb inp inn outp outn VDD VSS pa_cell_b
.ends
"""


def test_power_stack_by_nets_on_magic_names():
    devices = hierarchy.pa_devices(EXTRACTED)
    inputs, cascodes = hierarchy.power_stack(devices, "xpa.xb")
    assert sorted(device.name for device in inputs) == ["xpa.xb.x0", "xpa.xb.x3", "xpa.xb.x4", "xpa.xb.x6", "xpa.xb.x9"]
    assert sorted(device.name for device in cascodes) == ["xpa.xb.x1", "xpa.xb.x2", "xpa.xb.x5", "xpa.xb.x7", "xpa.xb.x8"]
    assert {device.gate for device in inputs} == {"xpa.inp", "xpa.inn"}
    assert {device.gate for device in cascodes} == {"xpa.xb.g2p", "xpa.xb.g2n"}
    assert inputs[0].current == "@n.xpa.xb.x0.nsg13_hv_nmos[ids]"
    # X0 and X1 are written source first, as Magic may write a finger; both come back turned
    assert (inputs[0].drain, inputs[0].source) == ("xpa.xb.a_110_n40#", "0")
    turned = next(device for device in cascodes if device.name == "xpa.xb.x1")
    assert (turned.drain, turned.source) == ("xpa.outp", "xpa.xb.a_110_n40#")


def test_power_stack_without_cascodes_fails():
    broken = EXTRACTED.replace("a_110_n40# G2P OUTP", "a_999_n40# G2P OUTP")
    with pytest.raises(ValueError, match="xpa.xb.x0 drive no cascode"):
        hierarchy.power_stack(hierarchy.pa_devices(broken), "xpa.xb")


def test_power_stack_of_a_missing_cell_fails():
    with pytest.raises(ValueError, match="xpa.xa"):
        hierarchy.power_stack(hierarchy.pa_devices(EXTRACTED), "xpa.xa")


def test_cell_current_sums_every_copy():
    devices = hierarchy.pa_devices(EXTRACTED)
    inputs, _ = hierarchy.power_stack(devices, "xpa.xb")
    data = {device.current: np.full(4, 1e-3 * (index + 1)) for index, device in enumerate(inputs)}
    data["time"] = np.linspace(0, 1e-9, 4)
    assert benches.cell_current_ma(data, inputs, 0, 1e-9) == pytest.approx(15.0)
    del data[inputs[2].current]
    with pytest.raises(ValueError, match="not saved"):
        benches.cell_current_ma(data, inputs, 0, 1e-9)


def test_header_includes_skip_the_pdk(tmp_path):
    header = (f".lib {tmp_path}/pdk/models/cornerMOShv.lib mos_tt\n"
              f".include {tmp_path}/pdk/models/sg13g2_bondpad.lib\n"
              f".include {tmp_path}/build/schematic/pa_cell_b.spice\n"
              ".include build/schematic/pa_feedback.spice\n"
              ".param vdd=3.0\n")
    found = benches.header_includes(header, str(tmp_path / "pdk"))
    assert found == [tmp_path / "build/schematic/pa_cell_b.spice", benches.project_root() / "build/schematic/pa_feedback.spice"]


# FUNCTION BENCH


def write_function_run(folder, envelope_scale):
    dwell = benches.FUNCTION_DWELL_NS * 1e-9
    amplitudes = [benches.open_circuit_amplitude(level) for level in benches.FUNCTION_LEVELS_DBM]
    data = synthetic_levels([0.5, 2.0], [0.01, 0.02], dwell)
    time = data["time"]
    level = np.minimum((time // dwell).astype(int), 1)
    columns = {
        "v(ant)": data["v(ant)"],
        "i(vdd)": data["i(vdd)"],
        "v(envelope)": envelope_scale * np.array(amplitudes)[level],
        "v(xpa.sela)": np.where(level == 0, 0.60, 0.80),
        "v(xpa.vb0)": np.full_like(time, 0.60),
        "v(xpa.v2)": np.full_like(time, 0.85),
    }
    lines = [" ".join(["time"] + list(columns))]
    for index in range(time.size):
        lines.append(" ".join(f"{value[index]:.9e}" for value in [time] + list(columns.values())))
    (folder / "function.txt").write_text("\n".join(lines) + "\n")


def test_function_post_known_answer(tmp_path, capsys):
    write_function_run(tmp_path, 1.0)
    benches.function_post(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 0.5 V peak into 50 ohm is 2.5 mW (3.98 dBm) for -10 dBm in
    assert float(figures["gain_db"]) == pytest.approx(13.98, abs=0.02)
    assert float(figures["sela_high_share"]) == pytest.approx(0.8, abs=1e-3)


def test_function_post_refuses_a_deck_with_other_levels(tmp_path):
    write_function_run(tmp_path, 0.5)
    with pytest.raises(ValueError, match="envelope"):
        benches.function_post(tmp_path)


# STACK SUM


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_stack_sum_takes_the_worst_pair_in_either_order(first, second):
    time = np.linspace(0, 1e-9, 101)
    swing = np.sin(2 * np.pi * 2.45e9 * time)
    data = {
        "time": time,
        "v(d1)": 3.0 + first * swing, "v(g1)": 0.8 - 0.5 * swing,
        "v(d2)": 3.0 + second * swing, "v(g2)": 0.8 - 0.5 * swing,
    }
    pairs = [(hierarchy.Mos("x.c1", "d1", "b", "m1"), hierarchy.Mos("x.i1", "m1", "g1", "0")),
             (hierarchy.Mos("x.c2", "d2", "b", "m2"), hierarchy.Mos("x.i2", "m2", "g2", "0"))]
    # drain peak 3 + 3 against gate trough 0.8 - 0.5
    assert benches.stack_sum(data, pairs, 0, 1e-9) == pytest.approx(3.0 + 3.0 - 0.3, abs=2e-3)


# SETTLED LEVELS


def test_level_spans_follow_each_dwell():
    spans = benches.level_spans(3, [1e-9, 4e-9, 2e-9])
    assert spans == [pytest.approx((0.0, 1e-9)), pytest.approx((1e-9, 5e-9)), pytest.approx((5e-9, 7e-9))]
    windows = benches.level_windows(3, [1e-8, 4e-8, 2e-8])
    assert [stop for _, stop in windows] == pytest.approx([1e-8, 5e-8, 7e-8])


def test_dwells_refuse_a_wrong_count_or_a_zero():
    with pytest.raises(ValueError):
        benches.dwells(3, [1e-9, 2e-9])
    with pytest.raises(ValueError):
        benches.dwells(2, [1e-9, 0.0])


def ramped_sela(dwell_list, slope_v_per_s, moving_level):
    """SelA flat at 0.6 V except a ramp over one level, with RF ripple on top."""
    period = benches.PERIOD
    spans = benches.level_spans(len(dwell_list), dwell_list)
    time = np.arange(0, spans[-1][1] + period, period / 64)
    sela = np.full_like(time, 0.6)
    start, end = spans[moving_level]
    inside = (time >= start) & (time < end)
    sela[inside] += slope_v_per_s * (time[inside] - start)
    sela += 0.01 * np.sin(2 * np.pi * benches.FREQUENCY * time)
    return {"time": time, "v(xpa.sela)": sela}


def test_window_drift_reads_the_moving_level_only():
    dwell = [40 * benches.PERIOD] * 3
    # 1 mV a period: the window's first and last cycles are 7 periods apart
    data = ramped_sela(dwell, 1e-3 / benches.PERIOD, moving_level=1)
    drift = benches.window_drift(data, "v(xpa.sela)", benches.level_windows(3, dwell))
    # the last cycle meets the next level's step in its final sample
    assert drift[1] == pytest.approx(7e-3, rel=0.06)
    assert drift[0] < 1e-5 and drift[2] < 1e-5


def test_settled_run_holds_only_the_drifting_level_longer():
    calls = []

    def simulate(held):
        calls.append(list(held))
        # the level settles once held four times the base dwell
        slope = 0.0 if held[1] > 100 * benches.PERIOD else 1e-3 / benches.PERIOD
        return ramped_sela(held, slope, moving_level=1)

    base = 40 * benches.PERIOD
    data, held, drift, runs = benches.settled_run(simulate, 3, base)
    assert runs == 2
    assert held == pytest.approx([base, benches.SETTLE_STRETCH * base, base])
    assert np.all(drift < 1e-3 * benches.SETTLE_MV)


def test_settled_run_fails_when_a_level_never_settles():
    def simulate(held):
        return ramped_sela(held, 1e-3 / benches.PERIOD, moving_level=2)

    with pytest.raises(ValueError, match="still drifts"):
        benches.settled_run(simulate, 3, 40 * benches.PERIOD)


# BIAS TAPS


def tap_data(v2, vb0, sela, dwell):
    period = benches.PERIOD
    time = np.arange(0, len(v2) * dwell + period, period / 16)
    level = np.minimum((time // dwell).astype(int), len(v2) - 1)
    return {"time": time, "v(xpa.v2)": np.array(v2)[level], "v(xpa.vb0)": np.array(vb0)[level],
            "v(xpa.sela)": np.array(sela)[level]}


def test_taps_share_and_droop_against_rest():
    dwell = 20 * benches.PERIOD
    data = tap_data([1.0, 0.98, 0.90], [0.6, 0.61, 0.63], [0.6, 0.8, 0.9], dwell)
    taps = benches.tap_levels(data, benches.level_windows(3, dwell))
    # shares against rest V2 1.0 and rest VB0 0.6, not the sagging values
    assert taps.share == pytest.approx([0.0, 0.5, 0.75], abs=0.01)
    assert taps.droop(1) == pytest.approx((2.0, 100 * 0.01 / 0.6), rel=0.05)
    assert taps.droop(2) == pytest.approx((10.0, 5.0), rel=0.05)


def test_taps_refuse_v2_under_vb0():
    dwell = 20 * benches.PERIOD
    data = tap_data([0.6, 0.6], [0.7, 0.7], [0.6, 0.6], dwell)
    with pytest.raises(ValueError, match="not above"):
        benches.tap_levels(data, benches.level_windows(2, dwell))


def test_settled_run_drops_the_levels_that_are_not_needed():
    lengths = []

    def simulate(held):
        lengths.append(len(held))
        slope = 0.0 if held[1] > 100 * benches.PERIOD else 1e-3 / benches.PERIOD
        return ramped_sela(held, slope, moving_level=1)

    base = 40 * benches.PERIOD
    _, held, drift, runs = benches.settled_run(simulate, 5, base, needed=lambda data, held: 3)
    assert lengths == [5, 3]
    assert len(held) == 3 and len(drift) == 3 and runs == 2


# PLANNED STAIRCASE


def scout_drift(moving_from, moving_to):
    """Scout drift in mV: quiet, a little before the moving levels, rising at their edges, large on them."""
    drift = []
    for level in benches.SCOUT_DBM:
        if moving_from < level < moving_to:
            drift.append(40.0)
        elif moving_from <= level <= moving_to:
            drift.append(8.0)
        elif level in (0.0, 2.0):
            drift.append(2.0)
        elif level == 3.0:
            drift.append(4.0)
        else:
            drift.append(0.3)
    return drift


def test_plan_holds_the_moving_levels_longest():
    levels, cycles = benches.plan_staircase(benches.SCOUT_DBM, scout_drift(4.0, 7.0), 8.6)
    dwell = dict(zip(levels, cycles))
    # quiet below the 1 dB point still takes the regular dwell, and the short one past it
    assert dwell[-10.0] == dwell[0.0] == dwell[2.0] == benches.DWELL_CYCLES
    assert dwell[9.0] == dwell[12.0] == benches.SHORT_CYCLES
    # a level takes the drift of the first scout level at or above it
    assert dwell[3.5] == dwell[6.5] == dwell[7.0] == benches.RISING_CYCLES
    assert dwell[4.5] == dwell[5.0] == dwell[6.0] == benches.LONG_CYCLES
    assert dwell[7.5] == dwell[8.0] == benches.DWELL_CYCLES


def test_plan_thins_past_the_bend_and_stops_above_the_stress_level():
    ip1db = 8.6
    levels, _ = benches.plan_staircase(benches.SCOUT_DBM, scout_drift(4.0, 6.0), ip1db)
    step = np.diff(levels)
    fine = [level for level, gap in zip(levels[1:], step) if level > 4.0 and gap == 0.5]
    assert all(level <= ip1db + 1.5 or level >= ip1db + 2.5 for level in fine)
    assert 10.5 not in levels and 10.0 in levels and 11.0 in levels
    # 0.5 dB about IP1dB + 3 dB, and the top at least 4 dB past IP1dB
    assert {11.5, 12.0} <= set(levels)
    assert levels[-1] >= ip1db + benches.TOP_PAST_IP1DB_DB and levels[-2] < ip1db + benches.TOP_PAST_IP1DB_DB
    result_stress = next(level for level in levels if level >= ip1db + 3.0)
    assert result_stress - (ip1db + 3.0) <= 0.5


def test_plan_without_a_scout_point_keeps_every_level():
    levels, cycles = benches.plan_staircase(benches.SCOUT_DBM, scout_drift(4.0, 6.0), None)
    assert levels == benches.STAIRCASE_DBM
    assert len(cycles) == len(levels)


def test_plan_refuses_a_scout_of_another_length():
    with pytest.raises(ValueError):
        benches.plan_staircase([0.0, 1.0], [0.1], 8.0)
