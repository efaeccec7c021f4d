idle pixel leakage into PD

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

* no photocurrent, PD forced, reset gate left to idle at VDD
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst_dut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwdut rst_dut 0 cparasitic c=50f
xcelldut seen_dut rst_dut vddd 0 sg13g2_inv_1
* the bench photodiode's dark current flows with the light, so it is metered apart
vdark pd pdd dc 0
xdpd pdd 0 ddnwpsub l=8u w=8u
* PD runs from VSTI (sweep 1) down to 0.72 V (sweep 0)
vsweep sweep 0 dc 1
bpd pd 0 v = 0.72 + v(sweep) * (v(vsti) - 0.72)

.control
save v(pd) v(xdut.rst_n) i(bpd) i(vdark)
* 0.72 V stays above the highest trip point seen at any corner (0.67 V)
dc vsweep 1 0 -0.01
let ileak = abs(i(bpd) + i(vdark))
let idark = abs(i(vdark))
meas dc leakmax max ileak
meas dc rstmin min v(xdut.rst_n)
meas dc darkmax max idark
let leak_pa = leakmax * 1e12
echo "leak_pa = $&leak_pa"
let dark_pa = darkmax * 1e12
echo "dark_pa = $&dark_pa"
let rst_idle_v = rstmin
echo "rst_idle_v = $&rst_idle_v"
.endc

.end
