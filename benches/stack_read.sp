Column stack read settling: row select to output within 2 mV, extracted stack into 2 pF
* options of the whole-column readout bench, whose operating point at slow needs more than the
* default 100 Newton iterations
.option gmin=1e-15 rshunt=1e14 itl1=1000

* The reference has a zero-current state, so its nets start from their typical levels, taken
* from the supply they sit under.
.nodeset v(vbp)={vdd-0.746} v(xbias.pa)={vdd-0.746} v(xbias.pn)={vdd-0.746}
+ v(vrp)={vdd-0.877} v(vlim)={vsti-0.723} v(xbias.pc)={vdd-1.8} v(vbn)=0.785
+ v(xbias.nc)=1.293 v(xbias.ng)=0.545 v(xbias.nb)=0.607 v(xbias.rs)=0.056 v(xbias.su)=0.003

* supplies
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vvsti vsti_in 0 {vsti}
rvsti vsti_in vsti 10
vvddd vddd_in 0 {vddd}
rvddd vddd_in vddd 1

* shared blocks at the array's edge
xbias vdd vsti 0 vbp vbn vlim vrp bias_core
xsel vdd vddd 0 sel selp rseln15 level_shifter
xshift vdd vddd 0 sh shp shn level_shifter

xstack vdd vsti vddd 0 vbp vbn vlim vrp shp shn out
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ rseln0 rseln1 rseln2 rseln3 rseln4 rseln5 rseln6 rseln7 rseln8 rseln9 rseln10 rseln11 rseln12 rseln13 rseln14 rseln15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 column_stack
cload out 0 2p

* wire loads beyond the stack, as in the column's netlist
cwsel rseln15 0 50f
cwshp shp 0 20f
cwshn shn 0 20f
cwrst0 rst0 0 50f
cwrst1 rst1 0 50f
cwrst2 rst2 0 50f
cwrst3 rst3 0 50f
cwrst4 rst4 0 50f
cwrst5 rst5 0 50f
cwrst6 rst6 0 50f
cwrst7 rst7 0 50f
cwrst8 rst8 0 50f
cwrst9 rst9 0 50f
cwrst10 rst10 0 50f
cwrst11 rst11 0 50f
cwrst12 rst12 0 50f
cwrst13 rst13 0 50f
cwrst14 rst14 0 50f
cwrst15 rst15 0 50f

* other rows deselected
vdesel0 rseln0 vdd 0
vdesel1 rseln1 vdd 0
vdesel2 rseln2 vdd 0
vdesel3 rseln3 vdd 0
vdesel4 rseln4 vdd 0
vdesel5 rseln5 vdd 0
vdesel6 rseln6 vdd 0
vdesel7 rseln7 vdd 0
vdesel8 rseln8 vdd 0
vdesel9 rseln9 vdd 0
vdesel10 rseln10 vdd 0
vdesel11 rseln11 vdd 0
vdesel12 rseln12 vdd 0
vdesel13 rseln13 vdd 0
vdesel14 rseln14 vdd 0

* PD held through the photodiode's own high impedance. Row 15 steps between reads from
* VSTI to near the bottom of the swing and back; the others stay at VSTI.
xd0 pd0 0 ddnwpsub l=8u w=8u
vpd0 hold0 0 {vsti}
rpd0 hold0 pd0 1meg
xd1 pd1 0 ddnwpsub l=8u w=8u
vpd1 hold1 0 {vsti}
rpd1 hold1 pd1 1meg
xd2 pd2 0 ddnwpsub l=8u w=8u
vpd2 hold2 0 {vsti}
rpd2 hold2 pd2 1meg
xd3 pd3 0 ddnwpsub l=8u w=8u
vpd3 hold3 0 {vsti}
rpd3 hold3 pd3 1meg
xd4 pd4 0 ddnwpsub l=8u w=8u
vpd4 hold4 0 {vsti}
rpd4 hold4 pd4 1meg
xd5 pd5 0 ddnwpsub l=8u w=8u
vpd5 hold5 0 {vsti}
rpd5 hold5 pd5 1meg
xd6 pd6 0 ddnwpsub l=8u w=8u
vpd6 hold6 0 {vsti}
rpd6 hold6 pd6 1meg
xd7 pd7 0 ddnwpsub l=8u w=8u
vpd7 hold7 0 {vsti}
rpd7 hold7 pd7 1meg
xd8 pd8 0 ddnwpsub l=8u w=8u
vpd8 hold8 0 {vsti}
rpd8 hold8 pd8 1meg
xd9 pd9 0 ddnwpsub l=8u w=8u
vpd9 hold9 0 {vsti}
rpd9 hold9 pd9 1meg
xd10 pd10 0 ddnwpsub l=8u w=8u
vpd10 hold10 0 {vsti}
rpd10 hold10 pd10 1meg
xd11 pd11 0 ddnwpsub l=8u w=8u
vpd11 hold11 0 {vsti}
rpd11 hold11 pd11 1meg
xd12 pd12 0 ddnwpsub l=8u w=8u
vpd12 hold12 0 {vsti}
rpd12 hold12 pd12 1meg
xd13 pd13 0 ddnwpsub l=8u w=8u
vpd13 hold13 0 {vsti}
rpd13 hold13 pd13 1meg
xd14 pd14 0 ddnwpsub l=8u w=8u
vpd14 hold14 0 {vsti}
rpd14 hold14 pd14 1meg
xd15 pd15 0 ddnwpsub l=8u w=8u
vpd15 hold15 0 pwl(0 {vsti} 5.2u {vsti} 5.7u 0.8 9.2u 0.8 9.7u {vsti})
rpd15 hold15 pd15 1meg

* standard-cell drive: 0.2 ns edges, 2 kOhm; row 15 read in three 4 us slots from 2 us
vsel csel 0 pulse(0 {vddd} 2u 0.2n 0.2n 3u 4u)
vsh csh 0 pulse(0 {vddd} 2u 0.2n 0.2n 2.5u 4u)
rsel csel sel 2k
rsh csh sh 2k

.tran 10n 14u

.control
optran 1 1 1 0 1u 0
save v(out) v(xstack.col)
run
wrdata stack_read.txt v(out) v(xstack.col)
* The second read falls from VSTI's level, the third rises back to it. Settling is judged against
* the value just before the hold edge (8.5 us and 12.5 us), which is what the read leaves on the
* hold capacitor. The level 1.4 us later, where the whole-column bench takes its final value, also
* carries the hold's pedestal and the feedthrough of the deselected column, so it is printed apart.
meas tran final_fall find v(out) at=8.49u
let error_fall = abs(v(out) - final_fall)
meas tran last_fall when error_fall=2m cross=last from=6u to=8.49u
meas tran final_rise find v(out) at=12.49u
let error_rise = abs(v(out) - final_rise)
meas tran last_rise when error_rise=2m cross=last from=10u to=12.49u
let settle_fall_us = (last_fall - 6u) * 1e6
let settle_rise_us = (last_rise - 10u) * 1e6
let settle_us = max(settle_fall_us, settle_rise_us)
let swing_v = final_rise - final_fall

meas tran late_fall find v(out) at=9.9u
meas tran late_rise find v(out) at=13.9u
let hold_shift_mv = 1000 * max(abs(late_fall - final_fall), abs(late_rise - final_rise))

echo "settle_us = $&settle_us"
echo "settle_fall_us = $&settle_fall_us"
echo "settle_rise_us = $&settle_rise_us"
echo "swing_v = $&swing_v"
echo "hold_shift_mv = $&hold_shift_mv"
.endc
.end
