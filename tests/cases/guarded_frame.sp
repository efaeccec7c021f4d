Synthetic guarded frame: row 1 is read twice, and VALID marks the first read not kept
* rows 0 to 3 hold still; the slots are rows 0, 1, 1, 2, 3
vpd0 pd0 0 1.5
vpd1 pd1 0 1.2
vpd2 pd2 0 0.9
vpd3 pd3 0 0.7
vsel0 sel0 0 pulse(0 1.2 0 1n 1n 3u 100u)
vsel1 sel1 0 pwl(0 0 4u 0 4.001u 1.2 7u 1.2 7.001u 0 8u 0 8.001u 1.2 11u 1.2 11.001u 0)
vsel2 sel2 0 pulse(0 1.2 12u 1n 1n 3u 100u)
vsel3 sel3 0 pulse(0 1.2 16u 1n 1n 3u 100u)
vsh sh 0 pulse(0 1.2 0 1n 1n 2.5u 4u)
* VALID is high for the last half microsecond of every slot but the first read of row 1
vvalid valid 0 pwl(0 0 3.5u 0 3.501u 1.2 4u 1.2 4.001u 0
+ 11.5u 0 11.501u 1.2 12u 1.2 12.001u 0 15.5u 0 15.501u 1.2 16u 1.2 16.001u 0
+ 19.5u 0 19.501u 1.2 20u 1.2 20.001u 0)

* column with a 0.8 V follower shift, sampled onto a hold capacitor and buffered
bcol col 0 v = 0.8 + (v(sel0) > 0.6 ? v(pd0) : 0) + (v(sel1) > 0.6 ? v(pd1) : 0)
+ + (v(sel2) > 0.6 ? v(pd2) : 0) + (v(sel3) > 0.6 ? v(pd3) : 0)
shold col hold sh 0 track
.model track sw vt=0.6 vh=0.05 ron=100 roff=1e15
chold hold 0 1p
bout out 0 v = v(hold)
.tran 5n 20.2u
.control
run
write guarded_frame.raw v(pd0) v(pd1) v(pd2) v(pd3) v(sel0) v(sel1) v(sel2) v(sel3) v(sh) v(out) v(valid)
.endc
.end
