pixel model check: self-reset train of one unread pixel

.option gmin=1e-15 rshunt=1e14 chgtol=1e-16

.nodeset v(xbias.pa)={vdd-0.746} v(vbp)={vdd-0.746} v(vrp)={vdd-0.877} v(vlim)={vsti-0.723}
+ v(vbn)=0.785 v(xbias.ng)=0.545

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
.param light=1n
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst_dut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
xwdut rst_dut 0 cparasitic c=50f
xcelldut seen_dut rst_dut vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
iph pd 0 {light}

* start just above the trip point so the first reset comes early
.ic v(pd)=0.75 v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

.control
optran 1 1 1 0 1u 0
save v(pd) v(xdut.rst_n) v(vdd)
tran 20n 330u
write model_period.raw v(pd) v(xdut.rst_n) v(vdd)
rusage everything
.endc

.end
