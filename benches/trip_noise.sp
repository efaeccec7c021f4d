trip point noise of the pixel trigger

* Noise figures are an estimate from .noise at a static bias on the trigger's lower
* threshold, since devices are silent in transient. Keep the default sparse solver.

.option gmin=1e-15

* supplies
vdd vdd 0 {vdd}
vsti vsti 0 {vsti}
vddd vddd 0 {vddd}

* bias reference and column load, as in the column
xbias vdd vsti 0 vbp vbn vlim vrp bias_core
xload vdd vbp col mirror_bank
xwcol col 0 cparasitic c=100f
xwvlim vlim 0 cparasitic c=50f
xwvrp vrp 0 cparasitic c=50f
* gates of the other fifteen pixels, as bias.sp loads sixteen
cvlim vlim vsti 940f
cvrp vrp vdd 940f
rsel rseln vdd 10k

* pixel with PD forced, the source is also the noise input
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst_dut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwdut rst_dut 0 cparasitic c=50f
xcelldut seen_dut rst_dut vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
vin pd 0 dc 1.2 ac 1

* start every operating point on the idle branch of the trigger
.nodeset v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

.control
* static lower threshold
dc vin 1.2 0.3 -0.5m
meas dc vth find v(pd) when v(xdut.a)=0.6 rise=1
let trip_mv = vth * 1e3
echo "trip_mv = $&trip_mv"

* bias just above the jump, with the trigger output at 0.3 V
* The fine sweep starts from 1.2 V again because an operating point inside the hysteresis can land
* on the switched branch, whatever the nodeset says.
let vlow = vth - 1m
set vlowv = "$&vlow"
dc vin 1.2 $vlowv -20u
meas dc vbias find v(pd) when v(xdut.a)=0.3 rise=1
set vbiasv = "$&vbias"
alter vin dc = $vbiasv

* above the frame rate: output noise over the trigger's own bandwidth, referred by the low-frequency gain
noise v(xdut.a) vin dec 10 350 10g
set outv = "$&onoise_total"
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let trip_white_mv = $outv / gain * 1e3
echo "trip_white_mv = $&trip_white_mv"

* below the frame rate: 1 Hz to 350 Hz, input referred
noise v(xdut.a) vin dec 10 1 350
let trip_flicker_mv = inoise_total * 1e3
echo "trip_flicker_mv = $&trip_flicker_mv"
.endc

.end
