* huerta-pa model: small-signal drain admittance and gate-to-drain transfer of the power cells
* Each cell sits at its bias with the drains on fixed supplies. AC runs drive the P drain and then
* the gate pair.
vdd vdd 0 {vdd}
vcascode cascode 0 dc {vg2_v}
vsela sela 0 dc {sela_v}

* CELL B
vgate_bp gate_bp 0 dc {vpol_v} ac 0
vgate_bn gate_bn 0 dc {vpol_v} ac 0
vdrain_b drain_b 0 dc {vdd} ac 0
xb gate_bp gate_bn drain_b vdd cascode 0 pa_cell_b

* CELL A
vgate_ap gate_ap 0 dc {vpol_v} ac 0
vgate_an gate_an 0 dc {vpol_v} ac 0
vdrain_a drain_a 0 dc {vdd} ac 0
xa gate_ap gate_an drain_a vdd sela cascode 0 pa_cell_a

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
alter @vdrain_b[acmag]=1
alter @vdrain_a[acmag]=1
ac lin $harmonics 2.45e9 $top_frequency
wrdata model_drain_ac.txt i(vdrain_b) i(vdrain_a) $cascode_nodes
ac lin 1 1e3 1e3
wrdata model_drain_ac.txt i(vdrain_b) i(vdrain_a) $cascode_nodes
alter @vdrain_b[acmag]=0
alter @vdrain_a[acmag]=0
alter @vgate_bp[acmag]=1
alter @vgate_bn[acmag]=1
alter @vgate_bn[acphase]=180
alter @vgate_ap[acmag]=1
alter @vgate_an[acmag]=1
alter @vgate_an[acphase]=180
ac lin $harmonics 2.45e9 $top_frequency
wrdata model_gate_ac.txt i(vdrain_b) i(vdrain_a) $cascode_nodes $gate_nodes
.endc
.end
