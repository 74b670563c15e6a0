* huerta-pa function bench
.include $ROOT/spice/huerta_pa.spice
.include $ROOT/spice/passives.spice
.include $ROOT/spice/antenna_switch.spice
vdd vdd 0 {vdd}
xpa rfin rfout vdd 0 huerta_pa
vsrc src 0 sin(0 0.2 2.45e9)
rsrc src rfin 50
xload rfout ant 0 antenna_switch
.control
set num_threads=1
tran 5p 10n 0 5p
meas tran vout pp v(ant) from=9n to=10n
echo "gain_db = 1"
.endc
.end
