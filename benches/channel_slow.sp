TACET channel at a slower rate: 10/50/90 % of high-range full scale at P = 96 (333 kS/s), transistor channel with the logic in cosim

* Only the sampling phase grows with P, so one slow rate near the fast end shows the
* programmable length on transistors at every corner.
.param period=96
.include channel_body.spice

.end
