Two resistors and a capacitor on a noise current source, for the noise trace's known answer

Iin 0 out dc 0 ac 1
R1 out 0 10k
R2 out 0 40k
C1 out 0 10p

.control
set filetype=ascii
option sparse
noise v(out) iin lin 1 125k 125k 1
write spot_high.raw all
noise v(out) iin dec 20 1 100meg 1
write total_high.raw all
.endc
.end
