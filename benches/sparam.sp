* huerta-pa differential stability bench
* The four ports sit at the core's planes and are its only terminations: no source, balun,
* match or antenna load. Gate and drain DC come through bench chokes, and each port is behind
* a DC block so that it does not move the bias. The drain chokes carry the core's current, cell
* B's and the idle cell A's, which is compared with a portless copy.

vdd vdd 0 {vdd}

* CORE UNDER TEST
xdivider vdd 0 vpol v1 v2 vb0 vg2 pa_bias_divider
xadaptive inp inn v1 v2 vb0 sela_bias 0 pa_adaptive_bias
xb inp inn outp outn vg2 0 pa_cell_b
xa inp inn outp outn sela vg2 0 pa_cell_a
xfeedback inp inn outp outn 0 pa_feedback
rsela_rest sela_bias sela 1m
rsela_forced v2 sela 1e12
lgp vpol inp 1u
lgn vpol inn 1u
ldp vdd outp 1u
ldn vdd outn 1u

* PORTS
cb1 inp p1 100p
cb2 inn p2 100p
cb3 outp p3 100p
cb4 outn p4 100p
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50

* PORTLESS COPY
* The same core with no ports, for the bias check.
xdivider_ref vdd 0 vpol_ref v1_ref v2_ref vb0_ref vg2_ref pa_bias_divider
xadaptive_ref inp_ref inn_ref v1_ref v2_ref vb0_ref sela_ref 0 pa_adaptive_bias
xb_ref inp_ref inn_ref outp_ref outn_ref vg2_ref 0 pa_cell_b
xa_ref inp_ref inn_ref outp_ref outn_ref sela_ref vg2_ref 0 pa_cell_a
xfeedback_ref inp_ref inn_ref outp_ref outn_ref 0 pa_feedback
lgp_ref vpol_ref inp_ref 1u
lgn_ref vpol_ref inn_ref 1u
ldp_ref vdd outp_ref 1u
ldn_ref vdd outn_ref 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idrain = i(ldp) + i(ldn)
let idrain_ref = i(ldp_ref) + i(ldn_ref)
let bias_shift_pct = 100*abs(idrain-idrain_ref)/abs(idrain_ref)
let core_ma = 1e3*abs(idrain)
let sela_v = v(sela)
echo "bias_shift_pct = $&bias_shift_pct"
echo "core_ma = $&core_ma"
echo "sela_rest_v = $&sela_v"
sp dec 40 0.01e9 10e9
wrdata sparam_rest.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* SelA forced to V2
alter rsela_rest = 1e12
alter rsela_forced = 1m
op
let sela_v = v(sela)
let v2_v = v(v2)
echo "sela_forced_v = $&sela_v"
echo "v2_v = $&v2_v"
sp dec 40 0.01e9 10e9
wrdata sparam_forced.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
