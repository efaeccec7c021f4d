* Sample-and-hold track and hold through the level shifter and OTA follower

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* tail bias from the column's own reference
vsti vsti 0 {vsti}
xbias vdd vsti 0 vbp vbn vlim vrp bias_core

* SH strobe from a standard cell, 2 kOhm and 1 ns edges
* Track 0 to 2.5 us presets the hold node at 1.3 V, then two 4 us slots step up and down.
vstrobe strobe 0 pwl(0 {vddd} 2.5u {vddd} 2.501u 0 4u 0 4.001u {vddd} 6.5u {vddd} 6.501u 0
+ 8u 0 8.001u {vddd} 10.5u {vddd} 10.501u 0)
rstrobe strobe a 2k
vshift vdd vdd_shift 0
xshift vdd_shift vddd 0 a sh sh_n level_shifter
csh sh 0 10f
cshn sh_n 0 10f

* column line: pixel follower output resistance and wire
vstep step 0 pwl(0 1.3 4u 1.3 4.001u 2.7 8u 2.7 8.001u 1.3)
rcol step col 30k
ccol col 0 100f

xsample vdd 0 col hold sh sh_n sample_hold
xfollow vdd 0 hold out vbn ota_follower
cout out 0 2p

.control
save v(a) v(sh) v(sh_n) v(col) v(hold) v(out) i(vshift) i(vddd)
tran 1n 12.1u

* track edges at 4 us (up) and 8 us (down), hold edges at 6.5 us and 10.5 us
let half_logic = v(a)[0]/2
let half_supply = v(sh)[0]/2
meas tran track_up when v(a)=half_logic rise=1
meas tran track_down when v(a)=half_logic rise=2
meas tran hold_up when v(a)=half_logic fall=2
meas tran hold_down when v(a)=half_logic fall=3

* settling to 2 mV of the value held just before the hold edge
meas tran final_up find v(out) at=6.49u
meas tran final_down find v(out) at=10.49u
let error_up = abs(v(out) - final_up)
let error_down = abs(v(out) - final_down)
meas tran settled_up when error_up=2m fall=last from=4u to=6.49u
meas tran settled_down when error_down=2m fall=last from=8u to=10.49u
let settle_up_us = 1e6*(settled_up - track_up)
let settle_down_us = 1e6*(settled_down - track_down)
let settle_us = max(settle_up_us, settle_down_us)

* pedestal at OUT once the follower has settled
meas tran held_up find v(out) at=6.7u
meas tran held_down find v(out) at=10.7u
let pedestal_up_mv = 1000*(held_up - final_up)
let pedestal_down_mv = 1000*(held_down - final_down)
let pedestal_mv = max(abs(pedestal_up_mv), abs(pedestal_down_mv))

* droop at OUT over the settled 1.3 us of hold, scaled to the whole 1.5 us
* The input pair's gate capacitance still pulls HOLD by a few tenths of a millivolt while the
* follower settles the pedestal, so the first 0.2 us after the hold edge counts as pedestal.
meas tran late_up find v(out) at=8u
meas tran late_down find v(out) at=12u
let droop_up_mv = 1000*(late_up - held_up)*1.5/1.3
let droop_down_mv = 1000*(late_down - held_down)*1.5/1.3
let droop_mv = max(abs(droop_up_mv), abs(droop_down_mv))

* level shifter delay from A to Y_N, both edges
meas tran shift_fall when v(sh_n)=half_supply fall=1
meas tran shift_rise when v(sh_n)=half_supply rise=2
let shift_fall_ns = 1e9*(shift_fall - track_up)
let shift_rise_ns = 1e9*(shift_rise - hold_up)
let shift_ns = max(shift_fall_ns, shift_rise_ns)

* shifter supply current well after both edges
meas tran shift_track_current avg i(vshift) from=5u to=6.4u
meas tran shift_hold_current avg i(vshift) from=7u to=7.9u
meas tran logic_hold_current avg i(vddd) from=7u to=7.9u
let shift_static_na = 1e9*max(abs(shift_track_current), abs(shift_hold_current))
let logic_static_na = 1e9*abs(logic_hold_current)

echo "settle_us = $&settle_us"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_up_mv = $&pedestal_up_mv"
echo "pedestal_down_mv = $&pedestal_down_mv"
echo "droop_mv = $&droop_mv"
echo "droop_up_mv = $&droop_up_mv"
echo "droop_down_mv = $&droop_down_mv"
echo "shift_ns = $&shift_ns"
echo "shift_fall_ns = $&shift_fall_ns"
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_static_na = $&shift_static_na"
echo "logic_static_na = $&logic_static_na"
.endc

.end
