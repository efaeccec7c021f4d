Column readout settling: row select to output within 2 mV, into 2 pF
* The direct operating point at slow and 70 C needs more than the default 100 Newton iterations
* whenever the extracted pixel's nets are numbered in another order, so itl1 is raised.
.option gmin=1e-15 rshunt=1e14 itl1=1000
.include ../spice/column.spice

* The whole column's operating point fails at slow and 0 C without these: the idle followers'
* sources are held by femtoamperes, and the reference has a zero-current state. The bias guesses
* are the typical levels, taken from the supply they sit under.
.nodeset v(xcol.vbp)={vdd-0.746} v(xcol.xbias.pa)={vdd-0.746} v(xcol.xbias.pn)={vdd-0.746}
+ v(xcol.vrp)={vdd-0.877} v(xcol.vlim)={vsti-0.723} v(xcol.xbias.pc)={vdd-1.8} v(xcol.vbn)=0.785
+ v(xcol.xbias.nc)=1.293 v(xcol.xbias.ng)=0.545 v(xcol.xbias.nb)=0.607 v(xcol.xbias.rs)=0.056 v(xcol.xbias.su)=0.003
* row 1's PD sits inside the trigger's hysteresis, where it has two operating points
.nodeset v(xcol.xpix1.a)=0 v(xcol.xpix1.b)={vsti} v(xcol.xpix1.rst_n)={vdd}

* supplies
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vvsti vsti_in 0 {vsti}
rvsti vsti_in vsti 10
vvddd vddd_in 0 {vddd}
rvddd vddd_in vddd 1

xcol vdd vsti vddd 0
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sh out
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 column
cload out 0 2p

* PD held through the photodiode's own high impedance; row 1 near the bottom of the swing, the rest at VSTI
xd0 pd0 0 ddnwpsub l=8u w=8u
xd1 pd1 0 ddnwpsub l=8u w=8u
xd2 pd2 0 ddnwpsub l=8u w=8u
xd3 pd3 0 ddnwpsub l=8u w=8u
xd4 pd4 0 ddnwpsub l=8u w=8u
xd5 pd5 0 ddnwpsub l=8u w=8u
xd6 pd6 0 ddnwpsub l=8u w=8u
xd7 pd7 0 ddnwpsub l=8u w=8u
xd8 pd8 0 ddnwpsub l=8u w=8u
xd9 pd9 0 ddnwpsub l=8u w=8u
xd10 pd10 0 ddnwpsub l=8u w=8u
xd11 pd11 0 ddnwpsub l=8u w=8u
xd12 pd12 0 ddnwpsub l=8u w=8u
xd13 pd13 0 ddnwpsub l=8u w=8u
xd14 pd14 0 ddnwpsub l=8u w=8u
xd15 pd15 0 ddnwpsub l=8u w=8u
vpd0 hold0 0 {vsti}
rpd0 hold0 pd0 1meg
vpd1 hold1 0 0.8
rpd1 hold1 pd1 1meg
vpd2 hold2 0 {vsti}
rpd2 hold2 pd2 1meg
vpd3 hold3 0 {vsti}
rpd3 hold3 pd3 1meg
vpd4 hold4 0 {vsti}
rpd4 hold4 pd4 1meg
vpd5 hold5 0 {vsti}
rpd5 hold5 pd5 1meg
vpd6 hold6 0 {vsti}
rpd6 hold6 pd6 1meg
vpd7 hold7 0 {vsti}
rpd7 hold7 pd7 1meg
vpd8 hold8 0 {vsti}
rpd8 hold8 pd8 1meg
vpd9 hold9 0 {vsti}
rpd9 hold9 pd9 1meg
vpd10 hold10 0 {vsti}
rpd10 hold10 pd10 1meg
vpd11 hold11 0 {vsti}
rpd11 hold11 pd11 1meg
vpd12 hold12 0 {vsti}
rpd12 hold12 pd12 1meg
vpd13 hold13 0 {vsti}
rpd13 hold13 pd13 1meg
vpd14 hold14 0 {vsti}
rpd14 hold14 pd14 1meg
vpd15 hold15 0 {vsti}
rpd15 hold15 pd15 1meg

* standard-cell drive: 0.2 ns edges, 2 kOhm; rows 0, 1 and 2 in 4 us slots from 2 us
vsel0 c0 0 pulse(0 {vddd} 2u 0.2n 0.2n 3u 100u)
vsel1 c1 0 pulse(0 {vddd} 6u 0.2n 0.2n 3u 100u)
vsel2 c2 0 pulse(0 {vddd} 10u 0.2n 0.2n 3u 100u)
vsh csh 0 pulse(0 {vddd} 2u 0.2n 0.2n 2.5u 4u)
rsel0 c0 sel0 2k
rsel1 c1 sel1 2k
rsel2 c2 sel2 2k
rsel3 sel3 0 2k
rsel4 sel4 0 2k
rsel5 sel5 0 2k
rsel6 sel6 0 2k
rsel7 sel7 0 2k
rsel8 sel8 0 2k
rsel9 sel9 0 2k
rsel10 sel10 0 2k
rsel11 sel11 0 2k
rsel12 sel12 0 2k
rsel13 sel13 0 2k
rsel14 sel14 0 2k
rsel15 sel15 0 2k
rsh csh sh 2k

.tran 10n 14u

.control
* Without its transient fallback, a failed operating point stops the run with an error instead of
* starting the settling measurement from wherever that transient left the column.
optran 1 1 1 0 1u 0
save v(out) v(xcol.col)
run
* waveforms for doc/plots.py
wrdata readout_settling.txt v(out) v(xcol.col)
* row 1 falls from VSTI's level, row 2 rises back to it
meas tran final1 find v(out) at=9.9u
let error1 = abs(v(out) - final1)
meas tran last1 when error1=2m cross=last from=6u to=9.9u
meas tran final2 find v(out) at=13.9u
let error2 = abs(v(out) - final2)
meas tran last2 when error2=2m cross=last from=10u to=13.9u
let settle_fall = (last1 - 6u) * 1e6
let settle_rise = (last2 - 10u) * 1e6
let settle_us = settle_fall
if settle_rise > settle_fall
  let settle_us = settle_rise
end
print settle_fall settle_rise settle_us
.endc
.end
