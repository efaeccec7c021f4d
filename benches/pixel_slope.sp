PD slope at 10 pA against I / C(V)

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

* pixel under test
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst_dut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwdut rst_dut 0 cparasitic c=50f
xcelldut seen_dut rst_dut vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
iph pd 0 10p

* second pixel, its node forced from a source, for C(V) and the photodiode's dark current
xcap vdd vsti vddd 0 cpd col rseln vlim vrp rst_cap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwcap rst_cap 0 cparasitic c=50f
xcellcap seen_cap rst_cap vddd 0 sg13g2_inv_1
vdark cpd cpdd dc 0
xdcap cpdd 0 ddnwpsub l=8u w=8u
vcap cpd 0 dc 1.2 ac 1

.ic v(pd)=1.2

.control
save v(pd) i(vdark) i(vcap)
tran 0.5u 120u
meas tran v1 find v(pd) at=20u
meas tran v2 find v(pd) at=120u
let slope = (v1 - v2) / 100u
let vmid = (v1 + v2) / 2
set vbias = "$&vmid"
set slopev = "$&slope"

* the photodiode's dark current at the same voltage joins the photocurrent
alter vcap dc = $vbias
op
let current = 10p + i(vdark)
let dark_pa = i(vdark) * 1e12
echo "dark_pa = $&dark_pa"
set currentv = "$&current"

ac lin 1 10k 10k
let cnode = imag(-i(vcap)) / (2 * pi * 10k)
let node_ff = cnode * 1e15
let slope_err_pct = 100 * ($slopev * cnode / $currentv - 1)
echo "node_ff = $&node_ff"
echo "slope_err_pct = $&slope_err_pct"
.endc

.end
