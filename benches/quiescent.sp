* huerta-pa quiescent bench
.include $ROOT/spice/huerta_pa.spice
.include $ROOT/spice/passives.spice
.include $ROOT/spice/antenna_switch.spice

* POWER-UP
* The supply ramps in 20 ns and the bias network settles with no drive.
vdd vdd 0 pwl(0 0 20n {vdd})
xpa rfin rfout vdd 0 huerta_pa
rsource rfin 0 50
xload rfout ant 0 antenna_switch

.save all @n.xpa.xb.xmi1.nsg13_hv_nmos[ids] @n.xpa.xa.xmi1.nsg13_hv_nmos[ids]
.save @n.xpa.xdivider.xmp.nsg13_hv_nmos[ids] @n.xpa.xdivider.xm2.nsg13_hv_nmos[ids]
.save @n.xpa.xdivider.xm1.nsg13_hv_nmos[ids] @n.xpa.xdivider.xmb.nsg13_hv_nmos[ids]
.save @n.xpa.xadaptive.xm1a.nsg13_hv_nmos[ids] @n.xpa.xadaptive.xm1b.nsg13_hv_nmos[ids]
.control
set num_threads=1
tran 50p 200n 0 50p
meas tran idd avg i(vdd) from=150n to=200n
meas tran idd_early avg i(vdd) from=100n to=150n
meas tran vpol avg v(xpa.vpol) from=150n to=200n
meas tran sela avg v(xpa.sela) from=150n to=200n
meas tran vb0 avg v(xpa.vb0) from=150n to=200n
meas tran ib avg @n.xpa.xb.xmi1.nsg13_hv_nmos[ids] from=150n to=200n
meas tran ia avg @n.xpa.xa.xmi1.nsg13_hv_nmos[ids] from=150n to=200n
meas tran idiv1 avg @n.xpa.xdivider.xmp.nsg13_hv_nmos[ids] from=150n to=200n
meas tran idiv2 avg @n.xpa.xdivider.xm2.nsg13_hv_nmos[ids] from=150n to=200n
meas tran idiv3 avg @n.xpa.xdivider.xm1.nsg13_hv_nmos[ids] from=150n to=200n
meas tran idiv4 avg @n.xpa.xdivider.xmb.nsg13_hv_nmos[ids] from=150n to=200n
meas tran idet1 avg @n.xpa.xadaptive.xm1a.nsg13_hv_nmos[ids] from=150n to=200n
meas tran idet2 avg @n.xpa.xadaptive.xm1b.nsg13_hv_nmos[ids] from=150n to=200n
let vdd_final = v(vdd)[length(v(vdd))-1]
let pdc_mw = -1e3*idd*vdd_final
let settle_pct = 100*abs(idd-idd_early)/abs(idd)
let cell_b_ma = 2e3*ib
let cell_a_ma = 2e3*ia
let divider_ma = 1e3*(idiv1+idiv2+idiv3+idiv4)
let adaptive_ma = 1e3*(idet1+idet2)
echo "pdc_mw = $&pdc_mw"
echo "settle_pct = $&settle_pct"
echo "cell_b_ma = $&cell_b_ma"
echo "cell_a_ma = $&cell_a_ma"
echo "divider_ma = $&divider_ma"
echo "adaptive_ma = $&adaptive_ma"
echo "vpol_v = $&vpol"
echo "sela_rest_v = $&sela"
echo "vb0_v = $&vb0"
.endc
.end
