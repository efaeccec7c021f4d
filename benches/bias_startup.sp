bias reference start-up from a supply ramp

* Three power-ups of the same reference from 0 V, each on its own copy: VDD and VSTI ramped
* together, VDD first, and VSTI first. Each copy times the column load current, a copy of the
* pixel's limiter on VLIM and a copy of the reset pull-up on VRP, and the row takes the latest.
* The later ramp ends at 31 us in all three, and times count from there.

* One power-up: VDD ramps from tdd, VSTI from tsti, each over 10 us. Ports bring out the three
* currents through sources at the top level.
.subckt powerup colp limp rpp tdd=1u tsti=1u
vdd vddsrc 0 pwl(0 0 {tdd} 0 {tdd+10u} {vdd})
rdd vddsrc vdd 100
vsti vstisrc 0 pwl(0 0 {tsti} 0 {tsti+10u} {vsti})
rsti vstisrc vsti 100

xcore vdd vsti 0 vbp vbn vlim vrp bias_core
xload vdd vbp col mirror_bank

* column line ramps with VDD to 2.0 V so that the load never sees COL above VDD
vcol colsrc colp pwl(0 0 {tdd} 0 {tdd+10u} 2.0)
rcol col colsrc 1k
ccol col 0 350f

* OTA tail on VBN, drain held near 1 V
xtail tail vbn 0 0 sg13_hv_nmos w=8.5u l=4u ng=1 m=1
vtail tailsrc 0 1.0
rtail tail tailsrc 10k

* gate load of sixteen pixels and the line to them
cvlim vlim vsti 1p
cvrp vrp vdd 1p

* copies of the pixel's limiter MLIM (2.2/5 um) and reset pull-up MPR (1/8 um), drains to the
* top-level sources at 0 V
xlimcopy limp vlim vsti vsti sg13_hv_pmos w=2.2u l=5u ng=1 m=1
xrpcopy rpp vrp vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
.ends

* together, VDD first, VSTI first
xboth cboth lboth rboth powerup tdd=21u tsti=21u
xvddfirst cdf ldf rdf powerup tdd=1u tsti=21u
xvstifirst csf lsf rsf powerup tdd=21u tsti=1u

* the column line's source returns through these, and the copies' drains sit at 0 V
vcboth cboth 0 0
vlboth lboth 0 0
vrboth rboth 0 0
vcdf cdf 0 0
vldf ldf 0 0
vrdf rdf 0 0
vcsf csf 0 0
vlsf lsf 0 0
vrsf rsf 0 0

* Start-up device current from its own terminals: a twin with the same bias, read through vstart.
estartgate sugate 0 xboth.xcore.su 0 1
estartdrain startdrain 0 xboth.vbp 0 1
vstart startdrain startd 0
xstart startd sugate 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

.control
save i(vcboth) i(vlboth) i(vrboth) i(vcdf) i(vldf) i(vrdf) i(vcsf) i(vlsf) i(vrsf) i(vstart)
tran 20n 220u

* For each current: its final value, and the last time outside a 2% band of it, counted from
* the end of the later ramp at 31 us. A current under 1 nA at the end has not started, and its
* time is set past the end of the run.
let start_us = 0
foreach src vcboth vlboth vrboth vcdf vldf vrdf vcsf vlsf vrsf
  meas tran fin avg i($src) from=200u to=220u
  let fin_na = abs(fin) * 1e9
  let outside = abs(i($src) / fin - 1) gt 0.02
  let last_out = vecmax(outside * time)
  let settle = (last_out - 31e-6) * 1e6
  if settle < 0
    let settle = 0
  end
  if fin_na < 1
    echo "$src did not start: final $&fin_na nA"
    let settle = 1000
  end
  echo "settle_$src = $&settle us, final $&fin_na nA"
  if settle > start_us
    let start_us = settle
  end
end

* the load current together with the supplies, as before: drift and ripple late in the run
meas tran final_a avg i(vcboth) from=200u to=220u
meas tran late_a avg i(vcboth) from=160u to=180u
meas tran start_a avg i(vstart) from=200u to=220u
meas tran peak_a max i(vcboth) from=200u to=220u
meas tran dip_a min i(vcboth) from=200u to=220u
let drift_pct = 100 * (late_a / final_a - 1)
let ripple_pct = 100 * (peak_a - dip_a) / final_a
let startup_na = start_a * 1e9
let final_ua = abs(final_a) * 1e6
echo "start_us = $&start_us"
echo "final_ua = $&final_ua"
echo "drift_pct = $&drift_pct"
echo "ripple_pct = $&ripple_pct"
echo "startup_na = $&startup_na"
.endc
.end
