pixel model fit: the follower's source through reads and resets at 1 nA

.option gmin=1e-15 rshunt=1e14 chgtol=1e-16

.nodeset v(xbias.pa)={vdd-0.746} v(vbp)={vdd-0.746} v(vrp)={vdd-0.877} v(vlim)={vsti-0.723}
+ v(vbn)=0.785 v(xbias.ng)=0.545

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

* row select and sample strobe from the logic rail, 3 us every 64 us, as in pixel_read.sp
vsel drive 0 pulse(0 {vddd} 30u 0.2n 0.2n 3u 64u)
rsel drive sel 2k
xsel vdd vddd 0 sel selp rseln level_shifter
xwsel rseln 0 cparasitic c=50f
vsh sample 0 pulse(0 {vddd} 30u 0.2n 0.2n 2.5u 64u)
rsh sample sh 2k
xshift vdd vddd 0 sh shp shn level_shifter
xhold vdd 0 col hold shp shn sample_hold

* pixel under test
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
xwrst rst 0 cparasitic c=50f
xcell seen rst vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
iph pd 0 1n

.ic v(pd)=0.75 v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

.control
optran 1 1 1 0 1u 0
save v(vdd) v(pd) v(xdut.src) v(xdut.rst_n) v(rseln)
tran 0.1u 340u 0 50n
write model_read.raw v(vdd) v(pd) v(xdut.src) v(xdut.rst_n) v(rseln)
rusage everything
.endc

.end
