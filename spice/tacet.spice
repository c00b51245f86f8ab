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
Xctrl VDD VSS CLK_I RST_I CMP PERIOD9_I PERIOD8_I PERIOD7_I PERIOD6_I PERIOD5_I PERIOD4_I PERIOD3_I PERIOD2_I PERIOD1_I PERIOD0_I
+ SAMPLE SAMPLE_TOP CMP_CLK
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D_HALF
+ Y14 Y13 Y12 Y11 Y10 Y9 Y8 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 VALID ctrl

* input buffers
Xbclk CLK VSS VSS VDD VDD CLK_I sky130_fd_sc_hd__clkbuf_4
Xbrst RST_N VSS VSS VDD VDD RST_I sky130_fd_sc_hd__buf_2
Xbrng RANGE VSS VSS VDD VDD RANGE_I sky130_fd_sc_hd__buf_2
Xbper9 PERIOD9 VSS VSS VDD VDD PERIOD9_I sky130_fd_sc_hd__buf_1
Xbper8 PERIOD8 VSS VSS VDD VDD PERIOD8_I sky130_fd_sc_hd__buf_1
Xbper7 PERIOD7 VSS VSS VDD VDD PERIOD7_I sky130_fd_sc_hd__buf_1
Xbper6 PERIOD6 VSS VSS VDD VDD PERIOD6_I sky130_fd_sc_hd__buf_1
Xbper5 PERIOD5 VSS VSS VDD VDD PERIOD5_I sky130_fd_sc_hd__buf_1
Xbper4 PERIOD4 VSS VSS VDD VDD PERIOD4_I sky130_fd_sc_hd__buf_1
Xbper3 PERIOD3 VSS VSS VDD VDD PERIOD3_I sky130_fd_sc_hd__buf_1
Xbper2 PERIOD2 VSS VSS VDD VDD PERIOD2_I sky130_fd_sc_hd__buf_1
Xbper1 PERIOD1 VSS VSS VDD VDD PERIOD1_I sky130_fd_sc_hd__buf_1
Xbper0 PERIOD0 VSS VSS VDD VDD PERIOD0_I sky130_fd_sc_hd__buf_1

* wire estimates
Cw_out OUT VSS 20f
Cw_clk CLK_I VSS 15f
.ends
