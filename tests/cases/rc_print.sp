RC step for the model bench's ngspice tests, printing its figures in batch

V1 in 0 pulse(0 1 1n 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p

.control
tran 10p 5n
meas tran v_tau find v(out) at=2n
print v_tau
.endc
.end
