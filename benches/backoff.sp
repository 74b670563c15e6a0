* huerta-pa back-off efficiency bench
* One staircase in one state of cell A. The run's own include sets venvelope (the staircase EMF),
* the tie on M2's gate that sets the state, tstop, the output file and the saved vectors.
vdd vdd 0 {vdd}
xpa rfin rfout vdd 0 huerta_pa
bsource source 0 v=v(envelope)*sin(2*3.14159265358979*2.45e9*time)
rsource source rfin 50
xload rfout ant 0 antenna_switch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 8p $tstop 0 4p
linearize
wrdata $output $saved
.endc
.end
