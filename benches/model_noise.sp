* huerta-pa model: output noise at the quiescent point
* Small-signal noise from .noise at 2.45 GHz, referred to the antenna. ngspice's devices make no
* noise in a transient, so this is the model's only noise figure. KLU breaks .noise, so the
* sparse solver is chosen.
.options sparse
vdd vdd 0 {vdd}
xpa rfin rfout vdd 0 huerta_pa
vsource source 0 dc 0 ac 1
rsource source rfin 50
xload rfout ant 0 antenna_switch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(ant) vsource lin 1 2.45e9 2.45e9
setplot noise1
wrdata model_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
