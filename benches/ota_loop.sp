* OTA follower loop gain into 2 pF

* supply
vdd vdd 0 {vdd}

* tail bias from the column's own reference, one for each follower
vsti vsti 0 {vsti}
xbias_mid vdd vsti 0 vbp_mid vbn_mid vlim_mid vrp_mid bias_core
xbias_low vdd vsti 0 vbp_low vbn_low vlim_low vrp_low bias_core
xbias_high vdd vsti 0 vbp_high vbn_high vlim_high vrp_high bias_core

* followers at mid-range and at both ends of the column range
vin_mid in_mid 0 dc 2.0 ac 1
vtail_mid vss_mid 0 0
xmid vdd vss_mid in_mid out_mid vbn_mid ota_follower
cmid out_mid 0 2p

vin_low in_low 0 dc 1.25 ac 1
xlow vdd 0 in_low out_low vbn_low ota_follower
clow out_low 0 2p

vin_high in_high 0 dc 2.75 ac 1
xhigh vdd 0 in_high out_high vbn_high ota_follower
chigh out_high 0 2p

.control
op
let offset_low_mv = 1000*(v(out_low) - v(in_low))
let offset_high_mv = 1000*(v(out_high) - v(in_high))
let tail_ua = 1e6*i(vtail_mid)
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "tail_ua = $&tail_ua"

ac dec 100 10k 1g

* With a wire as feedback the loop gain is L = H / (1 - H), where H is the closed-loop response.
let loop_mid = (v(out_mid)/v(in_mid)) / (1 - v(out_mid)/v(in_mid))
let loop_low = (v(out_low)/v(in_low)) / (1 - v(out_low)/v(in_low))
let loop_high = (v(out_high)/v(in_high)) / (1 - v(out_high)/v(in_high))
let mag_mid = mag(loop_mid)
let mag_low = mag(loop_low)
let mag_high = mag(loop_high)
let phase_mid = 180/pi*cph(loop_mid)
let phase_low = 180/pi*cph(loop_low)
let phase_high = 180/pi*cph(loop_high)

let gain_db = db(mag_mid[0])
meas ac unity_mid when mag_mid=1
meas ac unity_low when mag_low=1
meas ac unity_high when mag_high=1
meas ac lphase_mid find phase_mid at=unity_mid
meas ac lphase_low find phase_low at=unity_low
meas ac lphase_high find phase_high at=unity_high

let phase_margin_deg = 180 + lphase_mid
let phase_margin_low_deg = 180 + lphase_low
let phase_margin_high_deg = 180 + lphase_high
let gbw_mhz = unity_mid/1e6
let gbw_low_mhz = unity_low/1e6
let gbw_high_mhz = unity_high/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_db = $&gain_db"
echo "phase_margin_low_deg = $&phase_margin_low_deg"
echo "phase_margin_high_deg = $&phase_margin_high_deg"
echo "gbw_low_mhz = $&gbw_low_mhz"
echo "gbw_high_mhz = $&gbw_high_mhz"
.endc

.end
