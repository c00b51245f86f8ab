v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIA op-amp} -1200 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1200 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -1200 -620 0 0 {name=p4 lab=INN}
C {opin.sym} -1200 -600 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1200 -580 0 0 {name=p6 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MTAIL
L=1
W=48
nf=12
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
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {12 bias units: 57 uA at tt} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -150 0 0 {name=MINN
L=1
W=240
nf=24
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
C {lab_pin.sym} -280 -120 0 1 {name=l5 lab=D1}
C {lab_pin.sym} -320 -150 0 0 {name=l6 lab=INN}
C {lab_pin.sym} -280 -180 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -280 -150 0 1 {name=l8 lab=VDD}
T {lvt 240/1: gm1 0.48 mS at tt, and a
quarter of 60/1's flicker power. Well on
VDD lifts TAIL, which the drains need at fs_hot} -240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MINP
L=1
W=240
nf=24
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
C {lab_pin.sym} 320 -120 0 1 {name=l9 lab=X}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 320 -180 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=VDD}
T {matches MINN} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=MLOAD1
L=1
W=96
nf=16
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
C {lab_pin.sym} -280 70 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -320 100 0 0 {name=l14 lab=D1}
C {lab_pin.sym} -280 130 0 1 {name=l15 lab=S1}
C {lab_pin.sym} -280 100 0 1 {name=l16 lab=VSS}
T {lvt 96/1: the Vgs of 48/1 at twice the current,
so D1 stays low for MINN at fs_hot} -240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MLOAD2
L=1
W=96
nf=16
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
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=X}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=S2}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=VSS}
T {matches MLOAD1} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -280 350 0 0 {name=RDEG1
W=1.41
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -280 320 0 0 {name=l21 lab=S1}
C {lab_pin.sym} -280 380 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -300 350 0 0 {name=l23 lab=VSS}
T {3.5 kOhm: drops 0.1 V at tt, so D1
stays low for MINN at fs_hot} -220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 350 0 0 {name=RDEG2
W=1.41
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 320 0 0 {name=l24 lab=S2}
C {lab_pin.sym} 320 380 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 300 350 0 0 {name=l26 lab=VSS}
T {matches RDEG1} 380 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MOUTN
L=0.5
W=240
nf=24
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
C {lab_pin.sym} 1220 70 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1180 100 0 0 {name=l28 lab=X}
C {lab_pin.sym} 1220 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l30 lab=VSS}
T {240/0.5: gm2 4.3 mS at tt, and X
low enough for MINP at fs_hot} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MOUTP
L=1
W=184
nf=46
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
C {lab_pin.sym} 1220 -370 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 1180 -400 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l34 lab=VDD}
T {46 bias units: 155 uA at ss_cold,
twice the 75 uA full scale} 1260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -150 0 0 {name=RZ
W=1.41
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -180 0 0 {name=l35 lab=X}
C {lab_pin.sym} 800 -120 0 1 {name=l36 lab=Z}
C {lab_pin.sym} 780 -150 0 0 {name=l37 lab=VSS}
T {0.97 kOhm, above 1/gm2 at full scale: zero
stays in the LHP. Its noise reaches OUT above
the loop's crossover, so it is kept small} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CC model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l38 lab=Z}
C {lab_pin.sym} 800 130 0 1 {name=l39 lab=OUT}
T {6.3 pF: gm1/Cc and both crossovers as with
the 60/1 pair, so the sampled noise falls} 860 140 0 0 0.2 0.2 {}
C {capa.sym} -700 100 0 0 {name=CW1
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} -700 70 0 0 {name=l40 lab=D1}
C {lab_pin.sym} -700 130 0 1 {name=l41 lab=VSS}
T {wire estimate} -640 140 0 0 0.2 0.2 {}
C {capa.sym} -700 350 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} -700 320 0 0 {name=l42 lab=X}
C {lab_pin.sym} -700 380 0 1 {name=l43 lab=VSS}
T {wire estimate} -640 390 0 0 0.2 0.2 {}
C {capa.sym} -700 -150 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} -700 -180 0 0 {name=l44 lab=TAIL}
C {lab_pin.sym} -700 -120 0 1 {name=l45 lab=VSS}
T {wire estimate} -640 -110 0 0 0.2 0.2 {}
C {capa.sym} 1600 100 0 0 {name=CW4
m=1
value=20f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1600 70 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 1600 130 0 1 {name=l47 lab=VSS}
T {wire estimate} 1660 140 0 0 0.2 0.2 {}
