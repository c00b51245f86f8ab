* Extracted comparator netlist for the coupling tests: XP 0.5 fF and INN 0.2 fF over their
* mirrors to TAIL, one capacitor split over a continuation line
.subckt comparator VDD VSS INP INN CLK OUTP OUTN
X0 xp INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.39875 pd=3.04 as=0.7975 ps=6.08 w=2.75 l=0.4
X1 xn INN tail VSS sky130_fd_pr__nfet_01v8 ad=0.39875 pd=3.04 as=0.7975 ps=6.08 w=2.75 l=0.4
Cw0 tail xp 2.5f
Cw1 xn tail 2e-15
Cw2 INP tail 0.6f
Cw3 tail INN
+ 8e-16
Cw4 xp xn 0.3f
Cw5 xp VSS 1f
Cw6 INN xp 0.25f
Cw7 tail VSS 3f
Cw8 INN VSS 1.5f
Cw9 INP VSS 1.5f
Cw10 xn xn 4f
.ends
