# huerta-pa

huerta-pa is a 2.45 GHz differential power amplifier hard IP on IHP SG13G2 for the transmitter
of a low-power 2.4 GHz radio SoC. It uses sg13_hv devices, runs from 3.0 to 3.3 V over -40 to
85 C, and is specified for at least +15 dBm at its output 1 dB compression point from 3.0 V.

Two cascode pairs share one load. Cell B is the larger pair, biased in class AB from VPOL. Cell A
is a quarter of its size, and its input gates are biased by SelA. At rest SelA sits at VB0,
below threshold, so cell A idles in class C. An adaptive bias cell detects the input amplitude
and, once the drive passes a threshold set by V1, lifts SelA toward V2, so cell A comes up to
class AB as cell B starts to compress. The technique follows "CMOS Power Amplifier with Adaptive
Biasing and a 24.5 dBm OCP1dB" (Section II) and the class-AB and class-C pairing of "A 0.5-V CMOS
Power Amplifier with Adaptive Bias for Short-Range Low-Power Applications" (Section 2).

```
 RFIN   cap_cmim  input balun     INP/INN                           OUTP/OUTN  drain tank      HP match        output balun    RFOUT
 ---->--||---->(lumped, Q 10)--+----------> cell B ---------+-------------->(CT coil to VDD, -->(series     --->(lumped, Q 10)--+--> antenna
               CT = VPOL       |  (gates at VPOL)           |                1.8 pF a side)     cap_cmim)      CT = VSS           | switch
                               +--cap_cmim--> cell A -------+                                                                cap_cmim
                               |  (gates at SelA)           |
                               +----- feedback (rppd + cap_cmim, each drain to its own gate; 1.6 kohm across the drains)
                               |
                               +--cap_cmim--> adaptive bias --> SelA
                                               ^ V1 V2 VB0
                          bias divider --------+ VPOL V1 V2 VB0, and VG2 to both cells' cascode gates
```

Both cells' cascode gates are fed from the divider's VG2 tap through 2.6 kohm and have their own
cap_cmim to VSS, sized so that the gate follows 12 to 17 % of the drain swing. VG2 is four
weak-inversion diodes under 21 kohm. It sits at VDD where the threshold is high and falls by up
to 0.35 V at fast process and 85 C, which keeps the input devices' gate-drain voltage under
3.6 V there. A 1.6 kohm rppd across the drains holds the core's differential K at 1.05 or more
from 100 MHz up, also with fast devices and worst-case passives at -40 C. The coils, baluns and
match inductors are lumped models with a Q of 10 at 2.45 GHz, because the kit has no inductor
model for ngspice.

The taps that set cell A's span are stiff. V2, cell A's full-on gate bias, comes out of a source
follower whose gate-source drop is cancelled by a replica and a mirror, and sits near 1.12 V at
tt. VB0 is fed 0.8 mA into a wide diode. Both hold within 3 % of their rest values up to
IP1dB + 3 dB, so SelA travels through at least 0.86 of its span by the input 1 dB point, and
cell A once on draws much current for little gain. It turns on above the 6 dB back-off level.

Cell B, cell A and the adaptive bias cell are drawn in Magic and clean in DRC and LVS. The
divider and the feedback network are not drawn yet and are simulated as schematics.

## Results

