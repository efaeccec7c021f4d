Column calibration: trigger threshold and one pixel's discharge curve
.option gmin=1e-15 chgtol=1e-15 rshunt=1e15
* The unselected followers' sources float at DC, and without the shunt the sweep can settle on a
* point that is off by nanoamperes at PD.

* supplies
vvdd vdd_in 0 {vdd}
rvdd vdd_in vdd 1
vvsti vsti_in 0 {vsti}
rvsti vsti_in vsti 10
vvddd vddd_in 0 {vddd}
rvddd vddd_in vddd 1

* bias and column load, as in the column
xbias vdd vsti 0 vbp vbn vlim vrp bias_core
xload vdd vbp col mirror_bank
xwcol col 0 cparasitic c=100f

* pixel whose PD is swept, for the static threshold
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xsweep vdd vsti vddd 0 pds col rsel vlim vrp rst_sweep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwsweep rst_sweep 0 cparasitic c=50f
xcellsweep seen_sweep rst_sweep vddd 0 sg13g2_inv_1
rsel rsel_in rsel 10k
vrsel rsel_in 0 {vdd}
xdsweep pds 0 ddnwpsub l=8u w=8u
rpds pds pds_in 1k
vpds pds_in 0 {vsti}
.csparam sweep_top={vsti-0.01}
.csparam sweep_idle={vsti-0.3}

* pixel on its bench photodiode, for the discharge curve
.param light_cal=2n
xcal vdd vsti vddd 0 pdc col rsel vlim vrp rst_cal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwcal rst_cal 0 cparasitic c=50f
xcellcal seen_cal rst_cal vddd 0 sg13g2_inv_1
xdcal pdc 0 ddnwpsub l=8u w=8u
ical pdc 0 pwl(0 0 10n {light_cal})
.ic v(pdc)={vsti}

* pixel at 10 nA, whose period beside the 2 nA pixel's separates the charge of a period from its
* fixed time, for the long run's prediction of each row's resets. Its light goes off after four
* resets, which are all that is taken from it, because each further reset costs the run some
* 450 time steps.
.param light_bright=10n
xbright vdd vsti vddd 0 pdb col rsel vlim vrp rst_bright 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwbright rst_bright 0 cparasitic c=50f
xcellbright seen_bright rst_bright vddd 0 sg13g2_inv_1
xdbright pdb 0 ddnwpsub l=8u w=8u
ibright pdb 0 pwl(0 0 10n {light_bright} 60u {light_bright} 60.1u 0)
.ic v(pdb)={vsti}

* pixel at 10 pA started 3 mV above the swept threshold and read once, as a column row is,
* for the level at which a dim pixel really fires
.param slow_start=1.0
xslow vdd vsti vddd 0 pdl col rslow vlim vrp rst_slow 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwslow rst_slow 0 cparasitic c=50f
xcellslow seen_slow rst_slow vddd 0 sg13g2_inv_1
vrslow rslow_in 0 pulse({vdd} 0 10u 1n 1n 3u 1)
rrslow rslow_in rslow 10k
xdslow pdl 0 ddnwpsub l=8u w=8u
islow pdl 0 10p
.ic v(pdl)={slow_start} v(xslow.a)=0 v(xslow.b)={vsti} v(xslow.rst_n)={vdd}

.control
save v(pds) i(vpds)
dc vpds $&sweep_top 0.2 -1m
write trip_dc.raw
let drawn = abs(i(vpds))
meas dc swept when drawn=1e-7 cross=1
let start = swept + 3m
alterparam slow_start = $&start
reset
destroy all
alter vpds dc = $&sweep_idle
save v(pdc) v(pdb) v(pdl) v(vbp) v(vbn) v(vlim) v(vrp) v(xbias.pa) v(xbias.pc) v(xbias.pn)
+ v(xbias.nc) v(xbias.ng) v(xbias.nb) v(xbias.rs) v(xbias.su)
* steps of up to 20 ns, as longer ones can cut the 10 ns pull of PD to VSTI short
tran 20n 320u 0 20n
write trip_tran.raw
.endc
