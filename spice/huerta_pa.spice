* huerta-pa top level

.subckt huerta_pa RFIN RFOUT VDD VSS

* BIAS
xdivider VDD VSS vpol v1 v2 vb0 vg2 pa_bias_divider
xadaptive inp inn v1 v2 vb0 sela VSS pa_adaptive_bias

* POWER CELLS
xb inp inn outp outn vg2 VSS pa_cell_b
xa inp inn outp outn sela vg2 VSS pa_cell_a
xfeedback inp inn outp outn VSS pa_feedback

* INPUT MATCH
* 50 ohm to the gates' 500 ohm differential, with their capacitance resonated. The centre
* tap feeds VPOL to cell B's gates.
xcin RFIN bin cap_cmim w=35.68u l=35.68u
xbalun_in bin VSS inp inn vpol balun_lumped l_diff=2.979n l_se=1.125n k=0.8

* DRAIN TANK
* 1.8 pF a side shorts the common-mode second harmonic, which otherwise lifts the drain peak
* past what the stack can hold 3 dB beyond compression. The coil then acts mostly as the feed.
xcdp outp VSS cap_cmim w=35u l=35u
xcdn outn VSS cap_cmim w=35u l=35u
xcoil outp outn VDD coil_ct l_half=6n k=0.6

* OUTPUT MATCH
* High-pass: series cap_cmim, then the balun's differential winding as the shunt inductor.
* Sized for a 115 ohm differential load line at the drains.
xcsp outp mp cap_cmim w=39.37u l=39.37u
xcsn outn mn cap_cmim w=39.37u l=39.37u
xbalun_out RFOUT VSS mp mn VSS balun_lumped l_diff=3.637n l_se=1.0n k=0.8
xcout RFOUT VSS cap_cmim w=23.91u l=23.91u

.ends huerta_pa
