v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDAC top-plate reset switch} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=TOP}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=VMID}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=SAMPLE_TOP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPST
L=0.15
W=0.84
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
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=SAMPLE_TOP_B}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=SAMPLE_TOP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MNST
L=0.15
W=0.42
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
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=SAMPLE_TOP_B}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l8 lab=SAMPLE_TOP}
T {P gate, minimum size} -20 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VMID}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=SAMPLE_TOP}
T {lvt N: VMID is 0.85 V, too high for a standard device at ss_cold. 2 um: about 10 kOhm with the P at ss_cold, 35 ns on the array} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VMID}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=TOP}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=SAMPLE_TOP_B}
T {lvt P, equal width so its charge partly cancels the N's at turn-off} 670 -10 0 0 0.18 0.18 {}
