RC step for the model bench's ngspice tests: 1 kOhm and 1 pF, a 1 V step at 1 ns

V1 in 0 pulse(0 1 1n 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p

.end
