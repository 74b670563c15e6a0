Design review
=============

The plan was reviewed before design work began, by reading the specification, the plan and
the locked limits and working concrete cases by hand. A second reading of the plan added
four cases (R1 to R4). One more fault (S1) was found by simulation while the first-cut
transistors were brought up. The first cut was then reviewed by reading its netlists and
benches and by runs outside CI (RV1 to RV6), and the updated plan once more (RV7 to RV10).
The drawn cells and the plan for the modes were reviewed in turn (RV11 to RV18, M1 to M5). The
table covers RV11 to RV16, RV18, M1, M3 and M4, which the stiff taps, the back-off payoff and the
redrawn cells answer; RV17, M2 and M5 belong to the core assembly and the modes, which are not
built yet. S2 was found in CI's run after the redraw.
The table keeps each failing case, its fix and what covers it now. "Row" means a row of ``signoff/huerta_pa.toml`` or of the locked limits that it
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
       level and a packet start. The ladder with SelA held at VB0 was run once outside CI (tt,
       3.3 V, schematic, to +11.5 dBm and a packet start): cell A's devices peaked at 3.26 V
       \|Vds\| and 3.11 V \|Vgd\|, no more than with the adaptive bias working.
   * - DR2
     - A stack of equal diodes gives overdrives of (VDD - sum of Vth)/N, so cell B's current
       falls 4 to 5 times from tt at 3.3 V to ss_cold at 3.0 V.
     - serious
     - Each divider tap is a diode-connected replica fed by its own rppd from VDD. VPOL
       mirrors cell B at 1/40 of its width.
     - Compression bench at every corner, printing cell B's current (``compression.cell_b_ma``);
       quiescent row at tt and 3.3 V. The divider run over both supplies at tt, ss_cold and
       ff_cold (quiescent bench, schematic, outside CI) gave cell B 11.2 to 17.0 mA, a ratio of
       1.52 against the plan's 1.5. The miss is at ff_cold and 3.3 V, after VPOL was raised for
       RV4, and no row is affected (gain at least 9.3 dB, quiescent 50.7 mW at tt and 3.3 V).
   * - DR3
     - A 120 to 150 ohm load line with 2.5 dB of output loss gives 14.6 dBm at ss_hot.
     - serious
     - Load line fitted to 115 ohm differential at the drains. An AC calculation of the
       fitted lumped network, not kept as a bench, gives 0.8 dB of output loss.
     - Row ocp1db at every corner, ss_hot included. The match was refitted for 110 and 120 ohm
       and run once at tt and 3.0 V (schematic, outside CI): OCP1dB 18.74 and 18.43 dBm, PAE
       32.1 and 32.0 %, against 18.60 dBm at 114 ohm.
   * - DR4
     - A cascode gate that follows a third of the drain swing lifts the input device's
       |Vgd| to 3.6 to 4.0 V at 3.3 V.
     - serious
     - Cascode gate capacitors sized for 13 to 18 % following over the corners (3.5 pF in
       cell B, 0.83 pF in cell A).
     - Compression bench at 3.3 V at every corner, printing \|Vds\|, \|Vgd\|, the stack's sum
       and both following fractions. The cascode-gate capacitor was swept at tt and 3.3 V
       (schematic, outside CI): at 0.7, 1.0 and 1.4 times its area cell B's cascode took 3.22,
       3.27 and 3.31 V and its input device 3.25, 3.08 and 3.05 V, with the sum fixed at 6.2 to
       6.4 V.
   * - DR5
     - A model without the knee reads OCP1dB about 1 dB high at 3.0 V.
     - serious
     - Cell currents tabled against gate, cascode-gate and drain voltage (drain 0 to 6.5 V in
       50 mV steps); the model solves the drain against the network at five harmonics.
     - Row model_ocp1db (at most 1 dB) at every corner, 0.19 dB at tt and 3.0 V and 0.10 dB at
       ff_cold and 3.3 V, 0.34 dB worst (ss_cold), in CI's run of ``signoff/huerta_pa.toml`` with
       the drawn cells extracted. The model bench prints the model's own OCP1dB step with the drain
       feed 0.3 V higher: 0.83 to 0.90 dB over the corners; the compression bench's transistors
       give 0.39 dB (ss_cold) to 0.85 dB (ff_hot), 0.72 dB at tt, with the bias moving with the
       supply, which the model's step holds fixed, from 3.0 to 3.3 V. Row model_knee_table (at most
       5 %): the tabled cell B current at a 0.5 V drain against a DC sweep off the table's grid,
       0.49 to 0.62 % over the corners. Tests in tests/test_model.py: a hard knee at a known
       voltage against the hand-computed compression point, and the supply step against a hand
       calculation.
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
     - The compression bench prints its CPU time (``cpu_s``): 150 s at tt and 3.0 V on the
       schematic, whose power cells are now 48 separate devices, and 158 to 201 s a supply in
       the extracted run with every corner at once. Extracted runs take the merged netlists
       (see RV5). The run on 2 cores is not made.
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
     - Each drawn cell's [[cell]] entry in ``signoff/huerta_pa.toml`` names its merged
       extraction, so every whole-PA bench simulates cell A, cell B and the adaptive bias cell
       as drawn.
     - CI's run of ``signoff/huerta_pa.toml``, whose every row is judged on the extracted cells,
       and one whole-PA row in each drawn cell's own configuration (``signoff/pa_cell_b.toml``,
       ``signoff/pa_cell_a.toml``, ``signoff/pa_adaptive_bias.toml``).
   * - S1
     - At a packet start at 3.3 V, detector M1 saw 4.05 V between gate and drain because G2
       idled at VDD.
     - serious
     - G2 is pulled up to V2 instead of VDD.
     - Rows stress_vds and stress_vgd, packet start.
   * - RV1
     - Fast process, 85 C, 3.3 V, IP1dB + 3 dB: 3.77 V \|Vgd\| on cell B's input devices. No
       corner combined fast with hot.
     - serious
     - Corner ff_hot added to the locked limits. The circuit is mended as RV9 says.
     - Rows stress_vds and stress_vgd at ff_hot and 3.3 V: 3.44 V worst on the schematic, 3.42 V
       extracted.
   * - RV2
     - M3 never conducts inside SelA's 0.27 V span, and the decay (about 70 ns) misses 50 ns.
     - serious
     - M3 is a PMOS from SelA to VB0 with its gate on VSS, its well tied to its drain in
       metal, so its channel opens near the top of the span. The return is 1.2 kohm, M2
       1000 um, and the VB0 tap carries 0.1 mA so that it recovers quickly (design notes).
     - Project rows release_attack (at most 20 ns) and release_decay (at most 50 ns) at every
       corner, on the release bench, which prints M3's peak current. The run without M3
       (schematic, outside CI) lengthened the decay by 0.8 to 1.6 ns and missed 50 ns at
       ss_hot.
   * - RV3
     - Least differential K 1.009 at ff_cold, 100 MHz, SelA forced. Extraction can take it
       under 1.
     - serious
     - rppd across the drains in the feedback cell, now 1.6 kohm (doc/design_notes.rst,
       "Stability margin"). The sparam bench sweeps from 10 MHz and prints where the least K
       sits and how far down K stays above 1.
     - Rows stability_k and stability_delta at every corner on the extracted power cells. On
       the schematic (sparam bench at the five corners, outside CI) the least K is 1.064
       (ff_cold), and K stays above 1 down to 11 to 35 MHz.
   * - RV4
     - Flatness set by expansion, 1.30 dB at fast process, 85 C, 3.0 V.
     - moderate
     - VPOL current raised by about 10 %, which removes cell B's own class-AB expansion at
       ff_hot. The first VG2 attempts had taken it to 1.61 dB (design notes).
     - Row gain_flatness at ff_hot (locked): 1.10 dB on the schematic, 1.16 dB extracted.
   * - RV5
     - An extracted netlist with another device count moves the gain through the card's gate
       resistance, for reasons that are not the layout's.
     - serious for the layout
     - Magic extracts one device a finger (256 in cell B, 64 in cell A). ``make extracted``
       merges each copy's fingers back into one device, so the simulated netlists hold 32 and
       16 power devices, as the schematics do.
     - tests/test_fingers.py; the cells' configurations hold the merged netlists to the
       schematic (lvs, pex). Per-finger netlist: 12.53 dB at tt; merged: 11.37 dB; schematic:
       11.11 dB (function bench).
   * - RV6
     - The adaptive bias gains 0.13 PAE points at 6 dB back-off over cell A forced on, against
       the stretch row's 1.5.
     - moderate (stretch)
     - One attempt was run and not kept: cell A given 6 pairs a side and cell B cut to 6, so
       that more of the peak current comes from the class-C cell. The PAE gain at 6 dB
       back-off fell to -0.16 points (0.15 points before, tt, schematic), and the gain at
       ss_hot fell to 6.57 dB, under the 7 dB row (design notes).
     - Stretch row backoff_pae at tt.
   * - RV7
     - One mid node a side shared by m=8 (m=4) devices cannot match a layout of separate pairs,
       and the benches found devices by instance name.
     - serious
     - Cell B and cell A are drawn as 8 and 4 separate pairs a side, each with its own mid node.
       The benches find input devices and cascodes by their nets, in either diffusion order,
       and sum the current over every copy.
     - LVS of both cells; tests/test_benches.py (Magic-style names, copies, reversed fingers,
       a missing cascode); cell B's quiescent current equal to 0.01 % between schematic and
       extracted runs at tt.
   * - RV8
     - Straps sized for the 3.0 V case, and nothing in CI checks current density.
     - serious for lifetime
     - Each strap in layout/pa_cell_b.tcl and layout/pa_cell_a.tcl is sized for its current at
       3.3 V and IP1dB + 3 dB by the kit's DC limits at 105 C, which cover the junction.
       The kit gives no RMS limit, so peak currents are held to the DC figures.
     - Read from the layout scripts, where each strap states its current and width. Not run in
       CI.
   * - RV9
     - No cascode-gate fraction meets a 0.15 V margin at ff_hot; the stack's sum there was
       7.16 V.
     - serious
     - VG2 from a threshold-tracking tap of four weak-inversion diodes (doc/design_notes.rst,
       "Gate-drain stress"), with the VPOL change of RV4.
     - Rows stress_vds and stress_vgd (locked). The compression bench prints ``stack_sum_v``:
       6.58 V worst on the schematic and 6.49 V extracted.
   * - RV10
     - A model of DC cells has almost no AM-PM, so its EVM can pass where the transistors fail.
     - serious for the model
     - Cell input admittance against gate amplitude and SelA, placed on the model's gate node,
       measured with the cells draining into the PA's own network.
     - The model bench prints the model's AM-PM against the phase of RFOUT at each of the 12 levels
       of its transistor staircase, and the largest difference up to 1 dB past the input 1 dB point
       (``ampm_error_deg``): 5.1 degrees (ff_cold) to 8.1 degrees (ss_hot) in the same run. At the
       OCP1dB point the model reads 0.9 to 10.5 degrees and the transistors 4.1 to 12.0 degrees,
       the model lower at every corner. It also prints the EVM with SelA held settled
       (``evm_static_sela_db``) beside the EVM with its lags (``evm_db``): -25.8 dB (ss_cold) to
       -26.7 dB (tt) with the lags, within 0.11 dB of the settled figure at every corner.
   * - X1
     - Crossings of passives against transistors, run outside CI. At fast devices with
       worst-case passives, -40 C and 3.3 V, with cell A on, K was 0.939 at 6.68 GHz.
     - serious
     - Drain resistor of 1.6 kohm (doc/design_notes.rst, "Stability at fast devices with
       worst-case passives").
     - Rows ``stability_k_crossing`` and ``stability_delta_crossing`` of
       ``signoff/huerta_pa_crossing.toml``. Function, compression and sparam there, at fast
       devices with worst-case passives at 85 C and at slow devices with best-case passives at
       -40 C (extracted cells, outside CI): every row met, least K 1.065, flatness 1.39 dB.
   * - RV11
     - V2 falls from 0.870 V to 0.741 V under drive (tt, 3.0 V), because the adaptive path draws
       more than the V2 tap's own bias current, and SelA rises through 48 % of its rest span.
       ``adaptive_range`` read 0.83 because it divided by the sagging V2.
     - serious
     - V2 from a source follower with a replica and a 16:1 mirror sink, VB0 fed 0.8 mA into
       4000 um, a 3.6 kohm SelA return and a 2 um discharge device (doc/design_notes.rst, "Bias
       taps that sagged under drive"). ``adaptive_range`` takes SelA's share against the rest
       values of V2 and VB0.
     - Row ``tap_droop`` (at most 3 %, both supplies, every corner): 2.50 % worst (ff_hot, 3.3 V). Row
       ``adaptive_range`` against rest values: 0.877 worst (tt). In CI's run of d827ad3.
   * - RV12
     - The back-off bench's forced state tied SelA to V2 through 1 milliohm and dragged V2 to
       0.79 V, so it compared against a weaker state than it names.
     - serious for the stretch row
     - The forced state ties M2's gate G2 to VSS, the held-off state ties G2 to V2, and the
       bench runs three staircases.
     - The back-off bench prints each state's OCP1dB, ``pae_gain_pct``, ``ocp1db_gain_db``,
       ``idd_forced_extra_ma`` and ``sela_share_backoff``: OCP1dB 18.80 dBm adaptive, 17.39 dBm forced, 18.42 dBm held off, 1.97 points, 0.37 dB, 4.96 mA and a share of -0.009 at tt in CI's run of d827ad3.
   * - RV13
     - The power cells' straps were sized for currents 1.7 times lower than measured at 3.3 V,
       and drain stripes and cell A's mid-node necks were left out.
     - serious for lifetime
     - Both cells redrawn with straps, via rows and stripes sized for the measured currents,
       which each script states (cell B 147 mA peak, 35.5 mA average, 56.6 mA RMS a side and
       16 mA RMS into the cascode-gate capacitors of a side; cell A measured again with V2 on
       its follower tap, 27.3 mA peak, 10.7 mA average, 14.1 mA RMS a side).
     - Read from the layout scripts against the currents of sense-source runs at tt, 3.3 V and
       IP1dB + 3 dB, outside CI. Not checked in CI.
   * - RV14
     - OUTP carried 4.0 % more extracted capacitance than OUTN in cell B, INP against INN
       -2.5 %, cell A's GP against GN -4.1 %.
     - moderate
     - P and N tracks at equal heights and lengths, crossing at the axis.
     - Extracted capacitance, read from the merged netlists: cell B OUTP/OUTN +0.20 %, INP/INN +0.12 %, G2P/G2N -0.88 %; cell A OUTP/OUTN -0.45 %, INP/INN 0.00 %, GP/GN +0.18 %, G2P/G2N +0.38 %.
       Not checked in CI.
   * - RV15
     - Cell B's gates were contacted at one end while the kit's card fixes ngcon at 2.
     - moderate
     - Every power-device gate is contacted at both ends.
     - Read from the layout scripts; LVS of both cells.
   * - RV16
     - The detector row of the adaptive bias cell had no dummies.
     - minor
     - Row D A B B A D.
     - LVS of the adaptive bias cell; turn-on sigma 0.090 dB at ss_cold in CI's run of d827ad3.
   * - RV18
     - Staircase levels held 30 to 36 cycles left SelA moving by up to 58 mV with a stiff V2, so
       the flatness row could pass a design that fails it.
     - serious
     - Each level is held until SelA's drift over its window is under 2 mV, or the bench fails.
       A short scout staircase sets each level's dwell, and levels that still drift are run again
       four times longer.
     - The compression and back-off benches print ``sela_drift_mv`` and ``settle_runs``: at most
       1.73 mV (back-off) and 1.63 mV (compression) in CI's run of d827ad3. tests/test_benches.py covers the dwell planning and the reruns.
   * - S2
     - The redraw for RV13 and RV14 laid drain metal over the mid-node stripes, and CI's run gave
       differential K of 0.13 at ss_cold, with the minimum at 6 to 7.5 GHz.
     - serious
     - Drain straps kept off the mid-node stripes (doc/design_notes.rst, "Stability lost in the
       redraw").
     - Row ``stability_k``: 1.063 (ff_cold) to 1.105 (ss_hot) in CI's run of d827ad3.
   * - S3
     - ``release_attack`` was described as a burst at the input 1 dB point, but its bench drives the gates harder, so SelA rises faster than in the PA.
     - minor
     - The row states the bench's drive.
     - Row ``release_attack``.
   * - M1
     - Feeding V2 and VB0 five times their load would take the quiescent power at 3.3 V to about
       61 mW.
     - serious
     - The V2 tap is buffered by a follower (about 0.85 mA) and the VB0 tap's load lightened by
       the longer return and the narrower discharge device (VB0 at 0.8 mA).
     - Row ``quiescent`` in the adaptive mode: 55.2 mW at tt, 3.3 V, in CI's run of d827ad3. The HG idle power belongs to the
       modes bench, which is not built yet.
   * - M3
     - The payoff bound of PAE times forced cell A's share of the supply current overstated the
       saving about eightfold.
     - moderate, stretch row
     - Attempts sized from the supply-current difference at equal output in short staircases,
       with a stiff and higher V2 and a later turn-on; three attempts and a load-line attempt are
       recorded in doc/design_notes.rst ("Back-off payoff").
     - The back-off bench at tt: 1.97 points over cell A forced on, 0.37 dB of OCP1dB over cell A held off in CI's run of d827ad3.
   * - M4
     - A modes bench under drive at every corner would have put CI past 25 minutes.
     - moderate
     - Configurations run side by side, the compression staircase planned from a scout run,
       shorter dwells where SelA does not move, and a cheaper model bench.
     - CI's wall time, printed by .ci/run for each configuration: 21.8 minutes and 124.6 CPU-minutes of sign-off on 8 cores in CI's run of d827ad3, without the modes bench, which is not built yet.

Stability with SelA at V2 and in common mode is run by the sparam bench in both SelA states.
Common-mode K is printed (``k_cm_min``) and not judged.
