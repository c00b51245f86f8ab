v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC bottom-plate switch} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=BUS}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=VUP}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=VLO}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=SAMPLE}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=D}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=OUT}
T {Break before make: each switch is enabled only while the other two gate signals are low} -300 -560 0 0 0.25 0.25 {}
T {Logic at minimum size, drivers sized for the switch gates} -300 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPSB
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
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=SAMPLE_B}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=SAMPLE}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MNSB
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
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=SAMPLE_B}
C {lab_pin.sym} 20 -120 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l8 lab=SAMPLE}
T {minimum size} -20 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MPDB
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
C {lab_pin.sym} 440 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 440 -270 0 1 {name=l10 lab=D_B}
C {lab_pin.sym} 440 -300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 400 -300 0 0 {name=l12 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 420 -150 0 0 {name=MNDB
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
C {lab_pin.sym} 440 -180 0 1 {name=l13 lab=D_B}
C {lab_pin.sym} 440 -120 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 440 -150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 400 -150 0 0 {name=l16 lab=D}
T {minimum size} 400 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MPBEN1
L=0.15
W=1.26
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
C {lab_pin.sym} 860 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 860 -270 0 1 {name=l18 lab=BEN_S1}
C {lab_pin.sym} 860 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=SAMPLE_B}
C {sky130_fd_pr/pfet_01v8.sym} 840 -150 0 0 {name=MPBEN2
L=0.15
W=1.26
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
C {lab_pin.sym} 860 -180 0 1 {name=l21 lab=BEN_S1}
C {lab_pin.sym} 860 -120 0 1 {name=l22 lab=BEN_S2}
C {lab_pin.sym} 860 -150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -150 0 0 {name=l24 lab=UP_ON}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPBEN3
L=0.15
W=1.26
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
C {lab_pin.sym} 860 -30 0 1 {name=l25 lab=BEN_S2}
C {lab_pin.sym} 860 30 0 1 {name=l26 lab=BUS_EN}
C {lab_pin.sym} 860 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=DN_ON}
C {sky130_fd_pr/nfet_01v8.sym} 840 150 0 0 {name=MNBEN1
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
C {lab_pin.sym} 860 120 0 1 {name=l29 lab=BUS_EN}
C {lab_pin.sym} 860 180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 860 150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=l32 lab=SAMPLE_B}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MNBEN2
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
C {lab_pin.sym} 860 270 0 1 {name=l33 lab=BUS_EN}
C {lab_pin.sym} 860 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 860 300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=UP_ON}
C {sky130_fd_pr/nfet_01v8.sym} 840 450 0 0 {name=MNBEN3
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
C {lab_pin.sym} 860 420 0 1 {name=l37 lab=BUS_EN}
C {lab_pin.sym} 860 480 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 860 450 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 450 0 0 {name=l40 lab=DN_ON}
T {bus request, minimum size} 820 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MPBOFF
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
C {lab_pin.sym} 1280 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1280 -270 0 1 {name=l42 lab=BUS_OFF}
C {lab_pin.sym} 1280 -300 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1240 -300 0 0 {name=l44 lab=BUS_EN}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -150 0 0 {name=MNBOFF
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -180 0 1 {name=l45 lab=BUS_OFF}
C {lab_pin.sym} 1280 -120 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1280 -150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1240 -150 0 0 {name=l48 lab=BUS_EN}
T {drives the bus PMOS} 1240 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MPBON
L=0.15
W=1.3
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
C {lab_pin.sym} 1700 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1700 -270 0 1 {name=l50 lab=BUS_ON}
C {lab_pin.sym} 1700 -300 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1660 -300 0 0 {name=l52 lab=BUS_OFF}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -150 0 0 {name=MNBON
L=0.15
W=0.65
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
C {lab_pin.sym} 1700 -180 0 1 {name=l53 lab=BUS_ON}
C {lab_pin.sym} 1700 -120 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1700 -150 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1660 -150 0 0 {name=l56 lab=BUS_OFF}
T {bus N gate and two NOR inputs} 1660 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MPCV1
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
C {lab_pin.sym} 2120 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2120 -270 0 1 {name=l58 lab=CV_S1}
C {lab_pin.sym} 2120 -300 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l60 lab=SAMPLE}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=MPCV2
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
C {lab_pin.sym} 2120 -180 0 1 {name=l61 lab=CV_S1}
C {lab_pin.sym} 2120 -120 0 1 {name=l62 lab=CONV}
C {lab_pin.sym} 2120 -150 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2080 -150 0 0 {name=l64 lab=BUS_ON}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNCV1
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
C {lab_pin.sym} 2120 -30 0 1 {name=l65 lab=CONV}
C {lab_pin.sym} 2120 30 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l68 lab=SAMPLE}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MNCV2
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
C {lab_pin.sym} 2120 120 0 1 {name=l69 lab=CONV}
C {lab_pin.sym} 2120 180 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2080 150 0 0 {name=l72 lab=BUS_ON}
T {conversion and bus gate off, minimum size} 2080 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -300 0 0 {name=MPHD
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
C {lab_pin.sym} 2540 -330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2540 -270 0 1 {name=l74 lab=HOLD}
C {lab_pin.sym} 2540 -300 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2500 -300 0 0 {name=l76 lab=CONV}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -150 0 0 {name=MNHD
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
C {lab_pin.sym} 2540 -180 0 1 {name=l77 lab=HOLD}
C {lab_pin.sym} 2540 -120 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2540 -150 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2500 -150 0 0 {name=l80 lab=CONV}
T {minimum size} 2500 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -300 0 0 {name=MPUEN1
L=0.15
W=1.26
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
C {lab_pin.sym} 2960 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2960 -270 0 1 {name=l82 lab=UEN_S1}
C {lab_pin.sym} 2960 -300 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2920 -300 0 0 {name=l84 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -150 0 0 {name=MPUEN2
L=0.15
W=1.26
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
C {lab_pin.sym} 2960 -180 0 1 {name=l85 lab=UEN_S1}
C {lab_pin.sym} 2960 -120 0 1 {name=l86 lab=UEN_S2}
C {lab_pin.sym} 2960 -150 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2920 -150 0 0 {name=l88 lab=D_B}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MPUEN3
L=0.15
W=1.26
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
C {lab_pin.sym} 2960 -30 0 1 {name=l89 lab=UEN_S2}
C {lab_pin.sym} 2960 30 0 1 {name=l90 lab=UP_EN}
C {lab_pin.sym} 2960 0 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2920 0 0 0 {name=l92 lab=DN_ON}
C {sky130_fd_pr/nfet_01v8.sym} 2940 150 0 0 {name=MNUEN1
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
C {lab_pin.sym} 2960 120 0 1 {name=l93 lab=UP_EN}
C {lab_pin.sym} 2960 180 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2960 150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2920 150 0 0 {name=l96 lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 2940 300 0 0 {name=MNUEN2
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
C {lab_pin.sym} 2960 270 0 1 {name=l97 lab=UP_EN}
C {lab_pin.sym} 2960 330 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2960 300 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2920 300 0 0 {name=l100 lab=D_B}
C {sky130_fd_pr/nfet_01v8.sym} 2940 450 0 0 {name=MNUEN3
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
C {lab_pin.sym} 2960 420 0 1 {name=l101 lab=UP_EN}
C {lab_pin.sym} 2960 480 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 2960 450 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2920 450 0 0 {name=l104 lab=DN_ON}
T {upper request, minimum size} 2920 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -300 0 0 {name=MPUOFF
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
C {lab_pin.sym} 3380 -330 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 3380 -270 0 1 {name=l106 lab=UP_OFF}
C {lab_pin.sym} 3380 -300 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3340 -300 0 0 {name=l108 lab=UP_EN}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -150 0 0 {name=MNUOFF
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -180 0 1 {name=l109 lab=UP_OFF}
C {lab_pin.sym} 3380 -120 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3380 -150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3340 -150 0 0 {name=l112 lab=UP_EN}
T {drives the upper PMOS} 3340 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 -300 0 0 {name=MPUON
L=0.15
W=1.3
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
C {lab_pin.sym} 3800 -330 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 3800 -270 0 1 {name=l114 lab=UP_ON}
C {lab_pin.sym} 3800 -300 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 3760 -300 0 0 {name=l116 lab=UP_OFF}
C {sky130_fd_pr/nfet_01v8.sym} 3780 -150 0 0 {name=MNUON
L=0.15
W=0.65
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
C {lab_pin.sym} 3800 -180 0 1 {name=l117 lab=UP_ON}
C {lab_pin.sym} 3800 -120 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 3800 -150 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3760 -150 0 0 {name=l120 lab=UP_OFF}
T {upper N gate and two NOR inputs} 3760 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MPDEN1
L=0.15
W=1.26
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
C {lab_pin.sym} 4220 -330 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 4220 -270 0 1 {name=l122 lab=DEN_S1}
C {lab_pin.sym} 4220 -300 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 4180 -300 0 0 {name=l124 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -150 0 0 {name=MPDEN2
L=0.15
W=1.26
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
C {lab_pin.sym} 4220 -180 0 1 {name=l125 lab=DEN_S1}
C {lab_pin.sym} 4220 -120 0 1 {name=l126 lab=DEN_S2}
C {lab_pin.sym} 4220 -150 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 4180 -150 0 0 {name=l128 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MPDEN3
L=0.15
W=1.26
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
C {lab_pin.sym} 4220 -30 0 1 {name=l129 lab=DEN_S2}
C {lab_pin.sym} 4220 30 0 1 {name=l130 lab=DN_EN}
C {lab_pin.sym} 4220 0 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l132 lab=UP_ON}
C {sky130_fd_pr/nfet_01v8.sym} 4200 150 0 0 {name=MNDEN1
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
C {lab_pin.sym} 4220 120 0 1 {name=l133 lab=DN_EN}
C {lab_pin.sym} 4220 180 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 4220 150 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 4180 150 0 0 {name=l136 lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MNDEN2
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
C {lab_pin.sym} 4220 270 0 1 {name=l137 lab=DN_EN}
C {lab_pin.sym} 4220 330 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 4220 300 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 4180 300 0 0 {name=l140 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 4200 450 0 0 {name=MNDEN3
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
C {lab_pin.sym} 4220 420 0 1 {name=l141 lab=DN_EN}
C {lab_pin.sym} 4220 480 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 4220 450 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 4180 450 0 0 {name=l144 lab=UP_ON}
T {lower request, minimum size} 4180 -395 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4620 -300 0 0 {name=MPDOFF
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
C {lab_pin.sym} 4640 -330 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 4640 -270 0 1 {name=l146 lab=DN_OFF}
C {lab_pin.sym} 4640 -300 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 4600 -300 0 0 {name=l148 lab=DN_EN}
C {sky130_fd_pr/nfet_01v8.sym} 4620 -150 0 0 {name=MNDOFF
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
C {lab_pin.sym} 4640 -180 0 1 {name=l149 lab=DN_OFF}
C {lab_pin.sym} 4640 -120 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 4640 -150 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4600 -150 0 0 {name=l152 lab=DN_EN}
T {minimum size} 4600 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 -300 0 0 {name=MPDON
L=0.15
W=1.3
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
C {lab_pin.sym} 5060 -330 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 5060 -270 0 1 {name=l154 lab=DN_ON}
C {lab_pin.sym} 5060 -300 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 5020 -300 0 0 {name=l156 lab=DN_OFF}
C {sky130_fd_pr/nfet_01v8.sym} 5040 -150 0 0 {name=MNDON
L=0.15
W=0.65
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
C {lab_pin.sym} 5060 -180 0 1 {name=l157 lab=DN_ON}
C {lab_pin.sym} 5060 -120 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 5060 -150 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 5020 -150 0 0 {name=l160 lab=DN_OFF}
T {lower N gate and two NOR inputs} 5020 -395 0 0 0.18 0.18 {}
T {Switches} -20 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MBN
L=0.15
W=8
nf=4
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
C {lab_pin.sym} 20 670 0 1 {name=l161 lab=OUT}
C {lab_pin.sym} 20 730 0 1 {name=l162 lab=BUS}
C {lab_pin.sym} 20 700 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l164 lab=BUS_ON}
T {bus gate N (lvt): carries the low half of the 0.40 V to 1.30 V bus} 70 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MBP
L=0.35
W=16
nf=4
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
C {lab_pin.sym} 20 870 0 1 {name=l165 lab=BUS}
C {lab_pin.sym} 20 930 0 1 {name=l166 lab=OUT}
C {lab_pin.sym} 20 900 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l168 lab=BUS_OFF}
T {bus gate P (lvt, L=0.35 minimum): upper half, the pair is 1.5 kOhm at worst (0.85 V, ss_cold)} 70 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=MUN
L=0.15
W=4
nf=2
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
C {lab_pin.sym} 720 670 0 1 {name=l169 lab=OUT}
C {lab_pin.sym} 720 730 0 1 {name=l170 lab=VUP}
C {lab_pin.sym} 720 700 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 680 700 0 0 {name=l172 lab=UP_ON}
T {upper N (lvt): helps the P carry VMID (0.85 V) for the terminating unit, where the P has little gate drive left} 770 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=MUP
L=0.35
W=28
nf=4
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
C {lab_pin.sym} 720 870 0 1 {name=l173 lab=VUP}
C {lab_pin.sym} 720 930 0 1 {name=l174 lab=OUT}
C {lab_pin.sym} 720 900 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 680 900 0 0 {name=l176 lab=UP_OFF}
T {upper P (lvt): 28 um to return TOP after a firing as fast as the lower N does, which keeps the trip point at code 512 level with the other codes (210 Ohm to VREFP at ss_cold)} 770 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MDN
L=0.15
W=5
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
C {lab_pin.sym} 1420 670 0 1 {name=l177 lab=OUT}
C {lab_pin.sym} 1420 730 0 1 {name=l178 lab=VLO}
C {lab_pin.sym} 1420 700 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l180 lab=DN_ON}
T {lower N: about 330 Ohm to VREFN (0.40 V) at ss_cold, tau 0.6 ns on the MSB} 1470 690 0 0 0.18 0.18 {}
