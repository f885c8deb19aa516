* RC step with a known answer: tau = 1 us, v(out) = 1 - exp(-t / tau)
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.end
