Design notes
============

Each entry is a failure met while bringing up the first-cut transistors, with its cause and
the fix that was kept. Figures come from ngspice runs on the schematic netlists, at tt and
3.0 V unless stated.

Gain collapse from the model's gate resistance
----------------------------------------------

The first cell B (640 um a side as one 64-finger instance) gave 6.3 dB at RFIN to RFOUT with a
matched input. A one-device AC run showed a series input resistance of 36 ohm that did not
change with the finger count. The kit's sg13_hv_nmos card carries ``rgo = 35`` ohm per
instance, which ``nf`` does not divide. The input pairs became 8 copies in cell B and 4 in
cell A, which divides that resistance by the copy count. Gain rose to 11.7 dB. The copies were
first written as ``m=8`` on one instance with one mid node a side. They are now separate
instances, each input device with its own cascode and mid node, so that a layout of separate
pairs can match in LVS and each copy draws its own mismatch. The extracted netlists are checked
for the same effect (see "Extracted fingers" below).

Cascode gate following too much
-------------------------------

With 0.6 pF on each cascode gate the gate followed 42 % of the drain swing and the stack
gave a voltage gain of 1.5. At 3.5 pF the following is 13 to 18 % over the corners (cell B),
as budgeted. Cell A's smaller cascode needs less, and 0.83 pF gives 14 to 18 %. The compression bench prints both
fractions (``follow_b``, ``follow_a``) at the stress level.

Adaptive bias taps and detector threshold
-----------------------------------------

The first divider taps for V1 and VB0 sat at 0.73 V, above threshold, so the detector pulled
G2 low with no drive and SelA sat near V2 at rest. V1 and VB0 are now 20 uA into 200 um and
100 um diodes, about 0.57 V and 0.60 V, and the detector is mirrored from the V1 tap.

SelA slow to follow the drive
-----------------------------

A step from -10 dBm to +9 dBm took SelA more than 40 ns to settle, and V2 sagged by 0.1 V.
The V2 tap carried only 60 uA, so the current drawn by M2 pulled it down. The tap now carries
0.3 mA. The SelA feed to cell A's gates dropped from 10 kohm to 3.3 kohm, and the SelA return
from 52 kohm to 5.9 kohm. The attack is now about 15 ns. The decay, from the end of the burst
to 10 % of the rise, is still about 70 ns against the 50 ns budget (open).

Low-frequency stability
-----------------------

With the ports as the only terminations, differential K fell to 0.73 at 100 MHz. There the
0.6 pF feedback capacitor opened the feedback path, leaving a high-gain stage with nearly
lossless ports. The feedback capacitor is now 5.4 pF and the resistor 5.2 kohm, which keeps
the feedback resistive to 100 MHz. K is above 1 at every corner, but only by 0.009 at ff_cold,
still at 100 MHz. Lowering the feedback resistor made K worse, and grounding the cascode gates
harder made no difference.

Detector overstress at a packet start
-------------------------------------

The packet-start step of the compression bench (idle straight to IP1dB + 3 dB) put 4.05 V
across M1's gate and drain at ss_hot and 3.3 V. G2 idled at VDD through its pull-up while
M1's gate swung below ground. The pull-up now returns to V2, which is enough to hold M2 off,
so the adaptive bias cell no longer uses VDD and that port was removed.

Gain expansion from an early turn-on
------------------------------------

The first whole run already showed 1.56 dB of expansion at ss_hot (limit 1.5 dB), because
cell A turned on well before cell B compressed. With G2 idling at V2 the detector needed even
less current, SelA rose at -1 dBm, and the gain expanded by 1.4 dB at tt. The pull-up was
lowered to 5.3 kohm and the detector coupling to 54 fF, so M1 sees two thirds of
the gate swing. SelA now rises between +4 and +7 dBm at tt and covers at least 88 % of VB0 to
V2 at IP1dB at every corner. The flatness is at most 1.05 dB over the corners.

