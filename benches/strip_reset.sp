four-pixel strip, reset train of one pixel at 1 nA

.option gmin=1e-15

* supplies, the strip on its own sources
vdd vdd 0 {vdd}
vsti vsti 0 {vsti}
vddd vddd 0 {vddd}
vddstrip vdds 0 {vdd}
vstistrip vstis 0 {vsti}
vdddstrip vddds 0 {vddd}

* bias reference and column load, as in the column
xbias vdd vsti 0 vbp vbn vlim vrp bias_core
xload vdd vbp col mirror_bank
xwcol col 0 cparasitic c=100f
xwvlim vlim 0 cparasitic c=50f
xwvrp vrp 0 cparasitic c=50f
* gates of the twelve pixels outside the strip
cvlim vlim vsti 752f
cvrp vrp vdd 752f

* rows deselected through the row driver's output resistance
rsel0 rseln0 vdd 10k
rsel1 rseln1 vdd 10k
rsel2 rseln2 vdd 10k
rsel3 rseln3 vdd 10k

xdut vdds vstis vddds 0 col vlim vrp pd0 pd1 pd2 pd3 rseln0 rseln1 rseln2 rseln3
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
+ rst0 rst1 rst2 rst3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel_strip

* reset outputs: wire to the column's edge and one standard-cell input each
xwrst0 rst0 0 cparasitic c=50f
xwrst1 rst1 0 cparasitic c=50f
xwrst2 rst2 0 cparasitic c=50f
xwrst3 rst3 0 cparasitic c=50f
xseen0 seen0 rst0 vddd 0 sg13g2_inv_1
xseen1 seen1 rst1 vddd 0 sg13g2_inv_1
xseen2 seen2 rst2 vddd 0 sg13g2_inv_1
xseen3 seen3 rst3 vddd 0 sg13g2_inv_1

* photodiodes; only the first pixel is lit
xdpd0 pd0 0 ddnwpsub l=8u w=8u
xdpd1 pd1 0 ddnwpsub l=8u w=8u
xdpd2 pd2 0 ddnwpsub l=8u w=8u
xdpd3 pd3 0 ddnwpsub l=8u w=8u
iph pd0 0 1n

* the lit pixel starts just above its trip point, the dark ones at their reset level
.ic v(pd0)=0.75 v(pd1)={vsti} v(pd2)={vsti} v(pd3)={vsti}
.ic v(xdut.x0.a)=0 v(xdut.x0.b)={vsti} v(xdut.x0.rst_n)={vdd}
.ic v(xdut.x1.a)=0 v(xdut.x1.b)={vsti} v(xdut.x1.rst_n)={vdd}
.ic v(xdut.x2.a)=0 v(xdut.x2.b)={vsti} v(xdut.x2.rst_n)={vdd}
.ic v(xdut.x3.a)=0 v(xdut.x3.b)={vsti} v(xdut.x3.rst_n)={vdd}

.control
save v(pd0) v(pd1) v(vddds) v(rst0) v(rst1)
tran 20n 420u
let halfvddd = 0.5 * v(vddds)
meas tran t2 when v(rst0)=halfvddd rise=2
meas tran t3 when v(rst0)=halfvddd rise=3
let charge_e = 1e-9 * (t3 - t2) / 1.602177e-19
echo "charge_e = $&charge_e"

* a dark neighbour must not reset
meas tran pd1_low min v(pd1)
let dark_resets = 0
if pd1_low < 0.9
  let dark_resets = 1
end
echo "dark_resets = $&dark_resets"
.endc

.end
