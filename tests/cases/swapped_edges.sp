Synthetic train with its edges swapped: slow rise, fast fall
vpd pd 0 pulse(0.5 1.6 0 9.98u 20n 0 10u)
rpd pd 0 1meg
.tran 5n 55u
.control
run
write swapped_edges.raw v(pd)
.endc
.end
