TACET sample_tg settling: the bus and the array from the opposite reference onto the input

* Options
.option method=gear reltol=1e-5

* Parameters
* sampled_at selects the input: 1 for VREFP, with the array starting at VREFN, and 0 the other way
.param sampled_at=1
.param t_close=10n
.param v_in={vrefn + sampled_at*(vrefp - vrefn)}
.param v_start={vrefp - sampled_at*(vrefp - vrefn)}

* Supplies and references, 10 ohm to 10 nF of board decoupling
VDD vdd 0 {vdd}
VSPAN span 0 {vrefp-vrefn}
Vmid_s mid_s 0 {vmid}
Rmid mid_s vmid 10
Cmid vmid 0 10n

* SAMPLE from a 50 ohm driver with 100 ps edges, then SAMPLE_I and SAMPLE_B as in the SAR
Vsample sample_s 0 pwl(0 0 {t_close} 0 {t_close + 100p} {vdd})
Rsample sample_s sample 50
XBSAMPLE sample 0 0 vdd vdd sample_i sky130_fd_sc_hd__buf_4
XISAMPLE sample_i 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2

* Input, standing for the TIA's output
Vin_s in_s 0 {v_in}
Rin in_s in 100

* DUT
XSAMPLE vdd 0 in bus sample_i sample_b sample_tg

* Load: the bus wire, the eleven dac_switch bus gates in parallel, and the array's 1024
* units with the top plate on VMID
CW_BUS bus 0 20f
RGATES bus plates 30
XC1 vmid plates sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=512
XC2 vmid plates sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=512

* SAR wire estimate
CW_SAMPLE sample_i 0 20f

* Bus and plates as the conversion leaves them
.ic v(bus)={v_start} v(plates)={v_start}

.save v(bus) v(in_s) v(span)

.control
set num_threads=1

* IN at VREFP. SAMPLE rises at 10 ns, and sampling ends 1.125 us later.
tran 100p 1.14u
let lsb = v(span)[0]/1024
let error = abs(v(bus) - v(in_s))/lsb
meas tran error_vrefp_lsb find error at=1.135u
meas tran settled_vrefp when error=0.1 cross=last
set lsb_s = "$&lsb"
set error_vrefp_s = "$&error_vrefp_lsb"
set settled_vrefp_s = "$&settled_vrefp"

* IN at VREFN
alterparam sampled_at=0
reset
tran 100p 1.14u
let error = abs(v(bus) - v(in_s))/$lsb_s
meas tran error_vrefn_lsb find error at=1.135u
meas tran settled_vrefn when error=0.1 cross=last

let settle_vrefp_ns = ($settled_vrefp_s - 10n)*1e9
let settle_vrefn_ns = (settled_vrefn - 10n)*1e9
let error_lsb = max($error_vrefp_s, error_vrefn_lsb)
print settle_vrefp_ns settle_vrefn_ns error_lsb
.endc
.end
