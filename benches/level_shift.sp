* Row-select level shifter: delay and static supply current at 2 MHz

* supplies, each through its own meter
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vshift vdd vdd_shift 0
vlogic vddd vddd_shift 0

* SEL from a standard cell, 2 kOhm and 1 ns edges, two periods of the 2 MHz clock
vsel sel 0 pwl(0 0 100n 0 101n {vddd} 350n {vddd} 351n 0 600n 0 601n {vddd} 850n {vddd} 851n 0)
rsel sel a 2k

* Y_N drives a row's RSEL_N: the column's 50 fF select wire and the pixel's 4 um select gate,
* rounded up to 100 fF. Y is left with a short wire.
xshift vdd_shift vddd_shift 0 a y y_n level_shifter
cy y 0 10f
cyn y_n 0 100f

.control
save v(vdd) v(vddd) v(a) v(y) v(y_n) i(vshift) i(vlogic)
tran 0.1n 1.1u

* delay from A at half the logic rail to Y_N at half the supply, second period
let half_logic = v(vddd)[0]/2
let half_supply = v(vdd)[0]/2
meas tran a_rise when v(a)=half_logic rise=2
meas tran a_fall when v(a)=half_logic fall=2
meas tran yn_fall when v(y_n)=half_supply fall=2
meas tran yn_rise when v(y_n)=half_supply rise=2
let fall_ns = 1e9*(yn_fall - a_rise)
let rise_ns = 1e9*(yn_rise - a_fall)
let delay_ns = max(fall_ns, rise_ns)

* static current in both states, long after each edge
meas tran vdd_high avg i(vshift) from=700n to=840n
meas tran vdd_low avg i(vshift) from=950n to=1090n
meas tran vddd_high avg i(vlogic) from=700n to=840n
meas tran vddd_low avg i(vlogic) from=950n to=1090n
let vdd_static_na = 1e9*max(abs(vdd_high), abs(vdd_low))
let vddd_static_na = 1e9*max(abs(vddd_high), abs(vddd_low))
let static_na = max(vdd_static_na, vddd_static_na)

echo "delay_ns = $&delay_ns"
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "static_na = $&static_na"
echo "vdd_static_na = $&vdd_static_na"
echo "vddd_static_na = $&vddd_static_na"
.endc

.end
