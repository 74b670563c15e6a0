* huerta-pa quiescent bench
* The run's own include saves each block's devices, found by their nets.

* POWER-UP
* The supply ramps in 20 ns and the bias network settles with no drive. VPOL and VG2 take
* several hundred ns, so the current is read from 1.3 us on.
vdd vdd 0 pwl(0 0 20n {vdd})
xpa rfin rfout vdd 0 huerta_pa
rsource rfin 0 50
xload rfout ant 0 antenna_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 1.501u 0 100p
linearize
wrdata quiescent.txt $saved
.endc
.end
