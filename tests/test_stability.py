import numpy as np
import pytest

from huerta_pa import stability

H = 1 / np.sqrt(2)

# Mode waves [D_in, D_out, C_in, C_out] from single-ended waves [INP, INN, OUTP, OUTN].
# With 2 z0 differential and z0 / 2 common-mode references the mapping is this orthogonal
# matrix, which gives single-ended test data independently of scikit-rf.
MODES = np.array([
    [H, -H, 0, 0],
    [0, 0, H, -H],
    [H, H, 0, 0],
    [0, 0, H, H],
])

AMPLIFIER = np.array([[0.3 - 0.2j, 0.05 + 0.01j], [2.5 - 1.0j, -0.1 + 0.4j]])
ATTENUATOR_6DB = np.array([[0.0, 0.5], [0.5, 0.0]])
UNSTABLE = np.array([[0.9, 0.3], [2.0, 0.9]])


def single_ended(differential, common):
    # Four-port from per-frequency 2x2 mode blocks with no mode conversion.
    differential = np.asarray(differential, dtype=complex)
    common = np.asarray(common, dtype=complex)
    modes = np.zeros((differential.shape[0], 4, 4), dtype=complex)
    modes[:, :2, :2] = differential
    modes[:, 2:, 2:] = common
    return MODES.T @ modes @ MODES


def pair_of_amplifiers(s2):
    # Two identical, uncoupled amplifiers, INP->OUTP and INN->OUTN.
    s2 = np.asarray(s2, dtype=complex)
    s = np.zeros((s2.shape[0], 4, 4), dtype=complex)
    for row, port_row in enumerate((0, 2)):
        for column, port_column in enumerate((0, 2)):
            s[:, port_row, port_column] = s2[:, row, column]
            s[:, port_row + 1, port_column + 1] = s2[:, row, column]
    return s


def stack(*matrices):
    return np.array(matrices, dtype=complex)


FREQUENCY = np.array([1e9, 2.45e9, 5e9])


# MIXED MODE

def test_amplifier_pair_gives_single_ended_s_in_both_modes():
    s2 = stack(AMPLIFIER, 0.8 * AMPLIFIER, AMPLIFIER.T)

    differential, common = stability.mixed_mode(FREQUENCY, pair_of_amplifiers(s2))

    np.testing.assert_allclose(differential, s2, atol=1e-12)
    np.testing.assert_allclose(common, s2, atol=1e-12)


def test_swapped_input_pins_invert_transmission():
    s = pair_of_amplifiers(stack(AMPLIFIER))
    swapped = s[:, [1, 0, 2, 3], :][:, :, [1, 0, 2, 3]]

    differential, _ = stability.mixed_mode(FREQUENCY[:1], swapped)

    assert differential[0, 0, 0] == pytest.approx(AMPLIFIER[0, 0], abs=1e-12)
    assert differential[0, 1, 1] == pytest.approx(AMPLIFIER[1, 1], abs=1e-12)
    assert differential[0, 1, 0] == pytest.approx(-AMPLIFIER[1, 0], abs=1e-12)
    assert differential[0, 0, 1] == pytest.approx(-AMPLIFIER[0, 1], abs=1e-12)


def test_differential_and_common_blocks_are_not_mixed_up():
    s = single_ended(stack(ATTENUATOR_6DB), stack(UNSTABLE))

    differential, common = stability.mixed_mode(FREQUENCY[:1], s)

    np.testing.assert_allclose(differential[0], ATTENUATOR_6DB, atol=1e-12)
    np.testing.assert_allclose(common[0], UNSTABLE, atol=1e-12)


@pytest.mark.parametrize("z0", [50.0, 75.0])
def test_differential_reference_is_twice_z0(z0):
    # A floating 2 z0 resistor across INP/INN matches the differential port and is an
    # open to the common mode. The outputs are matched and isolated.
    resistor = 2 * z0
    through = 2 * z0 / (resistor + 2 * z0)
    reflect = resistor / (resistor + 2 * z0)
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, :2, :2] = [[reflect, through], [through, reflect]]

    differential, common = stability.mixed_mode(FREQUENCY[:1], s, z0=z0)

    assert differential[0, 0, 0] == pytest.approx(0.0, abs=1e-12)
    assert common[0, 0, 0] == pytest.approx(1.0, abs=1e-12)


def test_mixed_mode_bad_input_fails():
    s = pair_of_amplifiers(stack(AMPLIFIER, AMPLIFIER, AMPLIFIER))
    garbled = s.copy()
    garbled[1, 2, 0] = np.nan
    for frequency, data, z0 in [
        (FREQUENCY, s[:, :3, :3], 50.0),
        (FREQUENCY[:2], s, 50.0),
        (FREQUENCY[::-1], s, 50.0),
        (FREQUENCY, garbled, 50.0),
        (FREQUENCY, s, 0.0),
    ]:
        with pytest.raises(ValueError):
            stability.mixed_mode(frequency, data, z0=z0)


# ROLLETT FACTOR

def test_attenuator_is_unconditionally_stable():
    k, delta = stability.rollett(stack(ATTENUATOR_6DB))

    assert k[0] == pytest.approx(2.125, rel=1e-12)
    assert delta[0] == pytest.approx(0.25, rel=1e-12)


