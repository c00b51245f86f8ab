* TACET channel: TIA, SAR and conversion control

.include tia.spice
.include sar.spice
.include ctrl.spice

.subckt tacet VDD VSS IPD RANGE VREFP VREFN VREFN_TIA VMID CLK RST_N
+ PERIOD9 PERIOD8 PERIOD7 PERIOD6 PERIOD5 PERIOD4 PERIOD3 PERIOD2 PERIOD1 PERIOD0
+ Y14 Y13 Y12 Y11 Y10 Y9 Y8 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 VALID

* front end
Xtia VDD VSS IPD VREFN_TIA RANGE_I OUT tia

* converter
Xsar VDD VSS OUT VREFP VREFN VMID SAMPLE SAMPLE_TOP CMP_CLK
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D_HALF CMP sar

* control logic
* PERIOD is a static setting that the logic takes once a conversion, so it reaches the logic's
* input bridge without kit buffers, which would add 40 devices to every step of the channel.
Xctrl VDD VSS CLK_I RST_I CMP PERIOD9 PERIOD8 PERIOD7 PERIOD6 PERIOD5 PERIOD4 PERIOD3 PERIOD2 PERIOD1 PERIOD0
+ SAMPLE SAMPLE_TOP CMP_CLK
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D_HALF
+ Y14 Y13 Y12 Y11 Y10 Y9 Y8 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 VALID ctrl

* input buffers
Xbclk CLK VSS VSS VDD VDD CLK_I sky130_fd_sc_hd__clkbuf_4
Xbrst RST_N VSS VSS VDD VDD RST_I sky130_fd_sc_hd__buf_2
Xbrng RANGE VSS VSS VDD VDD RANGE_I sky130_fd_sc_hd__buf_2

* wire estimates
Cw_out OUT VSS 20f
Cw_clk CLK_I VSS 15f
.ends
