* TACET conversion control: tacet_ctrl on Icarus through d_cosim

.subckt ctrl VDD VSS CLK RST_N CMP PERIOD9 PERIOD8 PERIOD7 PERIOD6 PERIOD5 PERIOD4 PERIOD3 PERIOD2 PERIOD1 PERIOD0
+ SAMPLE SAMPLE_TOP CMP_CLK D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D_HALF
+ Y14 Y13 Y12 Y11 Y10 Y9 Y8 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 VALID

* Inputs
* One threshold at half the supply, so a slow edge never reaches the logic as x
* (a 0 to x to 1 edge would clock the flops twice).
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(CMP VSS)
+ %vd(PERIOD9 VSS) %vd(PERIOD8 VSS) %vd(PERIOD7 VSS) %vd(PERIOD6 VSS) %vd(PERIOD5 VSS) %vd(PERIOD4 VSS) %vd(PERIOD3 VSS) %vd(PERIOD2 VSS) %vd(PERIOD1 VSS) %vd(PERIOD0 VSS)]
+ [clk_d rst_n_d cmp_d period9_d period8_d period7_d period6_d period5_d period4_d period3_d period2_d period1_d period0_d] ctrl_in
.model ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Logic
* The delay stands for the clock-to-output time of a sky130_fd_sc_hd flop at typical.
alogic [clk_d rst_n_d cmp_d period9_d period8_d period7_d period6_d period5_d period4_d period3_d period2_d period1_d period0_d]
+ [sample_d sample_top_d cmp_clk_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d d_half_d
+ y14_d y13_d y12_d y11_d y10_d y9_d y8_d y7_d y6_d y5_d y4_d y3_d y2_d y1_d y0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ count4_d count3_d count2_d count1_d count0_d valid_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tacet_cosim.vvp"] delay=400p

* Outputs
aout [sample_d sample_top_d cmp_clk_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d d_half_d
+ y14_d y13_d y12_d y11_d y10_d y9_d y8_d y7_d y6_d y5_d y4_d y3_d y2_d y1_d y0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ count4_d count3_d count2_d count1_d count0_d valid_d]
+ [%vd(SAMPLE VSS) %vd(SAMPLE_TOP VSS) %vd(CMP_CLK VSS) %vd(D9 VSS) %vd(D8 VSS) %vd(D7 VSS) %vd(D6 VSS)
+ %vd(D5 VSS) %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS) %vd(D_HALF VSS)
+ %vd(Y14 VSS) %vd(Y13 VSS) %vd(Y12 VSS) %vd(Y11 VSS) %vd(Y10 VSS) %vd(Y9 VSS) %vd(Y8 VSS) %vd(Y7 VSS)
+ %vd(Y6 VSS) %vd(Y5 VSS) %vd(Y4 VSS) %vd(Y3 VSS) %vd(Y2 VSS) %vd(Y1 VSS) %vd(Y0 VSS)
+ %vd(CODE9 VSS) %vd(CODE8 VSS) %vd(CODE7 VSS) %vd(CODE6 VSS) %vd(CODE5 VSS) %vd(CODE4 VSS)
+ %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)
+ %vd(COUNT4 VSS) %vd(COUNT3 VSS) %vd(COUNT2 VSS) %vd(COUNT1 VSS) %vd(COUNT0 VSS) %vd(VALID VSS)] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends ctrl
