pixel charge per reset under reads at eight phases

* The default chgtol of 10 fC is more than the trigger's nodes ever hold, so their truncation error
* never cut the step and the charge per reset moved by about 100 e- with the largest step.
.option gmin=1e-15 rshunt=1e14 chgtol=1e-16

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

* row select and sample strobe from the logic rail, 3 us every 64 us from the read phase
.param phase=20u
.param high={vddd}
vsel drive 0 pulse(0 {high} {phase} 0.2n 0.2n 3u 64u)
rsel drive sel 2k
xsel vdd vddd 0 sel selp rseln level_shifter
xwsel rseln 0 cparasitic c=50f
vsh sample 0 pulse(0 {high} {phase} 0.2n 0.2n 2.5u 64u)
rsh sample sh 2k
xshift vdd vddd 0 sh shp shn level_shifter
xhold vdd 0 col hold shp shn sample_hold

* pixel under test
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
* reset output: its wire to the column's edge and one standard-cell input
xwrst rst 0 cparasitic c=50f
xcell seen rst vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
iph pd 0 1n

* start just above the trip point so the first reset comes early
.ic v(pd)=0.75 v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

* 21 resets at 1 nA end at 2.41 ms at fast, the longest period, which leaves 12% spare
.control
save v(vdd) v(vddd) v(pd) v(rst) v(rseln) v(xdut.src) v(col)
tran 0.1u 2.7m
write pixel_read.raw v(vdd) v(vddd) v(pd) v(rst) v(rseln) v(xdut.src) v(col)
rusage everything
.endc

.end
