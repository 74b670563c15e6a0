huerta-pa datasheet
===================

huerta-pa is a 2.45 GHz differential power amplifier hard IP on IHP SG13G2, built from sg13_hv
devices for the transmitter of a low-power 2.4 GHz radio SoC. Two cascode pairs share one load.
Cell B is the larger pair and is biased in class AB. Cell A is a quarter of its size and idles in
class C, with its input gates on SelA. An adaptive bias cell detects the input amplitude and lifts
SelA as the drive rises, so that cell A comes up to class AB as cell B starts to compress. The
amplifier is single-ended at RFIN and RFOUT, with a lumped balun at each side.

Block diagram
-------------

::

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

The coils, baluns and match inductors are lumped models with a Q of 10 at 2.45 GHz, because the
kit has no inductor model for ngspice.

Ports
-----

======  =========  =====================================================
Port    Direction  Description
======  =========  =====================================================
RFIN    input      50 ohm single-ended RF input
RFOUT   output     50 ohm single-ended RF output, to the antenna switch
VDD     supply     3.0 to 3.3 V
VSS     supply     ground
======  =========  =====================================================

Operating conditions
--------------------

============  ==========================================================================
Parameter     Condition
============  ==========================================================================
Supply (VDD)  3.0 to 3.3 V
Temperature   -40 to 85 C
Frequency     2.45 GHz
Source        50 ohm, single-ended, at RFIN
Load          antenna-switch model at RFOUT (1 ohm series, 0.1 pF shunt, 50 ohm antenna)
============  ==========================================================================

Output power is taken at the antenna, after the switch model. Input power is the source's
available power.

Corners
-------

The rows are simulated at the five corners below, except those that the specification holds at
one corner. The slow corners take worst-case resistors, capacitors and HBTs, the fast ones
best-case. A row that sets its own supply (for example OCP1dB at 3.0 V) overrides the corner's
supply.

=======  =======  ======  ===========  ==========
Corner   Devices  Supply  Temperature  Passives
=======  =======  ======  ===========  ==========
tt       typical  3.0 V   27 C         typical
ss_cold  slow     3.0 V   -40 C        worst case
ss_hot   slow     3.0 V   85 C         worst case
ff_cold  fast     3.3 V   -40 C        best case
ff_hot   fast     3.0 V   85 C         best case
=======  =======  ======  ===========  ==========

Differential stability is also held at fast devices with worst-case passives at -40 C, at 3.0 and
3.3 V (``signoff/huerta_pa_crossing.toml``), where the core has the least loss at 6 to 7 GHz. In
the run of ``.ci/run`` named below, with the drawn cells extracted, the least K there is 1.065
(3.3 V) and 1.071 (3.0 V), and the largest \|Delta\| 0.868.

Electrical characteristics
--------------------------

The tables are written by ``make datasheet`` (python/huerta_pa/datasheet.py) from the values of
``signoff run signoff/huerta_pa.toml``. For each row we give the least and the greatest value over
the corners at which the row is held, and the tt value as typical. A row measured at two supplies
has one line for each. Every limit is the one locked in signoff/huerta_pa.limits.toml or set in
signoff/huerta_pa.toml, and a stretch row is a goal rather than a requirement.

The figures below come from the run made by ``.ci/run`` on a clean clone of commit d827ad3 on
2026-12-24, which ended in ``SIGNOFF PASS`` for every configuration.

The source column says which netlist gave the figure:

- **extracted cells**: cell B, cell A and the adaptive bias cell come from Magic's extraction with
  each copy's fingers merged back into one device, while the bias divider and the feedback network
  come from their schematics. signoff itself labels these rows "on the schematic", because two
  leaves are not drawn.
- **model**: the behavioural model, judged against the transistor netlists.

A row with no value reads "not measured", and a row whose value misses its limit reads "missed"
with the corners where it does.

.. include:: characteristics.rst

Curves
------

Every curve below is drawn by ``make plots`` (python/huerta_pa/plots.py) from the folders of
``signoff run signoff/huerta_pa.toml``. The title of each plot names its corner and the netlist
read from the bench's own cells file.

.. figure:: large_signal_tt.png

   Output power, gain and PAE against available input power at tt and 3.0 V, from the compression
   bench of ``signoff run signoff/huerta_pa.toml`` with the drawn cells extracted.

.. figure:: large_signal_worst.png

   The same at the corner with the lowest OCP1dB at 3.0 V in that run (named in the title), with
   the drawn cells extracted.

