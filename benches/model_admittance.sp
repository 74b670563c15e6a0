* huerta-pa model: large-signal gate admittance of the power cells on their own load
* Both cells drain into the top level's network (huerta_pa_network, the top without its power
* cells, written into the run's own include) with the source at zero EMF, so the drains swing
* into the knee as they do in the PA. Their gates are forced by ideal sources through a staircase
* of amplitudes (venvelope), once for each SelA level; the currents into the gate ports give
* the admittance, the device-gate nodes the transfer through cell A's coupling capacitors.
vdd vdd 0 {vdd}
vcascode cascode 0 dc {vg2_v}
vsela sela 0 dc {sela_v}
xnetwork rfin rfout vdd 0 drive_p drive_n drain_p drain_n huerta_pa_network
rsource rfin 0 50
xload rfout ant 0 antenna_switch
bdrive_p drive_p 0 v={vpol_v}+v(envelope)*sin(2*3.14159265358979*2.45e9*time)
bdrive_n drive_n 0 v={vpol_v}-v(envelope)*sin(2*3.14159265358979*2.45e9*time)
vgate_bp gate_bp drive_p 0
vgate_bn gate_bn drive_n 0
vgate_ap gate_ap drive_p 0
vgate_an gate_an drive_n 0
xb gate_bp gate_bn drain_p drain_n cascode 0 pa_cell_b
xa gate_ap gate_an drain_p drain_n sela cascode 0 pa_cell_a
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level $sela_levels
  alter vsela dc=$level
  tran 8p $tstop 0 4p
  linearize
  wrdata model_admittance.txt v(envelope) v(gate_bp) v(gate_ap) i(vgate_bp) i(vgate_ap) $gate_nodes
end
.endc
.end
