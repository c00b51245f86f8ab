TACET channel: 10/50/90 % of high-range full scale at P = 64 (500 kS/s), transistor channel with the logic in cosim

.param period=64
.include channel_body.spice

.end
