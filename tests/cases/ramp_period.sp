Synthetic reset train: 10 us period, 1.6 V reset level, 0.5 V trip
vpd pd 0 pulse(1.6 0.5 0 9.98u 20n 0 10u)
rpd pd 0 1meg
.tran 5n 55u
.control
run
write ramp_period.raw v(pd)
.endc
.end
