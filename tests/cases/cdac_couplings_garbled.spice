* Extracted CDAC netlist with a garbled value, which must not be read
.subckt cdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BT VSS
X0 TOP B9 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 TOP B7 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 TOP B6 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 TOP B5 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 TOP B0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X10 TOP BT sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X11 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 B9 TOP 256.2f
Cw1 TOP B8 1.28e-13
Cw2 B7 TOP 64f
Cw3 B6 TOP 32f
Cw4 B5 TOP 16f
Cw5 B4 TOP 8,0f
Cw6 B3 TOP 4f
Cw7 B2 TOP 2f
Cw8 B1 TOP 1f
Cw9 B0 TOP 0.2f
Cw10 BT TOP 0.5f
Cw11 B9 B8 3f
Cw12 TOP VSS 4f
Cw13 TOP untied_substrate 2.5f
Cw14 TOP
+ untied_substrate 0.5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac
