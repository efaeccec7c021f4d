Synthetic reset trains on PD with the pulses that their reset outputs give
* every train resets every 10 us, 20 ns edges, 0.5 us pulses that rise 50 ns after the trip
vpd pd 0 pulse(1.6 0.5 0 9.98u 20n 0 10u)
rpd pd 0 1meg
* pulses in step with the resets
vrst rst 0 pulse(0 1.2 10.03u 5n 100n 0.5u 10u)
rrst rst 0 1meg
* the same pulses with the third one missing
vgap gap 0 pwl(0 0 10.03u 0 10.035u 1.2 10.53u 1.2 10.63u 0
+ 20.03u 0 20.035u 1.2 20.53u 1.2 20.63u 0
+ 40.03u 0 40.035u 1.2 40.53u 1.2 40.63u 0 50.03u 0 50.035u 1.2 50.53u 1.2 50.63u 0)
rgap gap 0 1meg
* the same pulses and one more, halfway between two resets
vmore more 0 pwl(0 0 10.03u 0 10.035u 1.2 10.53u 1.2 10.63u 0
+ 15u 0 15.005u 1.2 15.3u 1.2 15.4u 0
+ 20.03u 0 20.035u 1.2 20.53u 1.2 20.63u 0 30.03u 0 30.035u 1.2 30.53u 1.2 30.63u 0
+ 40.03u 0 40.035u 1.2 40.53u 1.2 40.63u 0 50.03u 0 50.035u 1.2 50.53u 1.2 50.63u 0)
rmore more 0 1meg
* the pulses inverted, as an output of the wrong polarity would give
vlow low 0 pulse(1.2 0 10.03u 5n 100n 0.5u 10u)
rlow low 0 1meg
.tran 5n 55u
.control
run
write reset_pulses.raw v(pd) v(rst) v(gap) v(more) v(low)
.endc
.end
