Design review
=============

The plan was reviewed before design work began, by reading the specification, the plan and
the locked limits and working concrete cases by hand. A second reading of the plan added
four cases (R1 to R4). One more fault (S1) was found by simulation while the first-cut
transistors were brought up. The table keeps each failing case, its fix and what covers it
now. "Row" means a row of ``signoff/huerta_pa.toml`` or of the locked limits that it
includes, judged by ``signoff run`` in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - SelA on cell A's cascode gates puts over 3.6 V across cell A's cascode at 3.3 V, and
       starves cell A at OCP1dB, so OCP1dB can fall by 3.5 dB.
     - serious
     - SelA biases cell A's input gates through 3.3 kohm, behind cap_cmim coupling. Both
       cells' cascode gates have their own VDD-fed network.
     - Rows stress_vds and stress_vgd at 3.3 V at every corner, over every RF cycle of every
       level and a packet start. The ladder with SelA held at VB0 is not run yet.
   * - DR2
     - A stack of equal diodes gives overdrives of (VDD - sum of Vth)/N, so cell B's current
       falls 4 to 5 times from tt at 3.3 V to ss_cold at 3.0 V.
     - serious
     - Each divider tap is a diode-connected replica fed by its own rppd from VDD. VPOL
       mirrors cell B at 1/40 of its width.
     - Function and compression benches at ss_cold and ss_hot at 3.0 V, printing cell B's
       current (``function.cell_b_ma``); quiescent row at tt and 3.3 V. The divider DC run
       over supplies is not run yet.
   * - DR3
     - A 120 to 150 ohm load line with 2.5 dB of output loss gives 14.6 dBm at ss_hot.
     - serious
     - Load line fitted to 115 ohm differential at the drains. An AC calculation of the
       fitted lumped network, not kept as a bench, gives 0.8 dB of output loss.
     - Row ocp1db at every corner, ss_hot included. The run at both ends of the load-line
       range is not made yet.
   * - DR4
     - A cascode gate that follows a third of the drain swing lifts the input device's
       |Vgd| to 3.6 to 4.0 V at 3.3 V.
     - serious
     - Cascode gate capacitors sized for 13 to 18 % following over the corners (3.5 pF in
       cell B, 0.83 pF in cell A).
     - Compression bench at 3.3 V at every corner, printing |Vds|, |Vgd| and both following
       fractions. The sweep of the cascode gate capacitor is not made yet; three points of it
       are in doc/design_notes.rst.
   * - DR5
     - A model without the knee reads OCP1dB about 1 dB high at 3.0 V.
     - serious
     - Cell currents are to be characterised against gate, cascode-gate and drain voltage.
     - Not covered yet: the model is not built (pending).
   * - DR6
     - .sp ports at 0 V DC switch the amplifier off, so K of the passives passes.
     - minor
     - Ports sit behind DC blocks; a portless copy in the same deck gives the reference.
     - Row sparam_bias_shift (at most 5 %) at every corner.
   * - DR7
     - A fixed 1 dB ladder can stop short of IP1dB + 3 dB.
     - minor
     - Stress is taken up to the first level at or beyond IP1dB + 3 dB, and the analysis fails
       when the ladder stops short.
     - tests/test_compression.py: a ladder whose point falls between steps, and one that
       stops short.
   * - DR8
     - About 47 levels a corner at 6.4 ps steps overruns ten CPU minutes.
     - minor
     - One staircase of 29 levels a supply, 2 to 3 dB steps far from compression and 0.5 dB
       near it, 8 ps output grid.
     - The compression bench prints its CPU time (``cpu_s``). The extracted run on 2 cores is
       not made yet.
   * - R1
     - The K bench with the source, baluns, match and antenna load inside counts their loss
       as part of the two-port, so an unstable core passes.
     - serious
     - The sparam bench has the four ports at the core's planes as its only terminations,
       with gate and drain DC through bench chokes.
     - Rows stability_k and stability_delta at every corner.
   * - R2
     - A staircase never applies a packet start, where G2 is still high and SelA still at VB0.
     - serious
     - The compression bench runs a second transient from settled idle straight to the
       first level at or beyond IP1dB + 3 dB and takes its first 40 cycles into the stress
       figures.
     - Rows stress_vds and stress_vgd (``vds_packet_v``, ``vgd_packet_v`` printed apart).
       The packet start found S1.
   * - R3
     - Every binding row can pass with the adaptive bias not working.
     - serious
     - SelA must stay near VB0 at -10 dBm and cover 80 % of VB0 to V2 at the input 1 dB point.
     - Rows adaptive_rest (function bench) and adaptive_range (compression bench) at every
       corner.
   * - R4
     - Nothing makes the whole-PA rows use the extracted cells.
     - serious
     - The compression, sparam and backoff benches are to include the extracted cell A, cell B
       and adaptive bias netlists once drawn.
     - Not built yet: listed in signoff/pending (``extracted_whole_pa``).
   * - S1
     - At a packet start at 3.3 V, detector M1 saw 4.05 V between gate and drain because G2
       idled at VDD.
     - serious
     - G2 is pulled up to V2 instead of VDD.
     - Rows stress_vds and stress_vgd, packet start.

Stability with SelA at V2 and in common mode is run by the sparam bench in both SelA states.
Common-mode K is printed (``k_cm_min``) and not judged.
