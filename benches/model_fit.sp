pixel model fit: static threshold, leakage, node capacitance and the 10 nA reset

* The default chgtol of 10 fC is more than the trigger's nodes ever hold, so it would never cut
* the step around a reset.
.option gmin=1e-15 rshunt=1e14 chgtol=1e-16

* Both trigger states and the reference in its working state, as in pixel_10n.sp
.nodeset v(xbias.pa)={vdd-0.746} v(vbp)={vdd-0.746} v(vrp)={vdd-0.877} v(vlim)={vsti-0.723}
+ v(vbn)=0.785 v(xbias.ng)=0.545
.nodeset v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd} v(xref.a)=0 v(xref.b)={vsti} v(xref.rst_n)={vdd}
+ v(xcap.a)=0 v(xcap.b)={vsti} v(xcap.rst_n)={vdd}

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

* pixel under test at 10 nA
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst_dut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
xwdut rst_dut 0 cparasitic c=50f
xcelldut seen_dut rst_dut vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
iph pd 0 dc 0
* A free node has no idle operating point that the solver finds reliably, so PD is held at VSTI
* through 1 kOhm for the sweeps and let go before the transients, which start it from .ic.
vpdhold pdhold 0 dc {vsti}
rpdhold pd pdhold 1k

* pixel with its node forced, for the static threshold
xref vdd vsti vddd 0 refpd col rseln vlim vrp rst_ref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
xwref rst_ref 0 cparasitic c=50f
xcellref seen_ref rst_ref vddd 0 sg13g2_inv_1
xdref refpd 0 ddnwpsub l=8u w=8u
vref refpd 0 dc {vsti}

* pixel with its node forced, for the leakage of node and photodiode (DC) and for C(V) from the
* current of a forced ramp (transient)
xcap vdd vsti vddd 0 cpd col rseln vlim vrp rst_cap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
xwcap rst_cap 0 cparasitic c=50f
xcellcap seen_cap rst_cap vddd 0 sg13g2_inv_1
xdcap cpd 0 ddnwpsub l=8u w=8u
vcap cpd 0 dc 1.2 pwl(0 {vsti-0.02} 1u {vsti-0.02} 35u 0.45)

.ic v(pd)=0.75 v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

.control
* a failed operating point stops the run instead of falling back to a transient
optran 1 1 1 0 1u 0

* static lower threshold, sweeping down from VSTI so the trigger starts idle
dc vref 1.2 0.3 -0.5m
meas dc vth find v(refpd) when v(xref.a)=0.6 rise=1
echo "fit_trip_static = $&vth"

* leakage across the swing, swept down so that the trigger stays idle
let vstinow = v(vsti)[0]
let highest = vstinow - 0.02
let lowest = vth + 0.01
set highestv = "$&highest"
set lowestv = "$&lowest"
dc vcap $highestv $lowestv -10m
let leak = -i(vcap)
write model_fit_leak.raw leak

* 10 nA over two periods after the first reset, and the forced ramp
alter rpdhold = 1e18
alter iph dc = 10n
save v(pd) v(xdut.src) v(xdut.rst_n) v(rst_dut) v(vddd) v(vdd) v(cpd) i(vcap)
tran 1n 36u
write model_fit_10n.raw v(pd) v(xdut.src) v(xdut.rst_n) v(rst_dut) v(vddd) v(vdd) v(cpd) i(vcap)
rusage everything
.endc

.end
