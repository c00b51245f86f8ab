v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch on the comparator outputs} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=S}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=R}
C {opin.sym} -300 -320 0 1 {name=p5 lab=Q}
C {opin.sym} -300 -300 0 1 {name=p6 lab=QB}
T {Cross-coupled NOR pair: S sets Q, R resets it, both low hold the decision through precharge} -300 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPQ1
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
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=Q_S1}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPQ2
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
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=Q_S1}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=Q}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l8 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNQ1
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
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=R}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNQ2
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
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 20 180 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l16 lab=QB}
T {minimum size, loads are one kit buffer and the other NOR} -20 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MPQB1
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
C {lab_pin.sym} 440 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 440 -270 0 1 {name=l18 lab=QB_S1}
C {lab_pin.sym} 440 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 400 -300 0 0 {name=l20 lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 420 -150 0 0 {name=MPQB2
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
C {lab_pin.sym} 440 -180 0 1 {name=l21 lab=QB_S1}
C {lab_pin.sym} 440 -120 0 1 {name=l22 lab=QB}
C {lab_pin.sym} 440 -150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 400 -150 0 0 {name=l24 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNQB1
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
C {lab_pin.sym} 440 -30 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 440 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l28 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 420 150 0 0 {name=MNQB2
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
C {lab_pin.sym} 440 120 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 440 180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 440 150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 400 150 0 0 {name=l32 lab=Q}
C {capa.sym} 0 500 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=VSS}
T {wire estimate} 30 490 0 0 0.18 0.18 {}
C {capa.sym} 200 500 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 200 470 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 200 530 0 0 {name=l36 lab=VSS}
