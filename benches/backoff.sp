* huerta-pa back-off efficiency bench
* The run's own include sets venvelope (the staircase EMF), tstop and the saved nodes. The same
* staircase runs twice: with the adaptive bias, then with SelA tied to V2 (cell A forced on).
vdd vdd 0 {vdd}
xpa rfin rfout vdd 0 huerta_pa
bsource source 0 v=v(envelope)*sin(2*3.14159265358979*2.45e9*time)
rsource source rfin 50
xload rfout ant 0 antenna_switch
rforce xpa.sela xpa.v2 1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 8p $tstop 0 4p
linearize
wrdata backoff_adaptive.txt v(ant) i(vdd)
reset
alter rforce = 1m
tran 8p $tstop 0 4p
linearize
wrdata backoff_forced.txt v(ant) i(vdd)
.endc
.end
