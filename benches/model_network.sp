* huerta-pa model: the network around the power cells
* The top level with both power cells taken out (huerta_pa_network, written into the run's own
* include) is driven at the cells' gate and drain ports, odd and even, and from the source.
vdd vdd 0 {vdd}
xnetwork rfin rfout vdd 0 gate_p gate_n drain_p drain_n huerta_pa_network
vsource source 0 dc 0 ac 0
rsource source rfin 50
xload rfout ant 0 antenna_switch
igate_p 0 gate_p dc 0 ac 0
igate_n 0 gate_n dc 0 ac 0
idrain_p 0 drain_p dc 0 ac 0
idrain_n 0 drain_n dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
wrdata model_bias.txt v(drain_p) v(gate_p) $bias_nodes i(vdd)
alter @vsource[acmag]=1
ac lin $harmonics 2.45e9 $top_frequency
wrdata model_network.txt v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(ant)
alter @vsource[acmag]=0
alter @igate_p[acmag]=1
alter @igate_n[acmag]=1
alter @igate_n[acphase]=180
ac lin $harmonics 2.45e9 $top_frequency
wrdata model_network.txt v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(ant)
alter @igate_n[acphase]=0
ac lin $harmonics 2.45e9 $top_frequency
wrdata model_network.txt v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(ant)
alter @igate_p[acmag]=0
alter @igate_n[acmag]=0
alter @idrain_p[acmag]=1
alter @idrain_n[acmag]=1
alter @idrain_n[acphase]=180
ac lin $harmonics 2.45e9 $top_frequency
wrdata model_network.txt v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(ant)
alter @idrain_n[acphase]=0
ac lin $harmonics 2.45e9 $top_frequency
wrdata model_network.txt v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(ant)
ac lin 1 1e3 1e3
wrdata model_network.txt v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(ant)
.endc
.end
