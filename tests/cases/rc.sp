* test input for the raw reader: an RC step, 1 kohm and 1 nF (tau = 1 us)
v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.control
run
write rc.raw v(in) v(out)
.endc
.end