Device stress at 3.3 V, 3 dB past compression
---------------------------------------------

At IP1dB + 3 dB the drain swung from 0.3 V to 6.5 V at ss_cold and 3.3 V, while cell B's gate
troughed at -0.9 V, so the stack had to hold about 7.3 V against 7.2 V for two devices. Four
attempts were run through the compression bench at 3.3 V:

1. Drain capacitors (cap_cmim, 0.8 pF a side) to shunt harmonics at the drains, with the
   output network refitted. Worst |Vds| at tt went from 3.87 V to 3.75 V, and |Vgd| stayed
   near 4.0 V.
2. Rebalancing the cascode gate capacitors (5.4 pF in cell B, 0.6 pF in cell A). At
   ss_cold |Vds| was 4.02 V and |Vgd| 3.36 V, at ss_hot 3.82 V and 3.71 V. The sum did not
   move, and cell B's following fell to 9 %, outside the 12 to 20 % budget. Reverted.
3. Cell B widened to 960 um a side for more voltage gain, which raises the gate trough at
   compression. The input match detuned, gain fell by 2 dB, IP1dB moved up by 2.4 dB and the
   packet-start |Vds| rose to 4.06 V at ss_cold. Reverted.
4. An AC run of the output network showed 36 ohm of common-mode impedance at the drains at
   4.9 GHz, set by the 0.8 pF drain capacitors. The drain's second harmonic is common mode,
   so it rode on the drain peak. The drain capacitors went to 1.8 pF a side, which halves
   that impedance, and the output and input networks were refitted (the drain coil is now
   mostly the DC feed). The worst |Vds| fell to 3.39 V. The worst |Vgd| was then 3.77 V at
   ff_cold, where the VPOL node rippled by 0.5 V peak to peak at the second harmonic and the
   cascode gates followed 20 % of the drain swing. A 5.4 pF VPOL bypass and 7 % more
   cascode gate capacitance brought it to 3.51 V. Kept.

The stress rows are met on the schematic at every corner. The margin on |Vgd| at ff_cold is
0.09 V, so the extracted cascode gate and VPOL nodes must be checked again.

Discharge device
----------------

The first M3 was a PMOS diode from SelA to VB0 with its bulk on VB0. SelA's whole span is V2
less VB0, about 0.27 V, so neither its channel nor its body junction ever conducted, and the
decay was set by the 5.9 kohm return alone (76 ns at tt on the release bench).

