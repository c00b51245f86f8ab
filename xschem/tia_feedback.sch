v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIA feedback networks and range switches} -1200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1200 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -640 0 0 {name=p3 lab=IN}
C {iopin.sym} -1200 -620 0 0 {name=p4 lab=OUT}
C {ipin.sym} -1200 -600 0 0 {name=p5 lab=RANGE}
C {sky130_fd_pr/res_high_po.sym} -300 -400 0 0 {name=RHIGH
W=1.41
L=433
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -430 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -300 -370 0 1 {name=l2 lab=NHIGH}
C {lab_pin.sym} -320 -400 0 0 {name=l3 lab=VSS}
T {100 kOhm at tt} -240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -400 0 0 {name=CHIGH model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l4 lab=NHIGH}
C {lab_pin.sym} 100 -370 0 1 {name=l5 lab=OUT}
T {1.17 pF: 1.36 MHz pole} 160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=RLOW
W=1.41
L=42.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -430 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 600 -370 0 1 {name=l7 lab=NLOW}
C {lab_pin.sym} 580 -400 0 0 {name=l8 lab=VSS}
T {10 kOhm at tt} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CLOW model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l9 lab=NLOW}
C {lab_pin.sym} 1000 -370 0 1 {name=l10 lab=OUT}
T {3.55 pF, 3.15 pF
at cap low} 1060 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=MHIGHN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -180 0 1 {name=l11 lab=NHIGH}
C {lab_pin.sym} -320 -150 0 0 {name=l12 lab=RANGE}
C {lab_pin.sym} -280 -120 0 1 {name=l13 lab=IN}
C {lab_pin.sym} -280 -150 0 1 {name=l14 lab=VSS}
T {about 0.4 kOhm
against 100 kOhm} -240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 100 0 0 {name=MHIGHP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 130 0 1 {name=l15 lab=IN}
C {lab_pin.sym} -320 100 0 0 {name=l16 lab=RANGE_B}
C {lab_pin.sym} -280 70 0 1 {name=l17 lab=NHIGH}
C {lab_pin.sym} -280 100 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MLOWN
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -180 0 1 {name=l19 lab=NLOW}
C {lab_pin.sym} 580 -150 0 0 {name=l20 lab=RANGE_B}
C {lab_pin.sym} 620 -120 0 1 {name=l21 lab=IN}
C {lab_pin.sym} 620 -150 0 1 {name=l22 lab=VSS}
T {about 70 ohm: a gain error only,
because IN does not move} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MLOWP
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 580 100 0 0 {name=l24 lab=RANGE}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=NLOW}
C {lab_pin.sym} 620 100 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MINVP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -120 0 1 {name=l27 lab=RANGE_B}
C {lab_pin.sym} 1380 -150 0 0 {name=l28 lab=RANGE}
C {lab_pin.sym} 1420 -180 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1420 -150 0 1 {name=l30 lab=VDD}
T {RANGE inverter} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MINVN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 70 0 1 {name=l31 lab=RANGE_B}
C {lab_pin.sym} 1380 100 0 0 {name=l32 lab=RANGE}
C {lab_pin.sym} 1420 130 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l34 lab=VSS}
C {capa.sym} -700 -150 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} -700 -180 0 0 {name=l35 lab=IN}
C {lab_pin.sym} -700 -120 0 1 {name=l36 lab=VSS}
T {wire estimate:
IN to both switches} -640 -110 0 0 0.2 0.2 {}
C {capa.sym} -700 100 0 0 {name=CW2
m=1
value=20f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} -700 70 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} -700 130 0 1 {name=l38 lab=VSS}
T {wire estimate} -640 140 0 0 0.2 0.2 {}
