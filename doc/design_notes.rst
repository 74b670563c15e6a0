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
instance, which ``nf`` does not divide. The input pairs are now 8 copies (m=8) in cell B and 4
in cell A, which divides that resistance by the copy count. Gain rose to 11.7 dB. A drawn
device will have its own gate resistance, so the extracted netlist must be checked for the
same effect once the cells are laid out.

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

M3 conducts only when SelA is more than one PMOS threshold, or one junction drop, above VB0.
SelA rises by about 0.27 V, so M3 never conducts in these runs and the decay is set by the
SelA return resistor.
