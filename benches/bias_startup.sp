bias reference start-up from a supply ramp

* supplies ramp from 0 V over 10 us
vdd vddsrc 0 pwl(0 0 1u 0 11u {vdd})
rdd vddsrc vdd 100
vsti vstisrc 0 pwl(0 0 1u 0 11u {vsti})
rsti vstisrc vsti 100

xcore vdd vsti 0 vbp vbn vlim vrp bias_core
xload vdd vbp col mirror_bank

* column line ramps with the supply to 2.0 V so that the load never sees COL above VDD
vcol colsrc 0 pwl(0 0 1u 0 11u 2.0)
rcol col colsrc 1k
ccol col 0 350f

* OTA tail on VBN, drain held near 1 V
xtail tail vbn 0 0 sg13_hv_nmos w=8.5u l=4u ng=1 m=1
vtail tailsrc 0 1.0
rtail tail tailsrc 10k

* gate load of sixteen pixels and the line to them
cvlim vlim vsti 1p
cvrp vrp vdd 1p

* Start-up device current from its own terminals: a twin with the same bias, read through vstart.
estartgate sugate 0 xcore.su 0 1
estartdrain startdrain 0 vbp 0 1
vstart startdrain startd 0
xstart startd sugate 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

.control
save i(vcol) i(vstart)
tran 20n 200u

* final value and its drift between two late windows
meas tran final_a avg i(vcol) from=180u to=200u
meas tran late_a avg i(vcol) from=140u to=160u
meas tran start_a avg i(vstart) from=180u to=200u
meas tran peak_a max i(vcol) from=180u to=200u
meas tran dip_a min i(vcol) from=180u to=200u

* last time outside a 2% band, counted from the end of the ramp at 11 us
let outside = abs(i(vcol) / final_a - 1) gt 0.02
let last_out = vecmax(outside * time)
let start_us = (last_out - 11e-6) * 1e6
if start_us < 0
  let start_us = 0
end
let drift_pct = 100 * (late_a / final_a - 1)
let ripple_pct = 100 * (peak_a - dip_a) / final_a
let startup_na = start_a * 1e9
let final_ua = final_a * 1e6
echo "start_us = $&start_us"
echo "final_ua = $&final_ua"
echo "drift_pct = $&drift_pct"
echo "ripple_pct = $&ripple_pct"
echo "startup_na = $&startup_na"
.endc
.end
