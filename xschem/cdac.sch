v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary CDAC, bottom-plate sampled} -200 -300 0 0 0.4 0.4 {}
T {cap_mim_m3_1 1x1 um units (2.65 fF at tt), each its own instance so each gets its own mismatch draw} -200 -250 0 0 0.25 0.25 {}
T {c0 (capm) on TOP keeps the comparator node off the m3 plate's substrate capacitance} -200 -225 0 0 0.25 0.25 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=B9}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=B8}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=B7}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=B6}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=B5}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=B4}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=B3}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=B2}
C {iopin.sym} -200 0 0 0 {name=p10 lab=B1}
C {iopin.sym} -200 20 0 0 {name=p11 lab=B0}
C {iopin.sym} -200 40 0 0 {name=p12 lab=BT}
C {iopin.sym} -200 60 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=XC9[511:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=lt0 lab=TOP}
C {lab_pin.sym} 100 30 0 0 {name=lb0 lab=B9}
T {512} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=XC8[255:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=lt1 lab=TOP}
C {lab_pin.sym} 200 30 0 0 {name=lb1 lab=B8}
T {256} 210 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=XC7[127:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=lt2 lab=TOP}
C {lab_pin.sym} 300 30 0 0 {name=lb2 lab=B7}
T {128} 310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=XC6[63:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=lt3 lab=TOP}
C {lab_pin.sym} 400 30 0 0 {name=lb3 lab=B6}
T {64} 410 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=XC5[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lt4 lab=TOP}
C {lab_pin.sym} 500 30 0 0 {name=lb4 lab=B5}
T {32} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=XC4[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lt5 lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=lb5 lab=B4}
T {16} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=XC3[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lt6 lab=TOP}
C {lab_pin.sym} 700 30 0 0 {name=lb6 lab=B3}
T {8} 710 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=XC2[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=lt7 lab=TOP}
C {lab_pin.sym} 800 30 0 0 {name=lb7 lab=B2}
T {4} 810 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=XC1[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=lt8 lab=TOP}
C {lab_pin.sym} 900 30 0 0 {name=lb8 lab=B1}
T {2} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=XC0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=lt9 lab=TOP}
C {lab_pin.sym} 1000 30 0 0 {name=lb9 lab=B0}
T {1} 1010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=XCT model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=lt10 lab=TOP}
C {lab_pin.sym} 1100 30 0 0 {name=lb10 lab=BT}
T {1} 1110 -10 0 0 0.2 0.2 {}
