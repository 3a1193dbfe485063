* RC step, 1 ns time constant
.option seed=1
v1 in 0 pwl(0 0 0.1n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 10n
.meas tran out_end find v(out) at=10n
.end
