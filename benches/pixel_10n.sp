pixel reset dead time at 10 nA

.option gmin=1e-15 rshunt=1e14

* Both pixels idle and the reference in its working state: with the drawn pixel at fast, 0 C and
* VSTI 1.8 V the operating point otherwise found neither and fell back to a transient.
.nodeset v(xbias.pa)={vdd-0.746} v(vbp)={vdd-0.746} v(vrp)={vdd-0.877} v(vlim)={vsti-0.723}
+ v(vbn)=0.785 v(xbias.ng)=0.545
.nodeset v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd} v(xref.a)=0 v(xref.b)={vsti} v(xref.rst_n)={vdd}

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
iph pd 0 dc 0

* second pixel for the static lower threshold, its node forced from a source
xref vdd vsti vddd 0 refpd col rseln vlim vrp rst_ref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwref rst_ref 0 cparasitic c=50f
xcellref seen_ref rst_ref vddd 0 sg13g2_inv_1
xdref refpd 0 ddnwpsub l=8u w=8u
vref refpd 0 dc {vsti}

* copy of the pixel's limiter MLIM (2.2/5 um) held in saturation on the same VLIM, which gives
* the limiter's plateau current at this condition
vplateau plateau 0 dc {vsti-0.6}
xplateau plateau vlim vsti vsti sg13_hv_pmos w=2.2u l=5u

.ic v(pd)=0.75 v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

.control
* a failed operating point stops the run instead of falling back to a transient
optran 1 1 1 0 1u 0
* static threshold: sweep down from VSTI so the trigger starts idle
dc vref 1.2 0.3 -0.5m
meas dc vth find v(refpd) when v(xref.a)=0.6 rise=1
set vtrip = "$&vth"
let trip_mv = vth * 1e3
echo "trip_mv = $&trip_mv"
meas dc plateau find i(vplateau) at=1.2
let plateau_na = abs(plateau) * 1e9
echo "plateau_na = $&plateau_na"
alter iph dc = 10n

save v(pd) v(xdut.a) v(rst_dut) v(vddd)
tran 1n 26u
* waveforms for doc/plots.py
wrdata pixel_10n_train.txt v(pd) v(rst_dut)
* take the crossing after the first full reset
meas tran tfirst when v(pd)=1.2 rise=1
set tfirstv = "$&tfirst"
meas tran tcross when v(pd)=$vtrip fall=1 td=$tfirstv
let tend = tcross + 2u
meas tran tpeak max_at v(pd) from=tcross to=tend
let dead_time_ns = (tpeak - tcross) * 1e9
echo "dead_time_ns = $&dead_time_ns"

* reset output pulse width at half the logic rail
let halfvddd = 0.5 * v(vddd)
meas tran rise2 when v(rst_dut)=halfvddd rise=2
meas tran fall2 when v(rst_dut)=halfvddd fall=2
let rst_pulse_ns = (fall2 - rise2) * 1e9
echo "rst_pulse_ns = $&rst_pulse_ns"
.endc

.end
