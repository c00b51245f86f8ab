v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -300 -480 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=CLK}
C {opin.sym} -300 -300 0 1 {name=p6 lab=OUTP}
C {opin.sym} -300 -280 0 1 {name=p7 lab=OUTN}
T {CLK=1 evaluates, CLK=0 precharges TAIL XP XN LP LN to VDD (OUTP OUTN low)} -300 -560 0 0 0.25 0.25 {}
T {OUTP rises when INP > INN} -300 -530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MTAIL
L=0.8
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
C {lab_pin.sym} 320 420 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 320 480 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 320 450 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 280 450 0 0 {name=l4 lab=CLK}
T {tail: long L sets the integration current, about 40 uA at tt} 370 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MINP
L=0.4
W=11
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
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=XP}
C {lab_pin.sym} 20 330 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=INP}
T {input pair 11/0.4 in four fingers, drawn ABBA: 0.36 LSB of noise at tt and 0.29 at ss_cold (extracted).
Its area takes the offset sigma from 7.1 mV (6.5/0.15) to about 3 mV,
and its gate charge lifts the kickback trip point on TOP from 1.8 to 3.3 mV} 70 290 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MINN
L=0.4
W=11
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
C {lab_pin.sym} 620 270 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 620 330 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 620 300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l12 lab=INN}
T {matches MINP} 670 290 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MLATNP
L=0.3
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
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=LP}
C {lab_pin.sym} 20 180 0 1 {name=l14 lab=XP}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l16 lab=LN}
T {latch N 1/0.3: 3 % of its mismatch reaches the input, 0.4 mV sigma (1.3 mV at 1/0.15)} 70 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MLATNN
L=0.3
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
C {lab_pin.sym} 620 120 0 1 {name=l17 lab=LN}
C {lab_pin.sym} 620 180 0 1 {name=l18 lab=XN}
C {lab_pin.sym} 620 150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l20 lab=LP}
T {matches MLATNP} 670 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLATPP
L=0.15
W=1.5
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
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=LP}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=LN}
T {latch P: decision in 2.8 ns at ss_cold with 20 uV in (extracted),
0.5 % of its mismatch reaches the input} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MLATPN
L=0.15
W=1.5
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
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=LN}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=LP}
T {matches MLATPP} 670 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MPRELP
L=0.15
W=0.6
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
C {lab_pin.sym} -280 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -280 30 0 1 {name=l30 lab=LP}
C {lab_pin.sym} -280 0 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l32 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPRELN
L=0.15
W=0.6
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
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l34 lab=LN}
C {lab_pin.sym} 920 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MPREXP
L=0.15
W=0.6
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
C {lab_pin.sym} -280 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -280 230 0 1 {name=l38 lab=XP}
C {lab_pin.sym} -280 200 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -320 200 0 0 {name=l40 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPREXN
L=0.15
W=0.6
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
C {lab_pin.sym} 920 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 920 230 0 1 {name=l42 lab=XN}
C {lab_pin.sym} 920 200 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l44 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MPRETAIL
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 420 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l46 lab=TAIL}
C {lab_pin.sym} 920 450 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 880 450 0 0 {name=l48 lab=CLK}
T {tail precharge: without it the tail node recovers slowly between firings and the first firing of a conversion sees a different input charge} 970 440 0 0 0.18 0.18 {}
T {precharge P: restores XP XN LP LN well within the 15 ns low half} -320 -100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPOP
L=0.15
W=1.0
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
C {lab_pin.sym} 1520 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l50 lab=OUTP}
C {lab_pin.sym} 1520 0 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l52 lab=LP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MNOP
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
C {lab_pin.sym} 1520 120 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 1520 180 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1480 150 0 0 {name=l56 lab=LP}
T {output inverters: one SR latch input each} 1480 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MPON
L=0.15
W=1.0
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
C {lab_pin.sym} 1940 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1940 30 0 1 {name=l58 lab=OUTN}
C {lab_pin.sym} 1940 0 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l60 lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 1920 150 0 0 {name=MNON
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
C {lab_pin.sym} 1940 120 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1940 180 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1940 150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1900 150 0 0 {name=l64 lab=LN}
