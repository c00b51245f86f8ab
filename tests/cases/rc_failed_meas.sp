RC step for the model bench's ngspice tests, with a measure past the end of the run

V1 in 0 pulse(0 1 1n 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p

.control
tran 10p 5n
let v_late = 0.5
meas tran v_late find v(out) at=9n
print v_late
.endc
.end
