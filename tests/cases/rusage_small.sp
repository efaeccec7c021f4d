RC step, for the time-step count in ngspice's rusage report
v1 a 0 pulse(0 1 1u 1n 1n 5u 10u)
r1 a b 1k
c1 b 0 1n
.tran 10n 20u
.control
run
write rusage_small.raw v(b)
rusage everything
.endc
.end
