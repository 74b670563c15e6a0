* huerta-pa adaptive bias release bench
* The bias cell with the divider and cell A's gate network as its load, driven from a 200 ohm
* differential source. The run's own include sets venvelope (the burst EMF), tstop and the saved vectors.
vdd vdd 0 {vdd}
xdivider vdd 0 vpol v1 v2 vb0 vg2 pa_bias_divider
xadaptive inp inn v1 v2 vb0 sela 0 pa_adaptive_bias
xa inp inn vdd vdd sela vg2 0 pa_cell_a
bsourcep sourcep vpol v=0.5*v(envelope)*sin(2*3.14159265358979*2.45e9*time)
bsourcen sourcen vpol v=-0.5*v(envelope)*sin(2*3.14159265358979*2.45e9*time)
rsourcep sourcep inp 100
rsourcen sourcen inn 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $tstop 0 10p
linearize
wrdata release.txt $saved
.endc
.end
