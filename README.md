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
                               +----- feedback (rppd + cap_cmim, each drain to its own gate) ----+
                               |
                               +--cap_cmim--> adaptive bias --> SelA
                                               ^ V1 V2 VB0
                          bias divider --------+ VPOL V1 V2 VB0 from VDD
```

Both cascode gates are fed from VDD (VG2) through 2.6 kohm and have their own cap_cmim to
VSS, sized so that the gate follows 13 to 18 % of the drain swing. The coils, baluns and match
inductors are lumped models with a Q of 10 at 2.45 GHz, because the kit has no inductor model
for ngspice.

## Results

Every figure below comes from `signoff run signoff/huerta_pa.toml` on the **schematic**
netlists (no layout is extracted yet), over the corners tt (3.0 V, 27 C), ss_cold (3.0 V, -40 C),
ss_hot (3.0 V, 85 C) and ff_cold (3.3 V, -40 C), with the supply set as the row states. The
worst value and its corner are given.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| Gain at -10 dBm, typical (`function_typical`) | at least 7 dB | 10.9 dB | tt | met |
| Gain at -10 dBm (`function`) | at least 7 dB | 9.0 dB | ss_hot | met |
| OCP1dB into 50 ohm, 3.0 V | at least 15 dBm | 18.2 dBm | ss_hot | met |
| Small-signal gain, 3.0 and 3.3 V | at least 7 dB | 9.0 dB | ss_hot, 3.0 V | met |
| Gain flatness, -10 dBm to OCP1dB | at most 1.5 dB | 1.05 dB | ff_cold, 3.0 V | met |
| PAE at OCP1dB | at least 12 % | 27.3 % | ss_hot, 3.0 V | met |
| Peak \|Vds\|, 3.3 V, IP1dB + 3 dB | at most 3.6 V | 3.39 V | ss_cold | met |
| Peak \|Vgd\|, 3.3 V, IP1dB + 3 dB | at most 3.6 V | 3.51 V | ff_cold | met |
| Differential K, 0.1 to 10 GHz | above 1 | 1.009 | ff_cold, 100 MHz | met |
| Differential \|Delta\|, 0.1 to 10 GHz | below 1 | 0.94 | ss_hot | met |
| Turn-on sigma, 30 seeds, 3.0 V | at most 1 dB | 0.10 dB | ss_cold | met |
| Quiescent power, 3.3 V, 27 C | at most 60 mW | 49.3 mW | tt | met |
| Model OCP1dB against transistors | at most 1 dB | not built | | pending |
| PAE gain at 6 dB back-off (stretch) | at least 1.5 points | 0.13 points | tt | missed |
| Model EVM at 6 dB back-off (stretch) | -25 dB | not built | | pending |

The project's own rows hold the adaptive bias to its job at every corner: SelA stays within
0.7 % of its VB0-to-V2 range at -10 dBm and has covered at least 88 % of it at the input 1 dB
point. The S-parameter bench's ports move cell B's current by less than 1e-11 %.

![Output power and gain against input power at tt](doc/compression_tt.png)

![Differential K of the core at tt](doc/stability_tt.png)

Both plots are drawn by `make plots` from the folders of the same run (schematic).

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
| `pa_bias_divider` | VDD VSS VPOL V1 V2 VB0 |
| `pa_feedback` | INP INN OUTP OUTN VSS |

The adaptive bias cell has no VDD port, because its detector load returns to V2 (see
doc/design_notes.rst). The feedback cell has a VSS port for the bodies of its rppd resistors.

## Sign-off

`signoff` is a required tool: it runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. The current run ends
in `SIGNOFF OPEN`, because the items in `signoff/pending` are not built yet: the layouts of cell
A, cell B and the adaptive bias cell, the whole-PA benches on the extracted cells, the Python
model with its agreement row and EVM, and two of the planted faults.

Other required tools are ngspice 45, xschem, GNU make, Python 3 with numpy, scipy, scikit-rf,
matplotlib and pytest, and the IHP SG13G2 PDK under `PDK_ROOT`.

## Commands

Simulate the PA at typical (installs the measurement package once, builds the netlists, then
runs the function bench):

    python3 -m pip install -e . && make netlist && signoff sim signoff/huerta_pa.toml function --corner tt

Run the tests:

    make test

`bash .ci/run` does what CI does: installs the Python packages, builds the netlists, runs the
tests and runs `signoff run` on every configuration in `signoff/`.

## Benches

Each bench is an ngspice deck in `benches/`. Figures are printed as `name = value`. The
compression and back-off benches are run by `python3 -m huerta_pa.benches`, which writes the
staircase into the run's folder, runs the decks and reduces the waveforms.

| Bench | Circuit | Main figures | CPU time at tt |
|---|---|---|---|
| `function` | whole PA, -10 dBm then +9 dBm | `gain_db`, SelA at both levels, cell currents | 4 s |
| `compression` | whole PA, 29-level staircase, then idle to IP1dB + 3 dB | `ocp1db_dbm`, `gain_db`, `gain_flatness_db`, `pae_pct`, `vds_peak_v`, `vgd_peak_v` | 48 to 59 s a supply |
| `sparam` | core only, four ports as its only terminations, SelA at rest and at V2 | `k_min`, `delta_max`, `k_cm_min` | 2 s |
| `turnon` | adaptive bias cell, divider and cell A, 0.1 dB/ns ramp | `pin_dbm` | 12 s a sample |
| `quiescent` | whole PA, supply ramp, no drive | `pdc_mw` and each block's current | 3 s |
| `backoff` | whole PA, adaptive against cell A forced on | `pae_gain_pct` | 36 to 40 s |

CPU times are the user time of one `signoff sim` at tt on an 8-core development machine, about 1 s of
which is signoff's own start-up, or the bench's own `cpu_s` figure for the two Python-driven benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: `pa_cell_a`, `pa_cell_b`, `pa_adaptive_bias`, `pa_bias_divider`, `pa_feedback` |
| `spice/` | the hand-written top `huerta_pa`, lumped coils and baluns, antenna switch model |
| `benches/` | ngspice decks |
| `python/huerta_pa/` | netlisting, measurement code, bench drivers and plots |
| `tests/` | pytest tests, test cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
