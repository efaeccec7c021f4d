Synthetic four-row frame, rows 0 to 3 in order
* row 0 is bright and resets every 14 us; the other rows hold still
vpd0 pd0 0 pulse(1.6 0.5 0 13.98u 20n 0 14u)
vpd1 pd1 0 1.2
vpd2 pd2 0 0.9
vpd3 pd3 0 0.7
vsel0 sel0 0 pulse(0 1.2 0 1n 1n 3u 100u)
vsel1 sel1 0 pulse(0 1.2 4u 1n 1n 3u 100u)
vsel2 sel2 0 pulse(0 1.2 8u 1n 1n 3u 100u)
vsel3 sel3 0 pulse(0 1.2 12u 1n 1n 3u 100u)
vsh sh 0 pulse(0 1.2 0 1n 1n 2.5u 4u)

* column with a 0.8 V follower shift, sampled onto a hold capacitor and buffered
bcol col 0 v = 0.8 + (v(sel0) > 0.6 ? v(pd0) : 0) + (v(sel1) > 0.6 ? v(pd1) : 0)
+ + (v(sel2) > 0.6 ? v(pd2) : 0) + (v(sel3) > 0.6 ? v(pd3) : 0)
shold col hold sh 0 track
.model track sw vt=0.6 vh=0.05 ron=100 roff=1e15
chold hold 0 1p
bout out 0 v = v(hold)
.tran 5n 16u
.control
run
write read_in_order.raw v(pd0) v(pd1) v(pd2) v(pd3) v(sel0) v(sel1) v(sel2) v(sel3) v(sh) v(out)
.endc
.end
