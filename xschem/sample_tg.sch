v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling switch} -200 -260 0 0 0.4 0.4 {}
T {lvt N 12/0.15 and P 24/0.35: 1.0 kOhm at worst (mid-span, ss_cold)} 40 -170 0 0 0.2 0.2 {}
T {standard devices were 150 kOhm at 0.85 V at ss_cold} 40 30 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=IN}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=SAMPLE}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=SAMPLE_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 1 0 {name=MN
L=0.15
W=12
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
C {lab_pin.sym} 0 -140 0 0 {name=l1 lab=SAMPLE}
C {lab_pin.sym} -30 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 30 -100 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 0 -100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 20 3 0 {name=MP
L=0.35
W=24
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
C {lab_pin.sym} 0 40 0 0 {name=l5 lab=SAMPLE_B}
C {lab_pin.sym} -30 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 30 0 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 0 0 0 0 {name=l8 lab=VDD}
