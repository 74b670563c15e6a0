* huerta-pa model: power-cell drain currents
* The P half of each cell is swept at DC against gate, drain and cascode-gate voltage with its N
* half held off. Cell A's gate is reached through SELA, because its gates are biased from there
* through rppd and take no DC current. The run's own include sets the cascode-gate levels and the
* sources bgate and bdrain, which map the swept indices onto grids whose steps may change.
vdd vdd 0 {vdd}
vcascode cascode 0 dc {vdd}
vgate_index gate_index 0 dc 0
vdrain_index drain_index 0 dc 0
voff off 0 0
vsense_b drain sense_b 0
vsense_a drain sense_a 0
xb gate off sense_b vdd cascode 0 pa_cell_b
xa off off sense_a vdd gate cascode 0 pa_cell_a
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level $cascode_levels
  alter vcascode dc=$level
  dc vdrain_index 0 $drain_last 1 vgate_index 0 $gate_last 1
  wrdata model_cells.txt i(vsense_b) i(vsense_a) v(drain) v(gate)
end
.endc
.end
