pixel reset dead time at 10 nA

* The default chgtol of 10 fC is more than the trigger's nodes ever hold, so it would never cut
* the step around a reset.
.option gmin=1e-15 rshunt=1e14 chgtol=1e-16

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

* pixel under test, at 5 and then 10 nA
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

* pixel with its node forced, for the static lower threshold
xref vdd vsti vddd 0 refpd col rseln vlim vrp rst_ref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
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

* Two resets at each light; the first comes from the preset node. Trips are PD's lowest
* points, and a period runs from the first trip to the second, which matches the next period
* within a nanosecond.
alter rpdhold = 1e18
alter iph dc = 5n
save v(pd)
tran 1n 34u
meas tran dim1 when v(pd)=1.2 rise=1
meas tran dim2 when v(pd)=1.2 rise=2
meas tran tdim1 min_at v(pd) from=0 to=$&dim1
let dimend = dim2 - 2u
meas tran tdim2 min_at v(pd) from=$&dimend to=$&dim2
meas tran vdimlow2 min v(pd) from=$&dimend to=$&dim2
let period_half_us = (tdim2 - tdim1) * 1e6
set halfperiod = "$&period_half_us"
set halflow = "$&vdimlow2"

alter iph dc = 10n
save v(pd) v(rst_dut) v(vddd)
tran 1n 19u

* waveforms for doc/plots.py
wrdata pixel_10n_train.txt v(pd) v(rst_dut)

* The crossing of the static threshold before the second trip starts the dead time.
meas tran bright1 when v(pd)=1.2 rise=1
meas tran bright2 when v(pd)=1.2 rise=2
meas tran ttrip1 min_at v(pd) from=0 to=$&bright1
let brightend = bright2 - 1u
meas tran ttrip2 min_at v(pd) from=$&brightend to=$&bright2
meas tran vlow2 min v(pd) from=$&brightend to=$&bright2
meas tran tcross when v(pd)=$vtrip fall=1 td=$&bright1

* node capacitance at the trip, from the 10 nA slope over the last 60 mV above the threshold
let vupper = $vtrip + 0.08
let vlower = $vtrip + 0.02
meas tran tupper when v(pd)=$&vupper fall=1 td=$&bright1
meas tran tlower when v(pd)=$&vlower fall=1 td=$&bright1
let ctrip = 10n * (tlower - tupper) / (vupper - vlower)

* Light lost per reset: the trip delay at 10 nA, then the time for which the light is supplied
* after the trip. A period's light is a fixed charge, the deeper trip's charge and the light of
* that time, so two lights give it once the difference of their trip depths is taken out.
let period_us = (ttrip2 - ttrip1) * 1e6
let period_half_us = $halfperiod
let trip_delay_ns = (ttrip2 - tcross) * 1e9
let deeper = ctrip * ($halflow - vlow2)
let after_trip_ns = ((10n * period_us - 5n * period_half_us) * 1e-6 - deeper) / 5n * 1e9
let dead_time_ns = trip_delay_ns + after_trip_ns
let c_trip_ff = ctrip * 1e15
echo "period_us = $&period_us"
echo "period_half_us = $&period_half_us"
echo "c_trip_ff = $&c_trip_ff"
echo "trip_delay_ns = $&trip_delay_ns"
echo "after_trip_ns = $&after_trip_ns"
echo "dead_time_ns = $&dead_time_ns"

* reset output pulse width at half the logic rail
let halfvddd = 0.5 * v(vddd)
meas tran rise2 when v(rst_dut)=halfvddd rise=2
meas tran fall2 when v(rst_dut)=halfvddd fall=2
let rst_pulse_ns = (fall2 - rise2) * 1e9
echo "rst_pulse_ns = $&rst_pulse_ns"
.endc

.end
