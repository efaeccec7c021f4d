pixel self-reset train at 1 nA

.option gmin=1e-15

* supplies, the pixel on its own sources
vdd vdd 0 {vdd}
vsti vsti 0 {vsti}
vddd vddd 0 {vddd}
vddpix vddp 0 {vdd}
vstipix vstip 0 {vsti}
vdddpix vdddp 0 {vddd}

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

* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vddp vstip vdddp 0 pd col rseln vlim vrp rst_dut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwdut rst_dut 0 cparasitic c=50f
xcelldut seen_dut rst_dut vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
iph pd 0 1n

* start just above the trip point so the first reset comes early
.ic v(pd)=0.75 v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

.control
save v(pd) v(vddp) v(vstip) v(vdddp) v(xdut.rst_n) v(rst_dut) i(vddpix) i(vstipix) i(vdddpix)
tran 20n 420u
let halfvdd = 0.5 * v(vddp)
meas tran t2 when v(xdut.rst_n)=halfvdd fall=2
meas tran t3 when v(xdut.rst_n)=halfvdd fall=3
let pixpower = -(v(vddp) * i(vddpix) + v(vstip) * i(vstipix) + v(vdddp) * i(vdddpix))
let ivsti = -i(vstipix)
meas tran pavg avg pixpower from=t2 to=t3
meas tran iavg avg ivsti from=t2 to=t3
let charge_e = 1e-9 * (t3 - t2) / 1.602177e-19
let power_nw = pavg * 1e9
let crowbar_na = (iavg - 1e-9) * 1e9
echo "charge_e = $&charge_e"
echo "power_nw = $&power_nw"
echo "crowbar_na = $&crowbar_na"

* reset output pulse width at half the logic rail
let halfvddd = 0.5 * v(vdddp)
meas tran rise2 when v(rst_dut)=halfvddd rise=2
meas tran fall2 when v(rst_dut)=halfvddd fall=2
let rst_pulse_ns = (fall2 - rise2) * 1e9
echo "rst_pulse_ns = $&rst_pulse_ns"
let lowvddd = 0.1 * v(vdddp)[0]
let highvddd = 0.9 * v(vdddp)[0]
set lowv = "$&lowvddd"
set highv = "$&highvddd"
meas tran rstfall trig v(rst_dut) val=$highv fall=2 targ v(rst_dut) val=$lowv fall=2
let rst_fall_ns = rstfall * 1e9
echo "rst_fall_ns = $&rst_fall_ns"
.endc

.end