.. figure:: compression_tt.png

   Output power and gain at tt at 3.0 and 3.3 V, from the compression bench of the same run with
   the drawn cells extracted.

.. figure:: sela.png

   SelA against available input power at tt and at the corner with the lowest OCP1dB, 3.0 V, from
   the compression bench of the same run with the drawn cells extracted.

.. figure:: stability_tt.png

   Differential K of the core at tt with SelA at rest and forced to V2, from the sparam bench of the
   same run with the drawn power cells extracted. The bench terminates the core with its four ports
   alone, so the passives lend it no loss.

.. figure:: model_tt.png

   AM-AM and AM-PM of the behavioural model (lines) against the model bench's transistor levels
   with the drawn cells extracted (markers) at tt, from the same run. Phases are relative to the
   lowest level.

.. figure:: spectrum_tt.png

   Power spectral density of the multicarrier record at the input and at RFOUT at tt, from the
   behavioural model in the same run.

Behavioural model
-----------------

The behavioural model (python/huerta_pa/model.py) describes the PA by its AM-AM and AM-PM
conversion and its output noise floor. The model bench (``python3 -m huerta_pa.model_bench``)
takes every parameter from block simulations of the transistor netlists at the corner that it is
given, then builds the model and compares it with the transistors. Nothing in it is fitted to the
transistor staircase that it is compared with.

- **Power cells.** The drain current of each cell's P half against gate, cascode-gate and drain
  voltage, from DC sweeps: gate -1 to 3 V and drain 0 to 6.5 V in 50 mV steps, at seven
  cascode-gate levels from VG2 - 0.75 V to VG2 + 0.75 V. The drain's reactive admittance, the
  gate-to-drain lag and the cascode gate's following come from AC runs at the bias, at the
  fundamental and four harmonics.
- **Gates.** Each cell's large-signal input admittance against gate amplitude (0.05 to 2.2 V) at
  four SelA levels from VB0 to V2, from a staircase with the cells draining into the PA's own
  network, placed on the model's gate node.
- **Network.** The top level without its power cells, driven at the gates, the drains and the
  source in odd and even mode at the fundamental and four harmonics.
- **SelA.** Its settled value against gate amplitude from a staircase, and first-order attack and
  release time constants from a step up and a step down, on the release bench's circuit.
- **Noise.** ``.noise`` of the whole PA at its quiescent point, printed as a small-signal
  estimate; ngspice's devices are silent in transient.

The model solves the P drain at five harmonics and the gate at the fundamental by harmonic
balance for each drive level. A multicarrier record (64 subcarriers, 16-QAM, 20 MHz, 50 symbols,
fixed seed) is carried through a table of its complex gain against drive and SelA, with SelA
following the attack and release lags, at 6 dB below the model's OCP1dB, and its EVM is taken
after one complex gain. ``model_ocp1db`` holds the model's OCP1dB within 1 dB of the transistor
netlists at each corner, ``model_knee_table`` holds the tabled current at a 0.5 V drain within
5 % of a separate DC sweep, and the stretch row ``evm`` asks for -25 dB or better.

The table below is written by ``make datasheet`` from the model bench's logs of the same run. The
transistor figures come from the bench's own 12-level staircase with the drawn cells extracted;
the AM-PM difference is the largest over the levels up to 1 dB past the transistors' input 1 dB
point. The OCP1dB step is the model's own, with the drain feed raised by 0.3 V and the bias held.

.. include:: model_corners.rst

Drawn cells
-----------

Cell B, cell A and the adaptive bias cell are drawn in Magic and are clean in DRC and LVS. The
bias divider and the feedback network are not drawn yet.

====================  ===============  ================
Cell                  Size             MOS in schematic
====================  ===============  ================
``pa_cell_b``         249.4 x 70.5 um  32
``pa_cell_a``         108.1 x 72.6 um  16
``pa_adaptive_bias``  92 x 59 um       6
====================  ===============  ================

The pictures are drawn by ``make plots`` from build/layout/CELL.gds, which ``make layout`` builds
from the Magic scripts in layout/.

.. figure:: pa_cell_b_layout.png

   Cell B (``pa_cell_b``), the drawn layout.

.. figure:: pa_cell_a_layout.png

   Cell A (``pa_cell_a``), the drawn layout.

.. figure:: pa_adaptive_bias_layout.png

   Adaptive bias cell (``pa_adaptive_bias``), the drawn layout.
