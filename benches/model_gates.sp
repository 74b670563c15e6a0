* huerta-pa model: power-cell gates and small-signal drain admittance
* Each cell sits at its bias with the drains on fixed supplies. AC runs drive the P drain and then
* the gate pair; a transient staircase of gate amplitude then gives the large-signal input
* admittance, once for each SelA level that the run's own include sets with venvelope.
vdd vdd 0 {vdd}
vcascode cascode 0 dc {vg2_v}
vsela sela 0 dc {sela_v}
voff off 0 0

* CELL B
bdrive_bp drive_bp 0 v={vpol_v}+v(envelope)*sin(2*3.14159265358979*2.45e9*time)
bdrive_bn drive_bn 0 v={vpol_v}-v(envelope)*sin(2*3.14159265358979*2.45e9*time)
vgate_bp gate_bp drive_bp dc 0 ac 0
vgate_bn gate_bn drive_bn dc 0 ac 0
vdrain_b drain_b 0 dc {vdd} ac 0
xb gate_bp gate_bn drain_b vdd cascode 0 pa_cell_b

* CELL A
bdrive_ap drive_ap 0 v=v(envelope)*sin(2*3.14159265358979*2.45e9*time)
bdrive_an drive_an 0 v=-v(envelope)*sin(2*3.14159265358979*2.45e9*time)
vgate_ap gate_ap drive_ap dc 0 ac 0
vgate_an gate_an drive_an dc 0 ac 0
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
foreach level $sela_levels
  alter vsela dc=$level
  tran 8p $tstop 0 4p
  linearize
  wrdata model_gates.txt v(envelope) v(gate_bp) v(gate_ap) i(vgate_bp) i(vgate_ap) $gate_nodes
end
.endc
.end
