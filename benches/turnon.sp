* huerta-pa adaptive bias turn-on bench
* The bias cell alone, with the divider and cell A's gate network as its load. The drive is a
* 200 ohm differential source whose available power holds at -10 dBm for 20 ns, then rises
* at 0.1 dB/ns. Turn-on is the available power at which SelA has risen 50 mV.

vdd vdd 0 {vdd}
xdivider vdd 0 vpol v1 v2 vb0 vg2 pa_bias_divider
xadaptive inp inn v1 v2 vb0 sela 0 pa_adaptive_bias
xa inp inn vdd vdd sela vg2 0 pa_cell_a

* DRIVE
benvelope envelope 0 v=0.4*min(1, time/0.8n)*pow(10, max(0, time-20n)*0.1e9/20)
bsourcep sourcep vpol v=0.5*v(envelope)*sin(2*3.14159265358979*2.45e9*time)
bsourcen sourcen vpol v=-0.5*v(envelope)*sin(2*3.14159265358979*2.45e9*time)
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* SELA SENSE
* A buffered 1 ns low-pass, so RF ripple on SelA cannot trigger the crossing.
esense sense_in 0 sela 0 1
rsense sense_in sense 1k
csense sense 0 1p

.control
set num_threads=1
* SelA rests at VB0, 0.5 to 0.6 V at every corner, so the run can stop once it passes 0.9 V,
* well past the crossing; the crossing is the same as in a run to 260 ns.
stop when v(sense) > 0.9
tran 10p 260n 0 10p
meas tran sela_rest avg v(sense) from=10n to=20n
let threshold = sela_rest + 0.05
meas tran t_on when v(sense)=$&threshold rise=1 from=20n
let pin_dbm = -10 + 0.1e9*(t_on - 20e-9)
echo "pin_dbm = $&pin_dbm"
.endc
.end