def test_known_unstable_two_port():
    # Delta = 0.81 - 0.6 and K = (1 - 0.81 - 0.81 + 0.21^2) / 1.2
    k, delta = stability.rollett(stack(UNSTABLE))

    assert delta[0] == pytest.approx(0.21, rel=1e-12)
    assert k[0] == pytest.approx(-0.5759 / 1.2, rel=1e-12)


def test_rollett_fails_on_unilateral_or_bad_shape():
    unilateral = stack(ATTENUATOR_6DB, [[0.1, 0.0], [3.0, 0.2]])
    with pytest.raises(ValueError, match="S12 S21"):
        stability.rollett(unilateral)
    with pytest.raises(ValueError):
        stability.rollett(ATTENUATOR_6DB)
    with pytest.raises(ValueError):
        stability.rollett(np.zeros((2, 4, 4)))


# BAND SUMMARY

def attenuator(loss_db):
    through = 10 ** (-loss_db / 20)
    return np.array([[0.0, through], [through, 0.0]])


BAND = np.array([0.05e9, 0.1e9, 1e9, 2.45e9, 10e9, 20e9])


def band_data(differential_losses, common_losses):
    differential = stack(*(attenuator(loss) for loss in differential_losses))
    common = stack(*(attenuator(loss) for loss in common_losses))
    return single_ended(differential, common)


def rollett_of_attenuator(loss_db):
    through = 10 ** (-loss_db / 20)
    return (1 + through**4) / (2 * through**2), through**2


@pytest.mark.parametrize("differential_losses, worst", [
    ([0.1, 6.0, 1.0, 3.0, 2.0, 0.1], 2),
    ([0.1, 2.0, 3.0, 6.0, 1.0, 0.1], 4),
])
def test_summary_picks_worst_in_band(differential_losses, worst):
    # The lowest-loss attenuator has the lowest K and the largest |Delta|. The points
    # outside 0.1..10 GHz are worse still and must be ignored.
    common_losses = [0.2, 4.0, 5.0, 1.5, 2.5, 0.2]

    result = stability.summary(BAND, band_data(differential_losses, common_losses))

    k, delta = rollett_of_attenuator(1.0)
    k_cm, delta_cm = rollett_of_attenuator(1.5)
    assert result["k_min"] == pytest.approx(k, rel=1e-9)
    assert result["delta_max"] == pytest.approx(delta, rel=1e-9)
    assert result["k_cm_min"] == pytest.approx(k_cm, rel=1e-9)
    assert result["delta_cm_max"] == pytest.approx(delta_cm, rel=1e-9)
    assert result["f_k_min"] == BAND[worst]


def test_summary_reports_unstable_common_mode():
    differential = stack(*[ATTENUATOR_6DB] * 4)
    common = stack(ATTENUATOR_6DB, UNSTABLE, ATTENUATOR_6DB, ATTENUATOR_6DB)
    frequency = np.array([0.1e9, 2.45e9, 6e9, 10e9])

    result = stability.summary(frequency, single_ended(differential, common))

    assert result["k_min"] == pytest.approx(2.125, rel=1e-9)
    assert result["k_cm_min"] == pytest.approx(-0.5759 / 1.2, rel=1e-9)
    assert result["delta_cm_max"] == pytest.approx(0.25, rel=1e-9)


def test_summary_band_edges_are_inclusive():
    frequency = np.array([0.1e9, 1e9, 10e9])
    result = stability.summary(frequency, band_data([1.0, 6.0, 6.0], [6.0, 6.0, 1.0]))

    assert result["f_k_min"] == 0.1e9
    assert result["k_cm_min"] == pytest.approx(rollett_of_attenuator(1.0)[0], rel=1e-9)


@pytest.mark.parametrize("frequency", [
    np.array([0.1e9, 1e9, 5e9, 9.9e9]),
    np.array([0.2e9, 1e9, 5e9, 10e9]),
])
def test_summary_fails_on_short_sweep(frequency):
    with pytest.raises(ValueError, match="do not cover"):
        stability.summary(frequency, band_data([3.0] * 4, [3.0] * 4))


# LOW-FREQUENCY MARGIN

LOW = np.array([0.01e9, 0.02e9, 0.05e9, 0.1e9, 1e9])


@pytest.mark.parametrize("differential, lowest", [
    ([ATTENUATOR_6DB, UNSTABLE, ATTENUATOR_6DB, ATTENUATOR_6DB, ATTENUATOR_6DB], 0.05e9),
    ([UNSTABLE, ATTENUATOR_6DB, ATTENUATOR_6DB, ATTENUATOR_6DB, ATTENUATOR_6DB], 0.02e9),
    ([ATTENUATOR_6DB] * 5, 0.01e9),
    ([ATTENUATOR_6DB, ATTENUATOR_6DB, ATTENUATOR_6DB, UNSTABLE, ATTENUATOR_6DB], 0.1e9),
])
def test_stable_down_to_stops_at_the_first_unstable_point(differential, lowest):
    common = [ATTENUATOR_6DB] * 5
    result = stability.stable_down_to(LOW, single_ended(stack(*differential), stack(*common)))
    assert result == lowest


def test_stable_down_to_needs_its_start_point():
    data = single_ended(stack(*[ATTENUATOR_6DB] * 5), stack(*[ATTENUATOR_6DB] * 5))
    with pytest.raises(ValueError, match="no data point"):
        stability.stable_down_to(LOW, data, f_start=0.2e9)