The figures below come from the run made by `.ci/run` on a clean clone of commit d827ad3 on
2026-12-24 (`signoff run signoff/huerta_pa.toml`, every configuration `SIGNOFF PASS`), over the
corners tt (3.0 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold (3.3 V, -40 C)
and ff_hot (3.0 V, 85 C), with the supply set as the row states. Cell B, cell A and the adaptive
bias cell come from Magic's extraction with their fingers merged (see below), the divider and
the feedback network from their schematics; signoff labels the rows "on the schematic" because
two leaves are not drawn. The model rows compare the behavioural model with the transistor
netlists of the same run. The worst value and its corner are given, and doc/datasheet.rst gives
every row with its minimum, typical and maximum.

| Row | Limit | Worst value, extracted | Status |
|---|---|---|---|
| Gain at -10 dBm, typical (`function_typical`) | at least 7 dB | 10.65 dB, tt | met |
| Gain at -10 dBm (`function`) | at least 7 dB | 8.72 dB, ss_hot | met |
| OCP1dB into 50 ohm, 3.0 V | at least 15 dBm | 18.07 dBm, ss_hot | met |
| Small-signal gain, 3.0 and 3.3 V | at least 7 dB | 8.72 dB, ss_hot 3.0 V | met |
| Gain flatness, -10 dBm to OCP1dB | at most 1.5 dB | 1.20 dB, ff_cold 3.0 V | met |
| PAE at OCP1dB | at least 12 % | 22.7 %, ss_hot 3.0 V | met |
| Peak \|Vds\|, 3.3 V, IP1dB + 3 dB | at most 3.6 V | 3.33 V, ss_cold | met |
| Peak \|Vgd\|, 3.3 V, IP1dB + 3 dB | at most 3.6 V | 3.55 V, ff_hot | met |
| Differential K, 0.1 to 10 GHz | above 1 | 1.063, ff_cold | met |
| Differential \|Delta\|, 0.1 to 10 GHz | below 1 | 0.865, ss_cold | met |
| Turn-on sigma, 30 seeds, 3.0 V | at most 1 dB | 0.090 dB, ss_cold | met |
| Quiescent power, adaptive mode, 3.3 V, 27 C | at most 60 mW | 55.2 mW, tt | met |
| Model OCP1dB against transistors (`model_ocp1db`) | at most 1 dB | 0.23 dB, ss_cold | met |
| PAE gain over cell A forced on at 6 dB back-off (stretch) | at least 1.5 points | 1.97 points, tt | met |
| Model EVM at 6 dB back-off (stretch) | at most -25 dB | -24.56 dB, ss_cold | missed |

The project's own rows, from the same run:

| Row | Limit | Worst value |
|---|---|---|
| `adaptive_rest`, SelA's departure from VB0 at -10 dBm, share of its span | at most 0.1 | 0.0028, ss_cold |
| `adaptive_range`, SelA's travel at the input 1 dB point, share of rest V2 less rest VB0 | at least 0.8 | 0.877, tt |
| `tap_droop`, worse departure of V2 or VB0 from rest, up to IP1dB + 3 dB | at most 3 % | 2.50 %, ff_hot 3.3 V |
| `release_attack`, start of a +10 dBm burst from a 200 ohm differential source at the bias cell's inputs to 90 % of SelA's rise (a harder swing on the gates than the PA's input 1 dB point, where the attack is slower) | at most 20 ns | 5.3 ns, ss_hot |
| `release_decay`, burst end to 10 % of the rise left | at most 50 ns | 44.1 ns, ss_hot |
| `sparam_bias_shift`, core current with the ports against without | at most 5 % | 4.5e-8 %, ss_cold |
| `quiescent_settled`, supply current change over the last two windows | at most 1 % | 0.32 %, ss_cold |
| `model_knee_table`, tabled cell B current at a 0.5 V drain against a DC sweep | at most 5 % | 0.63 %, tt |

The back-off bench in the same run (tt, 3.0 V, extracted) compares three states of the PA at the
adaptive state's OCP1dB less 6 dB, 12.80 dBm out:

| State | OCP1dB | Gain | PAE at 12.80 dBm |
|---|---|---|---|
| adaptive | 18.80 dBm | 10.65 dB | 16.93 % |
| cell A forced on (G2 tied to VSS) | 17.39 dBm | 12.70 dB | 14.96 % |
| cell A held off (G2 tied to V2) | 18.42 dBm | 10.65 dB | 16.93 % |

The adaptive bias saves 1.97 PAE points (`pae_gain_pct`) and 4.96 mA (`idd_forced_extra_ma`)
against cell A forced on, and adds 0.37 dB of OCP1dB over cell A held off (`ocp1db_gain_db`).
SelA is still at rest at the back-off level. The peak \|Vgd\| of 3.55 V, on a cell B input
device at a packet start at ff_hot, is within the 3.6 V limit but 0.1 V inside the 0.15 V margin
that the design aims at. K keeps 0.013 over its 1.05 aim at ff_cold, and at fast devices with
worst-case passives, -40 C, it reads 1.065 at 3.3 V and 1.071 at 3.0 V in the same CI run
(`signoff/huerta_pa_crossing.toml`).

![Output power and gain against input power at tt](doc/compression_tt.png)

![Differential K of the core at tt](doc/stability_tt.png)

Both plots are drawn by `make plots` from the folders of that run.

## Behavioural model

`python/huerta_pa/model.py` models the PA by harmonic balance of tabled power cells against the
linear network: each cell's drain current against gate, cascode-gate and drain voltage (the
drain swept through the knee), its large-signal input admittance against gate amplitude and
SelA, the network's response at the fundamental and four harmonics, SelA's settled transfer
with separate attack and release lags, and an output noise floor from `.noise` (a small-signal
estimate). The `model` bench takes all of them from block runs at its corner, runs its own
12-level transistor staircase, and prints the model against it. It also carries a multicarrier
record (64 subcarriers, 16-QAM, 20 MHz, 50 symbols, fixed seed) at 6 dB below the model's
OCP1dB. From the CI run above:

| Corner | Model OCP1dB | Transistors | Error | AM-PM at OCP1dB, model / transistors | Largest AM-PM difference | EVM | Noise floor | Bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 3.0 V | 18.86 dBm | 18.72 dBm | 0.14 dB | 6.0 / 7.2 deg | 5.2 deg | -25.6 dB | -159.2 dBm/Hz | 221 s |
| ss_cold, 3.0 V | 18.84 dBm | 18.61 dBm | 0.23 dB | 11.7 / 12.4 deg | 6.5 deg | -24.6 dB | -160.3 dBm/Hz | 233 s |
| ss_hot, 3.0 V | 18.14 dBm | 18.05 dBm | 0.10 dB | 7.9 / 11.1 deg | 7.4 deg | -26.1 dB | -160.0 dBm/Hz | 209 s |
| ff_cold, 3.3 V | 20.70 dBm | 20.56 dBm | 0.14 dB | 2.5 / 1.8 deg | 4.3 deg | -25.8 dB | -159.0 dBm/Hz | 220 s |
| ff_hot, 3.0 V | 19.13 dBm | 18.97 dBm | 0.16 dB | 0.9 / 4.3 deg | 6.3 deg | -25.8 dB | -159.3 dBm/Hz | 212 s |

The transistor figures are the bench's own staircase with the drawn cells extracted. The largest
AM-PM difference is taken over the levels up to 1 dB past the transistors' input 1 dB point. The
model's AM-PM is lower than the transistors' at every corner but ff_cold. The EVM at ss_cold
misses the stretch row by 0.4 dB (it met it before the taps were made stiff); the cause was not
isolated by a run. The noise floor is a small-signal
estimate from `.noise` at the quiescent point. CPU times include the bench's block runs and
contention with the other corners of the same run.

The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and maximum over the
corners and the model's figures at each corner, with the curves.

## Drawn cells

Each drawn cell is one Magic script in `layout/`, built by `make layout` into
`build/layout/CELL.gds`, and has its own sign-off configuration of kind analog with one locked
row on the whole PA with that cell extracted. Magic writes every gate finger as its own device,
and the kit's MOS card adds its fixed gate resistance once per instance, so `make extracted`
merges each copy's fingers back into one device (python/huerta_pa/fingers.py), keeping apart
the copies that the schematic draws apart. Every simulation of a drawn cell uses that netlist,
and signoff holds it to the schematic and to Magic's capacitance.

| Cell | Size | MOS in schematic | Magic's devices | Merged | Configuration, row and worst value |
|---|---|---|---|---|---|
| `pa_cell_b` | 267.5 x 70.5 um | 32 | 256 fingers and 32 dummy fingers | 32 and one dummy | `signoff/pa_cell_b.toml`, function gain, 8.90 dB at ss_hot |
| `pa_cell_a` | 110.0 x 81.0 um | 16 | 64 fingers and 16 dummy fingers | 16 and one dummy | `signoff/pa_cell_a.toml`, OCP1dB, 18.09 dBm at ss_hot |
| `pa_adaptive_bias` | 92 x 59 um | 6 | 55 fingers | 6 | `signoff/pa_adaptive_bias.toml`, turn-on sigma, 0.090 dB at ss_cold |

![Cell B](doc/pa_cell_b_layout.png)

![Cell A](doc/pa_cell_a_layout.png)

![Adaptive bias cell](doc/pa_adaptive_bias_layout.png)

The worst values come from `signoff run` of each cell's configuration in the CI run above, in
which the other leaves are schematics, and each of the three runs ends in `SIGNOFF PASS` with DRC and LVS clean.
The layout pictures are drawn by `make plots` from the built GDS.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm single-ended RF input |
| RFOUT | output | 50 ohm single-ended RF output, to the antenna switch |
| VDD | supply | 3.0 to 3.3 V |
| VSS | supply | ground |

The leaf cells, each an xschem schematic netlisted by `make netlist`, have these ports:

| Cell | Ports |
|---|---|
| `pa_cell_b` | INP INN OUTP OUTN VG2 VSS |
| `pa_cell_a` | INP INN OUTP OUTN SELA VG2 VSS |
| `pa_adaptive_bias` | INP INN V1 V2 VB0 SELA VSS |
| `pa_bias_divider` | VDD VSS VPOL V1 V2 VB0 VG2 |
| `pa_feedback` | INP INN OUTP OUTN VSS |

The adaptive bias cell has no VDD port, because its detector load returns to V2 (see
doc/design_notes.rst). The divider has a VG2 output for the cascode gates, which were tied to VDD
in the first cut. The feedback cell has a VSS port for the bodies of its rppd resistors.

## Sign-off

`signoff` is a required tool: it runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` is
empty: every row, cell and fault of the specification is built. A stretch row is printed with
its figure and gates nothing. `signoff/huerta_pa_crossing.toml` holds the stability rows at a
crossing that the locked corners leave out, fast devices with worst-case passives at -40 C, at
3.0 and 3.3 V, on the same netlists as the whole PA's configuration.

Three faults are planted, each a patch that signoff applies to a copy of the project:

- `tests/faults/cascode_gate_wiring.patch` wires cell B's cascode gates to VSS in the top level
  and must fail `function_typical`.
- `tests/faults/cell_b_column_order.patch` types one entry of cell B's column order wrongly and
  must fail LVS of `signoff/pa_cell_b.toml`.
- `tests/faults/output_match_digit_swap.patch` types the N side's output series capacitor 93.37
  um wide where the P side's is 39.37 um. The output is no longer balanced and the transistors'
  OCP1dB falls by about 3 dB, while the model, built from the P half of a balanced PA, does not
  follow; it must fail `model_ocp1db`, a figure of the model bench.

Other required tools are ngspice 45, xschem, Magic, GNU make, Python 3 with numpy, scipy,
scikit-rf, matplotlib, klayout and pytest, and the IHP SG13G2 PDK under `PDK_ROOT`.

## Commands

Simulate the PA at typical on a fresh clone:

    python3 -m pip install -e . && make sim

The pip step installs the measurement package and its Python dependencies once. `make sim` builds
the netlists, the layouts and the merged extracted netlists of the drawn cells, then runs
`signoff sim signoff/huerta_pa.toml function --corner tt` with `PYTHONPATH=python`, so the
package is found even where it is not installed.

Run the tests:

    make test

Build the layouts and the merged extracted netlists of the drawn cells alone:

    make layout && make extracted

`bash .ci/run` does what CI does. It empties `build/`, runs the first command above, runs the
tests, and then runs `signoff run` on every configuration in `signoff/` at once. Each
configuration's output goes to `build/NAME.signoff.log`, and the logs are printed in turn once all
have finished, followed by each configuration's exit status, wall time and verdict. CI fails if
any configuration exits non-zero or does not end in `SIGNOFF PASS` (or `SIGNOFF OPEN`, where only
rows of `signoff/pending` fail).

## Benches

Each bench is an ngspice deck in `benches/`. Figures are printed as `name = value`. The
compression, quiescent, back-off and release benches are run by Python (`python3 -m
huerta_pa.benches`, `python3 -m huerta_pa.release`), which finds the devices that it measures
by their nets in the run's netlists, writes the drive into the run's folder, runs the decks and
reduces the waveforms.

| Bench | Circuit | Main figures | CPU time at tt |
|---|---|---|---|
| `function` | whole PA, -10 dBm then +9 dBm | `gain_db`, SelA at both levels | not recorded |
| `compression` | whole PA, a 1 dB scout staircase, then a staircase in 0.5 dB steps to IP1dB + 4 dB with each level held until SelA settles, then a packet start at IP1dB + 3 dB | `ocp1db_dbm`, `gain_db`, `gain_flatness_db`, `pae_pct`, `vds_peak_v`, `vgd_peak_v`, `stack_sum_v`, `tap_droop_pct`, `sela_share_ip1db`, `sela_drift_mv` | 233 s at 3.0 V, 233 to 299 s over the corners |
| `sparam` | core only from 10 MHz, four ports as its only terminations, SelA at rest and at V2 | `k_min`, `delta_max`, `f_k_min_*`, `f_stable_down_to_*` | not recorded |
| `turnon` | adaptive bias cell, divider and cell A, 0.1 dB/ns ramp | `pin_dbm` | not recorded |
| `quiescent` | whole PA, supply ramp, no drive, 1.5 us | `pdc_mw`, `settle_pct` and each block's current | not recorded |
| `backoff` | whole PA, three staircases: adaptive, cell A forced on, cell A held off | `pae_gain_pct`, `ocp1db_gain_db`, `idd_forced_extra_ma`, `sela_share_backoff`, `sela_drift_mv` | 308 s |
| `release` | adaptive bias cell, divider and cell A, +10 dBm burst and release | `sela_attack_ns`, `sela_decay_ns`, `m3_peak_ua` | 42 s |
| `model` | block runs for the behavioural model, a 12-level transistor staircase, then the model | `ocp1db_error_db`, `ampm_error_deg`, `evm_db`, `noise_floor_dbm_hz` | 221 s |

CPU times are the benches' own `cpu_s` figures in the CI run above, on an 8-core machine
with every corner and every configuration running at once, so they include contention. In that
run of `.ci/run` from a clean clone, the five configurations took 1259 s (huerta_pa, 5790
CPU-s, of which its spec check took 876 s and its faults check 382 s), 447 s (pa_cell_a, 1145
CPU-s), 168 s (pa_adaptive_bias, 454 CPU-s), 58 s (pa_cell_b, 79 CPU-s) and 19 s
(huerta_pa_crossing, 7 CPU-s). The whole of CI took 21.8 minutes of wall time, and sign-off
124.6 CPU-minutes, within the 25 minutes and 150 CPU-minutes aimed at. The run of b7de9c6, with
the same benches on a machine of the same size, had taken 38.9 minutes and 10322 CPU-s for
huerta_pa alone; the cause of the difference was not isolated. On a machine with 2 cores the
same CPU time would take about an hour.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: `pa_cell_a`, `pa_cell_b`, `pa_adaptive_bias`, `pa_bias_divider`, `pa_feedback` |
| `layout/` | Magic scripts of the drawn cells |
| `spice/` | the hand-written top `huerta_pa`, lumped coils and baluns, antenna switch model |
| `benches/` | ngspice decks |
| `python/huerta_pa/` | netlisting, layout build, finger merge, measurement code, bench drivers and plots |
| `tests/` | pytest tests, test cases and planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
