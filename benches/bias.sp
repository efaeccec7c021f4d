bias reference and column load

* supplies
vdd vdd 0 {vdd}
vsti vsti 0 {vsti}

xcore vdd vsti 0 vbp vbn vlim vrp bias_core
xload vdd vbp col mirror_bank

* column line: held at 2.0 V, then stepped to the ends of its range
vcol colsrc 0 pwl(0 2.0 40u 2.0 40.1u 1.25 60u 1.25 60.1u 2.75)
rcol col colsrc 1k
ccol col 0 350f

* OTA tail on VBN, drain held near 1 V
xtail tail vbn 0 0 sg13_hv_nmos w=8.5u l=4u ng=1 m=1
vtail tailsrc 0 1.0
rtail tail tailsrc 10k

* gate load of sixteen pixels and the line to them
cvlim vlim vsti 1p
cvrp vrp vdd 1p

* R1 cannot be probed from outside bias_core, so a twin of it carries a known 1 uA here.
xtwin rtwin_top 0 0 rppd w=1u l=220u m=1 b=0
itwin 0 rtwin_top 1u

* copies of the pixel limiter and reset pull-up
vlimcopy limcopy 0 0.5
xlimcopy limcopy vlim vsti vsti sg13_hv_pmos w=1u l=8u ng=1 m=1
vrpcopy rpcopy 0 1.5
xrpcopy rpcopy vrp vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1

* thermal voltage at the run's temperature
bvt vt 0 v=8.617333e-5*(temper+273.15)

* Start-up device current from its own terminals: a twin with the same bias, read through vstart.
estartgate sugate 0 xcore.su 0 1
estartdrain startdrain 0 vbp 0 1
vstart startdrain startd 0
xstart startd sugate 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

.tran 50n 80u
.meas tran load_a avg i(vcol) from=30u to=40u
.meas tran load_lo_a avg i(vcol) from=50u to=60u
.meas tran load_hi_a avg i(vcol) from=70u to=80u
.meas tran rs_v avg v(xcore.rs) from=30u to=40u
.meas tran twin_v avg v(rtwin_top) from=30u to=40u
.meas tran vt_v avg v(vt) from=30u to=40u
.meas tran start_a avg i(vstart) from=30u to=40u
.meas tran lim_a avg i(vlimcopy) from=30u to=40u
.meas tran rp_a avg i(vrpcopy) from=30u to=40u
.meas tran vdd_a avg i(vdd) from=30u to=40u
.meas tran vsti_a avg i(vsti) from=30u to=40u

.meas tran load_current_ua param='load_a*1e6'
.meas tran load_lo_ua param='load_lo_a*1e6'
.meas tran load_hi_ua param='load_hi_a*1e6'
.meas tran core_current_ua param='rs_v/twin_v'
.meas tran ir_vt param='rs_v/vt_v'
.meas tran startup_na param='start_a*1e9'
.meas tran vlim_na param='lim_a*1e9'
.meas tran vrp_na param='rp_a*1e9'
.meas tran bias_supply_ua param='-1e6*(vdd_a+vsti_a+load_a+lim_a+rp_a)'
.end
