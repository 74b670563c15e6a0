* huerta-pa function bench
.include $ROOT/spice/huerta_pa.spice
.include $ROOT/spice/passives.spice
.include $ROOT/spice/antenna_switch.spice

vdd vdd 0 {vdd}
xpa rfin rfout vdd 0 huerta_pa

* DRIVE
* 50 ohm source, -10 dBm then +9 dBm available, 14 ns each with two-cycle ramps
venvelope envelope 0 pwl(0 0 0.8163n 0.2 14n 0.2 14.8163n 1.7825 28.2n 1.7825)
bsource source 0 v=v(envelope)*sin(2*3.14159265358979*2.45e9*time)
rsource source rfin 50
xload rfout ant 0 antenna_switch

.save v(ant) i(vdd) v(envelope) v(xpa.sela) v(xpa.vb0) v(xpa.v2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 8p 28.2n 0 4p
linearize
wrdata function.txt v(ant) i(vdd) v(envelope) v(xpa.sela) v(xpa.vb0) v(xpa.v2)
.endc
.end
