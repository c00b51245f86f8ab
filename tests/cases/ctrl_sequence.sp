TACET ctrl: conversion sequence through d_cosim, kit buffers as load

* Include
* setup.spice holds the corner (models, temperature, vdd) and the kit's standard cells,
* stimulus.spice the timing, RST_N, PERIOD and the stored CMP decisions. The test writes both.
.include setup.spice
.include ctrl.spice
.include stimulus.spice

* Force
* The bench drives CLK, RST_N and PERIOD through 50 Ohm. CMP comes from the SR latch, whose
* output resistance is about 1 kOhm. The capacitors are wire estimates.
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {first_edge - 50p} 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50
cclk_wire clk 0 20f
rrst rst_n_source rst_n 50
crst_wire rst_n 0 10f
rcmp cmp_source cmp 1k
ccmp_wire cmp 0 10f
rperiod9 period9_source period9 50
rperiod8 period8_source period8 50
rperiod7 period7_source period7 50
rperiod6 period6_source period6 50
rperiod5 period5_source period5 50
rperiod4 period4_source period4 50
rperiod3 period3_source period3 50
rperiod2 period2_source period2 50
rperiod1 period1_source period1 50
rperiod0 period0_source period0 50

* DUT
xctrl vdd 0 clk rst_n cmp period9 period8 period7 period6 period5 period4 period3 period2 period1 period0
+ sample sample_top cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d_half
+ y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ count4 count3 count2 count1 count0 valid ctrl

* Load
* Each output to the SAR drives one kit buffer. Y, CODE, COUNT and VALID are only
* read by the bench, so they carry a wire estimate alone.
xload_sample sample 0 0 vdd vdd sample_buffered sky130_fd_sc_hd__buf_2
xload_sample_top sample_top 0 0 vdd vdd sample_top_buffered sky130_fd_sc_hd__buf_2
xload_cmp_clk cmp_clk 0 0 vdd vdd cmp_clk_buffered sky130_fd_sc_hd__buf_2
xload_d9 d9 0 0 vdd vdd d9_buffered sky130_fd_sc_hd__buf_2
xload_d8 d8 0 0 vdd vdd d8_buffered sky130_fd_sc_hd__buf_2
xload_d7 d7 0 0 vdd vdd d7_buffered sky130_fd_sc_hd__buf_2
xload_d6 d6 0 0 vdd vdd d6_buffered sky130_fd_sc_hd__buf_2
xload_d5 d5 0 0 vdd vdd d5_buffered sky130_fd_sc_hd__buf_2
xload_d4 d4 0 0 vdd vdd d4_buffered sky130_fd_sc_hd__buf_2
xload_d3 d3 0 0 vdd vdd d3_buffered sky130_fd_sc_hd__buf_2
xload_d2 d2 0 0 vdd vdd d2_buffered sky130_fd_sc_hd__buf_2
xload_d1 d1 0 0 vdd vdd d1_buffered sky130_fd_sc_hd__buf_2
xload_d0 d0 0 0 vdd vdd d0_buffered sky130_fd_sc_hd__buf_2
xload_d_half d_half 0 0 vdd vdd d_half_buffered sky130_fd_sc_hd__buf_2
cy14_wire y14 0 20f
cy13_wire y13 0 20f
cy12_wire y12 0 20f
cy11_wire y11 0 20f
cy10_wire y10 0 20f
cy9_wire y9 0 20f
cy8_wire y8 0 20f
cy7_wire y7 0 20f
cy6_wire y6 0 20f
cy5_wire y5 0 20f
cy4_wire y4 0 20f
cy3_wire y3 0 20f
cy2_wire y2 0 20f
cy1_wire y1 0 20f
cy0_wire y0 0 20f
ccode9_wire code9 0 20f
ccode8_wire code8 0 20f
ccode7_wire code7 0 20f
ccode6_wire code6 0 20f
ccode5_wire code5 0 20f
ccode4_wire code4 0 20f
ccode3_wire code3 0 20f
ccode2_wire code2 0 20f
ccode1_wire code1 0 20f
ccode0_wire code0 0 20f
ccount4_wire count4 0 20f
ccount3_wire count3 0 20f
ccount2_wire count2 0 20f
ccount1_wire count1 0 20f
ccount0_wire count0 0 20f
cvalid_wire valid 0 20f

* Edge times
.meas tran sample_top_fall when v(sample_top)={vdd/2} fall=1
.meas tran sample_fall when v(sample)={vdd/2} fall=1
.meas tran cmp_clk_rise when v(cmp_clk)={vdd/2} rise=1
.meas tran cmp_clk_fall when v(cmp_clk)={vdd/2} fall=1
.meas tran d9_rise when v(d9)={vdd/2} rise=1
.meas tran valid_rise when v(valid)={vdd/2} rise=1

.control
set num_threads=1
save clk rst_n cmp sample sample_top cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d_half y14 y13 y12 y11
+ y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ count4 count3 count2 count1 count0 valid
run
linearize
set wr_singlescale
set wr_vecnames
wrdata outputs.txt all
quit
.endc

.end
