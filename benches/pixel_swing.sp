pixel self-reset swing and trip point, for mismatch

* The default chgtol of 1e-14 C is more than the trigger's nodes carry, so the steps stayed at
* 20 ns across a trip and one mismatch sample stopped there with "timestep too small".
.option gmin=1e-15 chgtol=1e-15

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

* pixel under test
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst_dut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwdut rst_dut 0 cparasitic c=50f
xcelldut seen_dut rst_dut vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
iph pd 0 1n

* PD is forced through rforce for the static sweep, then let go for the self-reset train
vforce force 0 dc {vsti}
rforce force pd 1

.ic v(pd)=0.75 v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}
.nodeset v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

.control
* static lower threshold of this very pixel: sweep down from VSTI so the trigger starts idle
dc vforce 1.2 0.3 -0.5m
meas dc vth find v(pd) when v(xdut.a)=0.6 rise=1
let trip_mv = vth * 1e3
echo "trip_mv = $&trip_mv"

* self-reset train at 1 nA: the swing is the second reset's top less the level it fired from
alter rforce = 1e15
save v(pd) v(rst_dut) v(vddd)
tran 20n 260u
let halfvddd = 0.5 * v(vddd)
meas tran fire2 when v(rst_dut)=halfvddd rise=2
meas tran fire3 when v(rst_dut)=halfvddd rise=3
let before = fire2 - 10u
let after = fire3 - 10u
meas tran bottom min v(pd) from=before to=after
meas tran top max v(pd) from=fire2 to=after
let swing_mv = (top - bottom) * 1e3
let reset_mv = top * 1e3
let fired_mv = bottom * 1e3
echo "reset_mv = $&reset_mv"
echo "fired_mv = $&fired_mv"
echo "swing_mv = $&swing_mv"
.endc

.end
