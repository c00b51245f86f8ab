v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -1200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1200 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -660 0 0 {name=p2 lab=VSS}
C {opin.sym} -1200 -640 0 0 {name=p3 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPA
L=1
W=4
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
C {lab_pin.sym} -280 -370 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -280 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VDD}
T {bias unit 4/1:
4.8 uA at tt} -240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPB
L=1
W=4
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
C {lab_pin.sym} 320 -370 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 320 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=MNA
L=2
W=4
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
C {lab_pin.sym} -280 -180 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -320 -150 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} -280 -120 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 -150 0 1 {name=l12 lab=VSS}
T {moderate inversion} -240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MNB
L=2
W=16
nf=4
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
C {lab_pin.sym} 320 -180 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=NR}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=VSS}
T {K = 4} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=RB
W=1.41
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=NR}
C {lab_pin.sym} 320 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 300 100 0 0 {name=l19 lab=VSS}
T {14 kOhm} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -400 0 0 {name=MSTARTP
L=10
W=0.42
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
C {lab_pin.sym} -1080 -370 0 1 {name=l20 lab=START}
C {lab_pin.sym} -1120 -400 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -1080 -430 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -1080 -400 0 1 {name=l23 lab=VDD}
T {always on, 0.6 to 1.7 uA} -1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -150 0 0 {name=MSTARTK
L=2
W=4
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
C {lab_pin.sym} -1080 -180 0 1 {name=l24 lab=START}
C {lab_pin.sym} -1120 -150 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} -1080 -120 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -1080 -150 0 1 {name=l27 lab=VSS}
T {copies MNA, so it beats the
pull-up once the core runs} -1040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -150 0 0 {name=MSTARTI
L=1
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
C {lab_pin.sym} -680 -180 0 1 {name=l28 lab=PG}
C {lab_pin.sym} -720 -150 0 0 {name=l29 lab=START}
C {lab_pin.sym} -680 -120 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -680 -150 0 1 {name=l31 lab=VSS}
T {source on VSS, not VBN: PG sits
below VBN at ss_cold} -640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=RFILT
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -430 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 800 -370 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=VSS}
T {50 kOhm} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CFILT model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 1200 -370 0 1 {name=l36 lab=VDD}
T {3.9 pF to VDD: 0.8 MHz filter keeps
bias noise out of MTAIL and MOUTP} 1260 -360 0 0 0.2 0.2 {}
C {capa.sym} 1200 -150 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1200 -180 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 1200 -120 0 1 {name=l38 lab=VSS}
T {wire estimate:
VBP to the op-amp} 1260 -110 0 0 0.2 0.2 {}
