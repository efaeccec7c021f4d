pixel model fit: read path noise from PD to the follower's output, .noise estimate

* Devices are silent in a transient, so the read noise is estimated from .noise with the row
* selected and the switch tracking. Keep the default sparse solver, which .noise needs.
.option gmin=1e-15 rshunt=1e14

.nodeset v(xbias.pa)={vdd-0.746} v(vbp)={vdd-0.746} v(vrp)={vdd-0.877} v(vlim)={vsti-0.723}
+ v(vbn)=0.785 v(xbias.ng)=0.545
.nodeset v(xdut.a)=0 v(xdut.b)={vsti} v(xdut.rst_n)={vdd}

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

* row selected and switch tracking, from the logic rail
vsel drive 0 {vddd}
rsel drive sel 2k
xsel vdd vddd 0 sel selp rseln level_shifter
xwsel rseln 0 cparasitic c=50f
vsh sample 0 {vddd}
rsh sample sh 2k
xshift vdd vddd 0 sh shp shn level_shifter
xhold vdd 0 col hold shp shn sample_hold
xota vdd 0 hold out vbn ota_follower
cload out 0 2p

* pixel with PD forced at mid-swing, the source is also the noise input
.param level=1.1
* the RST tracks that pass through the pixel carry other pixels' idle RST lines, tied low
xdut vdd vsti vddd 0 pd col rseln vlim vrp rst 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pixel
xwrst rst 0 cparasitic c=50f
xcell seen rst vddd 0 sg13g2_inv_1
xdpd pd 0 ddnwpsub l=8u w=8u
vin pd 0 dc {level} ac 1

.control
ac lin 1 100 100
let gain = abs(v(out))
set gainv = "$&gain"
echo "fit_read_gain = $gainv"

* above the frame rate, as the trip noise's white part
noise v(out) vin dec 10 350 1g
echo "fit_read_output = $&onoise_total"
.endc

.end
