* TACET SAR, bottom-plate sampled

.subckt sar VDD VSS VIN VREFP VREFN VMID SAMPLE SAMPLE_TOP CMP_CLK D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D_HALF CMP

* Control inputs from the logic, and SAMPLE_B for the sampling switch
XBSAMPLE SAMPLE VSS VSS VDD VDD SAMPLE_I sky130_fd_sc_hd__buf_4
XISAMPLE SAMPLE_I VSS VSS VDD VDD SAMPLE_B sky130_fd_sc_hd__inv_2
XBTOP SAMPLE_TOP VSS VSS VDD VDD SAMPLE_TOP_I sky130_fd_sc_hd__buf_1
XBCLK CMP_CLK VSS VSS VDD VDD CLK_I sky130_fd_sc_hd__clkbuf_2
XBD9 D9 VSS VSS VDD VDD D9_I sky130_fd_sc_hd__buf_1
XBD8 D8 VSS VSS VDD VDD D8_I sky130_fd_sc_hd__buf_1
XBD7 D7 VSS VSS VDD VDD D7_I sky130_fd_sc_hd__buf_1
XBD6 D6 VSS VSS VDD VDD D6_I sky130_fd_sc_hd__buf_1
XBD5 D5 VSS VSS VDD VDD D5_I sky130_fd_sc_hd__buf_1
XBD4 D4 VSS VSS VDD VDD D4_I sky130_fd_sc_hd__buf_1
XBD3 D3 VSS VSS VDD VDD D3_I sky130_fd_sc_hd__buf_1
XBD2 D2 VSS VSS VDD VDD D2_I sky130_fd_sc_hd__buf_1
XBD1 D1 VSS VSS VDD VDD D1_I sky130_fd_sc_hd__buf_1
XBD0 D0 VSS VSS VDD VDD D0_I sky130_fd_sc_hd__buf_1
XBDH D_HALF VSS VSS VDD VDD D_HALF_I sky130_fd_sc_hd__buf_1

* Sampling switch onto the bus
XSAMPLE VDD VSS VIN VIN_BUS SAMPLE_I SAMPLE_B sample_tg

* Bottom-plate switches, VDD VSS BUS VUP VLO SAMPLE D OUT
XS9 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D9_I B9 dac_switch
XS8 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D8_I B8 dac_switch
XS7 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D7_I B7 dac_switch
XS6 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D6_I B6 dac_switch
XS5 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D5_I B5 dac_switch
XS4 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D4_I B4 dac_switch
XS3 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D3_I B3 dac_switch
XS2 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D2_I B2 dac_switch
XS1 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D1_I B1 dac_switch
XS0 VDD VSS VIN_BUS VREFP VREFN SAMPLE_I D0_I B0 dac_switch
XST VDD VSS VIN_BUS VMID VREFN SAMPLE_I D_HALF_I BT dac_switch

* Array and top plate
XDAC TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VSS cdac
XRESET VDD VSS TOP VMID SAMPLE_TOP_I top_switch

* Decision, TOP on INN so that CMP=1 means VIN above the DAC level, held through precharge
* by an SR latch of two kit NOR gates
XCMP VDD VSS VMID TOP CLK_I OUTP OUTN comparator
XNORQ OUTN QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nor2_1
XNORQB OUTP Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nor2_1
XBCMP Q VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2

* Wire estimates (the array's own TOP routing is inside cdac)
CW_TOP TOP VSS 5f
CW_BUS VIN_BUS VSS 15f
CW_B9 B9 VSS 30f
CW_B8 B8 VSS 15f
CW_REFP VREFP VSS 20f
CW_REFN VREFN VSS 20f
CW_MID VMID VSS 20f
CW_SAMPLE SAMPLE_I VSS 20f
CW_CLK CLK_I VSS 5f
.ends sar