M3 is now a 20 um sg13_hv_pmos in its own n-well with its source on SelA, its gate on VSS and
its drain and well on VB0, the well tied to the drain in metal. Its channel opens only near the
top of the span, where SelA passes one PMOS threshold. There it clips the kick that SelA takes
when the drive stops (cell A's gates step by about 60 mV) and trims the top of SelA at the
fast corners, and it takes little from M2 at ss_cold (17.5 uA peak). The decay is set mostly
by the return, now 1.2 kohm, and M2 was widened from 160 um to 1000 um so that SelA still
covers 0.8 of its span at ss_cold against it.

The release bench (burst at +10 dBm from a 200 ohm differential source, the divider and cell
A's gate network as loads, schematic adaptive cell) gave, with M3 and without it:

============  ===========  ==========  ===========  =================  ================
Corner        Attack (ns)  Decay (ns)  M3 peak (uA)  Attack without M3  Decay without M3
============  ===========  ==========  ===========  =================  ================
tt            12.9         38.6        25.3          13.5               39.7
ss_cold       15.5         42.8        17.5          16.1               43.9
ss_hot        15.2         48.6        25.5          16.0               50.1
ff_cold       9.9          29.0        29.7          10.3               29.8
ff_hot        11.0         35.0        34.5          11.6               36.1
============  ===========  ==========  ===========  =================  ================

M3 shortens the decay by 0.8 to 1.6 ns and the overshoot by 1.3 to 1.8 points. Without it
ss_hot misses the 50 ns row.

The ss_hot margin was thin because the return current lifted VB0 by about 75 mV during a
burst, and the VB0 tap (20 uA into 100 um) recovered with a time constant of about 25 ns. The
tap now carries 0.1 mA into 500 um, at the same voltage, and the decay at ss_hot fell to
26.6 ns (22.6 ns at tt) for 0.3 mW more quiescent power.

Gate-drain stress at fast process and 85 C
------------------------------------------

With the fifth corner (ff_hot) the compression bench at 3.3 V gave 3.77 V of \|Vgd\| on cell
B's input devices, against 2.93 V of \|Vds\| on the cascodes. The stack's sum (drain peak less
input-gate trough, ``stack_sum_v``) was 6.70 V, so the stress was badly split rather than too
large. With the cascode gates at VDD the mid node peaks near VG2 less one threshold, and the
threshold is lowest at fast process and 85 C, so the input device takes the difference. At
ss_cold the split went the other way (3.39 V on the cascode, 2.99 V on the input device).

VG2 now comes from its own divider tap, four weak-inversion diode-connected sg13_hv_nmos
(20 um each) under 21 kohm of rppd. Where the threshold is high the diodes barely conduct and
VG2 sits at VDD (3.29 V at ss_cold and 3.3 V). Where it is low VG2 falls (3.18 V at tt, 3.10 V at
ff_cold, 2.95 V at ff_hot, all at 3.3 V, from a DC run of the tap alone). Three attempts were run
through the compression bench on the schematic:

1. The tap alone, diodes of 20 um. At ff_hot and 3.3 V \|Vgd\| fell to 3.55 V, but the gain
   flatness rose to 1.51 dB.
2. Diodes of 40 um and V2 lowered by 45 mV. \|Vgd\| was 3.47 V, but at ff_hot and 3.0 V the
   flatness reached 1.61 dB with V2 unchanged and 1.51 dB with it lowered. The levels show why.
   Cell B alone expanded by 0.5 dB before SelA moved, because the lower VG2 cost it current
   through the input device's drain voltage and left it nearer class B. Reverted.
3. The 20 um tap with the VPOL tap's rppd shortened from 70 um to 60 um, which raises cell B's
   current by about 10 %. At ff_hot the flatness fell to 1.11 dB (3.0 V) and 1.09 dB (3.3 V),
   and \|Vgd\| to 3.33 V. The same VPOL with VG2 back at VDD gave 3.57 V, so the tap is needed.
   Kept.

The drain damping resistor added for stability (below) asks for a little more drive. With it
and the later changes to the adaptive bias cell, the schematic's worst stress at 3.3 V is
3.44 V (\|Vgd\|, ff_hot) and 3.35 V (\|Vds\|, ss_cold), and the worst stack sum 6.58 V
(``signoff sim signoff/huerta_pa.toml compression --schematic``, every corner). The quiescent
power at tt and 3.3 V is 51.0 mW.

Quiescent bench read before the bias settled
--------------------------------------------

The quiescent bench read the supply current from 150 to 200 ns after a 20 ns supply ramp. The
VPOL tap (18 kohm into 5.4 pF) was still moving then, and the two windows differed by 15.8 %,
so the 49.3 mW reported for the first cut was not a settled figure. The new VG2 tap (21 kohm
into the cascode-gate capacitors) is slower still. The bench now runs to 1.5 us, reads from
1.3 us on, and the project row ``quiescent_settled`` holds the change between its last two
windows under 1 %. The settled figure at tt and 3.3 V is 50.7 mW (0.03 % change).

Stability margin at the bottom of the band
------------------------------------------

The least differential K was 1.01 to 1.03 at every corner, at 100 MHz, with SelA forced the
worse state, and only 1.02 to 1.05 up to 1 GHz. The cascode core has almost no loss there, so
K sits near 1 over a wide band. Runs of the sparam deck at ff_cold (the worst corner) from
10 MHz:

- feedback resistor doubled: K fell to 0.92 near 1.4 GHz;
- feedback resistor halved: 0.007 lower at 100 MHz;
- feedback capacitor doubled: 0.004 higher;
- 2 kohm between the input gates: K of 1.058, but 0.9 dB less gain at tt with the input match
  unchanged;
- 2 kohm between the drains: K of 1.067 with SelA forced and 1.083 at rest, for 0.5 dB of
  gain.

The drain resistor (rppd, 2 um by 15 um) is kept in the feedback cell. The least K on the
schematic is now 1.067 at ff_cold, and K stays above 1 down to 18 to 28 MHz at every corner
(``f_stable_down_to_rest`` and ``_forced``). The higher VPOL current returns the gain.

Extracted fingers and the kit's gate resistance
-----------------------------------------------

Magic writes every gate finger of the kit's multi-finger device as its own instance, so the
drawn cell B extracted as 256 devices of 10 um and cell A as 64, against the schematics' 32 and
16. The kit's sg13_hv_nmos card adds its fixed 35 ohm gate resistance once per instance, so the
per-finger netlist has an eighth of cell B's modelled gate resistance. On it the function bench
gave 12.53 dB at tt against 11.11 dB on the schematic, and the compression bench had not
finished its first transient after 4.4 CPU minutes.

``make extracted`` therefore merges the fingers of each copy back into one device with ``ng``
fingers (python/huerta_pa/fingers.py). Fingers are merged only where they share gate, bulk,
length and both diffusion nets, so separate copies, which have their own mid nodes, stay
separate. The merged netlists hold 32 and 16 power devices, as the schematics do, plus the
shorted dummies, and every wiring capacitor of Magic's extraction. The cells' own sign-off
configurations and the whole-PA configuration simulate them through ``extracted``, and signoff
holds them to the schematic and to Magic's capacitance. On them the function bench gives
11.37 dB at tt with both power cells drawn, 0.25 dB above the schematic, and cell B's
quiescent current is the same to 0.01 %.

Magic also writes a finger's diffusions in either order, so the benches' device lookup now
turns each device so that its grounded diffusion (input devices) or its mid node (cascodes)
is the source, and the stress figures take the gate against both diffusions.

Adaptive bias at back-off
-------------------------

At 6 dB back-off the adaptive bias saved only 0.15 PAE points over cell A forced on (backoff
bench, tt, schematic), because forcing the quarter-size cell A on costs about 3 mA. One attempt
was made to give cell A a larger share of the peak current before the sizes were frozen:
cell A widened to 6 pairs a side and cell B cut to 6. The back-off gain fell to -0.16 points,
since cell B's class-AB current fell no faster than cell A's forced current rose, and the gain
at ss_hot fell to 6.57 dB, under the 7 dB row. The sizes were kept. The stretch row stays
missed, with its best figure printed by CI.

Schematic against extracted
---------------------------

The figures compared here are those of the README: the whole-PA ``signoff run`` with the three
drawn cells from their merged extraction, against ``signoff sim ... --schematic``. Differences
above 0.3 dB, 1 point of PAE, 0.05 V of stress or 0.02 of K:

- Gain is 0.25 dB higher at tt and 0.37 to 0.43 dB higher at ff_cold and ff_hot, and 0.05 to
  0.08 dB lower at the slow corners. Magic writes ``pre_layout=0`` on every extracted device,
  which removes the gate overlap and fringe capacitance that the kit's card adds to a
  schematic device, because the extraction is meant to supply it. A run at ff_hot with the
  merged netlists set back to ``pre_layout=1`` gave 9.17 dB against 10.33 dB extracted and
  9.90 dB on the schematic. So the card's allowance is worth about 1.2 dB there and the drawn
  wiring takes 0.7 dB of it back. Removing the extracted junction areas changed nothing
  (10.33 dB).
- PAE at OCP1dB is 1.2 points lower at tt and 2.2 to 2.6 points lower at ss_cold and ss_hot,
  and 0.6 points higher at ff_hot. The ``pre_layout=1`` run at ss_cold gave 26.7 %, lower
  still, so the overlap allowance is not the cause. The extracted drains carry about 0.28 pF a
  side of wiring (cell B's OUTP 224 fF, cell A's 53 fF) beside the 1.8 pF drain capacitors,
  which detunes the drain tank. That cause is inferred and was not isolated by a run, because
  signoff refuses an extracted netlist with less than half of Magic's capacitance.
- Peak \|Vds\| is 0.08 to 0.12 V lower and \|Vgd\| 0.08 to 0.10 V higher at tt, ss_cold and
  ss_hot. The worst of each moves less (3.35 to 3.24 V and 3.44 to 3.42 V). The split between
  cascode and input device shifts with the cascode-gate following, which falls from up to
  0.168 to up to 0.160 with the drawn gate wiring. Not isolated by a run.
- The least K at ss_cold is 0.030 lower (1.056 against 1.086). With ``pre_layout=1`` the
  extracted K there is 1.084, so the difference is the card's overlap allowance. Every corner
  stays above the 1.05 aimed at.

Behavioural model
-----------------

Figures in this section come from the model bench at tt and 3.0 V with the drawn cells
extracted, run outside CI as ``signoff sim signoff/huerta_pa.toml model --corner tt`` while
the model was brought up. The final figures at every corner are in doc/datasheet.rst.

- **AM-PM from turning the current.** The cells' current lags the gate by the phase of
  Y21(f)/gm(0), about -34 degrees for cell B. Turning each current harmonic by that phase after
  the DC table gave +24 degrees of AM-PM at OCP1dB, where the transistors' own run gives 6 to
  12 degrees: the knee's harmonics were turned by the fundamental's lag, not by k times it. The
  phase is now read as a delay of the drive at the intrinsic gate. It turns the gate phasor
  before the table, and only the magnitude of Y21(kf)/gm(0) scales harmonic k. The AM-PM
  then came within 4 degrees of the transistors at every level.
- **Gate amplitude 7 to 11 % high at large drive.** The large-signal gate admittance was first
  taken with the drains on fixed supplies. The transistors' gate amplitude at +5 dBm was
  0.778 V and the model's 0.861 V, which lifted SelA early and put the model 1.0 dB above the
  transistors at +3 dBm. Adding the cells' small-signal Y12 brought the small-signal gate
  within 1.5 % and left the large-signal error. The gate staircase now runs with both cells
  draining into the PA's own network (benches/model_admittance.sp), so the gate takes the
  charge that the drain's swing into the knee pulls through Cgd. The gate amplitude came
  within 1.4 % at every level, and the OCP1dB error fell from 0.43 dB to 0.19 dB.
- **Drain charge from small-signal capacitance.** To add the drain's own AM-PM, the drain
  capacitance was taken from AC runs at 22 drain voltages and integrated into a charge. Below
  2 V the cascode leaves saturation and the AC capacitance rises from 0.4 pF to 2 pF, because
  it then sees the mid node through the channel. Charged at the quiescent gate, this turned the
  model's AM-PM to -12 degrees at OCP1dB against +7 degrees in the transistors. That charge
  depends on the gate as much as on the drain, so the table was removed and the drain keeps
  its linear admittance at the bias. The model's AM-PM stays up to about 5 degrees below the
  transistors' at the top levels; the bench prints the difference at each level.
- **SelA staircase given in the wrong unit.** The first SelA staircase drove levels meant as
  dBm as EMF volts, so SelA saturated at the first step and the model read a fixed cell A.
  The staircase is now EMF volts throughout, with steps every 0.15 V where SelA moves (gate
  amplitude 0.5 to 0.8 V), and the bench fails if the gate amplitudes do not rise with it.
- **Single-row tables.** The AC runs at one frequency append one-row tables, which the reader
  first refused as too short. ``wrdata.read_blocks`` now accepts one row a block, while
  ``wrdata.read`` still asks for two.
- **SelA's attack is two lags, the model has one.** In the model bench's step of CI's run, read
  at tt and ss_hot, SelA dips for 1 ns as the burst starts, rises to 79 % (tt) and 89 %
  (ss_hot) of its travel within 3 ns, and creeps over the rest for another 30 ns. The model's single attack lag is fitted from the
  10 and 90 % crossings, so it reads 3.1 to 5.1 ns at four corners and 0.38 ns at ss_hot, where
  the fast stage alone reaches 90 %. The release bench's ``release_attack`` row reads 2.9 ns
  at ss_hot against 8.5 to 13.1 ns elsewhere for the same reason. On the multicarrier record
  the EVM with the lags is within 0.11 dB of the EVM with SelA settled at every corner, so the
  spread does not move ``evm_db``; a record whose envelope moves within a few ns would need
  both stages.

Bias taps that sagged under drive
---------------------------------

Runs outside CI on the drawn cells (tt, 3.0 V, extracted) showed V2 falling from 0.870 V at
rest to 0.741 V under drive, and VB0 rising from 0.600 V to 0.631 V. The V2 tap was a
resistor-fed diode, and the adaptive path drew more from it than its own bias current. SelA
rose through only 48 % of its rest span, and the adaptive bias added 0.11 dB of OCP1dB over
cell A held off. The row ``adaptive_range`` still read 0.83 because it divided by the sagging
V2.

- V2 now comes out of a source follower (M2F, 800 um) whose gate sits on a replica (M2R) of it
  at 1/16 of its current, on top of a 1.2 um level diode (M2L). A 16:1 mirror (M2S) sinks the
  follower's bias, so the follower's gate-source drop cancels and V2 sits at about 1.12 V at
  tt. The tap costs about 0.85 mA.
- VB0 is fed 0.8 mA into 4000 um (before 0.6 mA into 3000 um), so it sits in weak inversion at
  about four times what SelA's return and M3 push into it during a burst.
- The SelA return is 3.6 kohm (before 1.2 kohm), which lightens the VB0 tap and sets the decay
  together with cell A's gate network.
- The discharge device M3 was 20 um. Once V2 was raised it conducted over much of the span
  and drained about a quarter of a milliamp into VB0 (a 20 um sg13_hv_pmos gives 218 uA at
  1.0 V, tt). It is now 2 um and peaks near 40 uA at ss_hot.

The compression bench prints both taps' droop against their rest values (the -10 dBm level),
and the project row ``tap_droop`` holds the worse of the two to 3 % up to IP1dB + 3 dB at every
corner and both supplies. With a 3000 um VB0 device and a 1.2 kohm return the schematic still
gave 4.1 % at ff_hot, which the 0.8 mA tap and the lighter return brought to 2.5 %.

Levels read before SelA settled
-------------------------------

With V2 stiff and higher, SelA takes longer to reach its level, and 30 cycles a level left it
moving by tens of millivolts at the turn-on step, which reads the flatness low. Each level of
the compression and back-off staircases is now checked for SelA's drift over its measured
window. A short scout staircase in 1 dB steps runs first, and each level of the measured
staircase is held 30, 60 or 120 cycles by the drift the scout saw there, and 16 cycles past the
scout's IP1dB. A staircase with any level still over 2 mV is run again with the drifting levels
held four times longer, at most three runs, and the bench fails if a level still drifts. The
rerun stops one level past IP1dB + 3 dB, because the figures are read below that. Against the
fixed 30-cycle staircase on the same netlists the plan moved no figure by more than 0.01 dB,
0.06 PAE points or 0.007 V, and cut the bench from 546 to 312 CPU-s at tt run alone.

Back-off payoff
---------------

The stretch row compares PAE at the adaptive state's OCP1dB less 6 dB against cell A forced
on, at equal output power. With the first-cut taps it read 0.04 points (CI's run on the drawn
cells). Forced cell A adds gain, so at equal output the drive and cell B's rectified current
are lower and most of cell A's current is given back. The lever is a stiff, higher V2, so that
cell A once on draws much current for little gm, with a turn-on point above the back-off level
and below IP1dB. Each attempt was sized from the supply-current difference at equal output in
a short staircase before any cell was redrawn.

The attempts below were run outside CI at tt and 3.0 V, with the divider and adaptive bias
schematics of each attempt, the power cells of the previous drawing extracted, and a staircase
of 14 levels held 80 cycles each.

.. list-table::
   :header-rows: 1

   * - Attempt
     - V2 (V)
     - Detector coupling
     - Payoff (points)
     - Gain expansion (dB)
   * - 1
     - 1.03
     - 6 um
     - +1.02
     - 1.42
   * - 2
     - 1.08
     - 4.5 um
     - +1.43
     - 0.96
   * - 3
     - 1.12
     - 4 um
     - +1.87
     - 0.70
   * - 4
     - 1.12
     - 3.5 um
     - +1.78
     - 0.63

Attempt 1 turned cell A on too early, and the gain expanded past the 1.4 dB margin. Attempt
3 met the stretch row on the schematic, but at ff_hot its VB0 droop was 4.1 % and its
flatness 1.46 dB at 3.3 V. Attempt 4 turned on later (3.5 um coupling), fed VB0 harder and
halved M2 to 500 um, since the stiff V2 gives M2 about a volt of drive. On the drawn cells it
turned on too late: SelA had risen through only 10 % of its span at the input 1 dB point at tt
and 3.0 V, and 21 % at ff_cold and 3.3 V (compression bench, extracted, outside CI). The
coupling went back to 4 um, which gave 0.91 at ff_cold and ff_hot, 3.3 V, with flatness
1.08 dB at ff_hot.

The kept design is attempt 4 with the 4 um coupling. In CI's run of 7e87e49 (back-off bench,
tt, 3.0 V, extracted) it saves 2.02 PAE points and 5.04 mA against cell A forced on at 12.81 dBm
out, where SelA is still at rest, and adds 0.39 dB of OCP1dB over cell A held off (18.81
against 18.43 dBm), because the output saturates near 19.5 dBm. The stretch row is met.

One attempt was made at a higher saturated output. The output series capacitors were cut to
36.25 um and the shunt capacitor raised to 25.70 um, which moves the drain load from 111 ohm
to 90 ohm differential. In the same kind of run the output at +12 dBm rose from 19.40 dBm to
19.84 dBm and OCP1dB from 18.79 dBm to 19.46 dBm, but the gain fell from 11.42 dB to 10.80 dB,
the expansion grew to 1.06 dB, and the OCP1dB over cell A held off fell to 0.34 dB (held off
19.12 dBm). These figures come from the same kind of run as attempt 4. The load line was kept at 111 ohm.

Stability lost in the redraw
----------------------------

The power cells redrawn for current and P/N balance failed ``stability_k`` in CI's run, 0.13
at ss_cold and 0.26 at tt, with the minimum at 6 to 7.5 GHz instead of 100 MHz. Swapping the
merged netlists one cell at a time (sparam bench, tt) gave 0.95 with the old cell B and 0.49
with the old cell A, and scaling only cell B's output-to-mid-node capacitance by 0.69 gave
1.00. The drain metal of both cells had been laid over and beside the mid-node stripes (cell B
152 fF a side against 105 fF before, cell A 47 fF against 27 fF), which closes a capacitive
path from drain to source around each cascode. The extraction has no resistance, so only the
capacitance was involved.

The drain straps now leave the cascode stripes on their own Metal3 pads up to the Metal4
risers (cell B) and on Metal4 bars joined on Metal5 (cell A). Cell B's output-to-mid coupling
is 100 fF a side and cell A's 34 fF. In CI's run of 7e87e49 K is 1.051 (ff_cold) to 1.087
(ss_hot) with its minimum at 100 MHz again. Each further fF of output-to-mid coupling costs
roughly 0.01 to 0.02 of K at ss_cold, so the drain wiring of a later assembly must stay off
the mid nodes too. The cascode-gate to mid-node coupling (cell B 60 fF, cell A 23 fF a side)
stays above the earlier drawings' 20 and 5 fF; scaling it down on cell A lowered K slightly,
so it was left.

Gate-drain stress at a packet start
-----------------------------------

In CI's run of 7e87e49 the peak \|Vgd\| is 3.55 V on a cell B input device at a packet start,
ff_hot and 3.3 V, against 3.46 V in its staircase and 3.42 V in the run before the taps and
cells changed. It meets the 3.6 V limit but sits 0.1 V inside the 0.15 V margin aimed at. The
schematic with the 3.5 um coupling gave 3.46 V there, so most of the rise comes with the redrawn
cells. Not yet fixed; lowering VG2 at fast process would move it onto the cascode's \|Vds\|,
which peaks at 3.35 V at ss_cold.

Stability at fast devices with worst-case passives
--------------------------------------------------

The limits' corners pair fast devices with best-case passives only. The sparam bench on the
extracted cells at ff, -40 C and worst-case rppd and MIM, with cell A on, read K of 0.939 at
6.68 GHz (3.3 V) and 0.991 at 6.31 GHz (3.0 V), and 0.971 at 27 C and 1.013 at 85 C (3.3 V).
There the core's differential output reflection reaches 0.97, so the drain resistor is nearly
all of its output loss. Worst-case rppd raises it from 1.96 to 2.15 kohm at -40 C. With the
other passive typical, worst-case rppd alone gave 1.000 at 6.68 GHz and worst-case MIM alone
1.017 at 7.08 GHz, and the pair took K under 1.
The case is now a row of its own, ``signoff/huerta_pa_crossing.toml``.

Three changes to the feedback cell were run (sparam bench at the crossing, 3.3 V; gain, PAE and
OCP1dB from the compression bench at tt, 3.0 V; EVM from the model bench at ss_cold; all with
the drawn cells extracted, outside CI):

=====================================  ==========  ========  ==========  ==========  ==========
Drain resistor                         Least K     K at      Gain (dB)   PAE (%)     EVM (dB)
                                       crossing    ff_cold
=====================================  ==========  ========  ==========  ==========  ==========
2 um by 15 um, before                  0.939       1.051     10.75       29.00       -24.49
2 um by 15 um with an RC damper        1.054       1.051     not run     not run     not run
2 um by 12 um, kept                    1.065       1.063     10.65       28.56       -24.56
2 um by 11 um                          1.070       1.068     10.61       28.37       -24.60
=====================================  ==========  ========  ==========  ==========  ==========

The damper was a cap_cmim of 4 to 8 um square between two rppd halves of 2 um by 4 to 8 um,
across the drains beside the old resistor. It lifted K at 6.68 GHz, but the least K stayed at
100 MHz, where the capacitor adds no loss, and the core's differential gain between the bench's
ports at 2.45 GHz fell by 0.20 to 0.56 dB, against 0.09 dB with the 12 um resistor. The 12 um
resistor (1.59 kohm at tt, 1.73 kohm worst-case at -40 C) moves the least K back to 100 MHz at
every corner and crossing, and K at 6.68 GHz at the crossing is 1.105. OCP1dB at tt moved by
0.01 dB. The 11 um resistor gave little more K for 0.05 dB more gain.
In CI's run of d827ad3 the crossing's rows read K of 1.065 (3.3 V) and 1.071 (3.0 V), and
``stability_k`` 1.063 (ff_cold) to 1.105 (ss_hot).
