TACET top_switch pedestal: TOP - VMID on the array half a cycle after SAMPLE_TOP falls

* Options
.option method=gear reltol=1e-4

* Parameters
* sampled_at selects the bottom plates' level: 0 for VREFN, 1 for VREFP
.param sampled_at=0
.param t_open=10n

* Supplies and references, 10 ohm to 10 nF of board decoupling
VDD vdd 0 {vdd}
VSPAN span 0 {vrefp-vrefn}
Vmid_s mid_s 0 {vmid}
Rmid mid_s vmid 10
Cmid vmid 0 10n

* SAMPLE_TOP from a 50 ohm driver with 100 ps edges, through the SAR's kit buffer
Vsample_top sample_top_s 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 100p} 0)
Rsample_top sample_top_s sample_top 50
XBTOP sample_top 0 0 vdd vdd sample_top_i sky130_fd_sc_hd__buf_1

* DUT
XRESET vdd 0 top vmid sample_top_i top_switch

* Array: 1024 units of 1 um, bottom plates on the sampled input through 100 ohm
Vin_s in_s 0 {vrefn + sampled_at*(vrefp - vrefn)}
Rin in_s plates 100
XC1 top plates sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=512
XC2 top plates sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=512

* Comparator's input device on TOP, its drain and tail precharged to VDD while sampling
XMINN vdd top vdd 0 sky130_fd_pr__nfet_01v8 L=0.4 W=11 nf=4 ad=1.595 as=2.3925 pd=12.16 ps=18.24
+ nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0 mult=1 m=1

* SAR wire estimates
CW_TOP top 0 5f
CW_SAMPLE_TOP sample_top_i 0 5f

.save v(top) v(vmid) v(span)

.control
set num_threads=1

* Sampled input at VREFN. TOP is read half a cycle after SAMPLE_TOP falls at 10 ns,
* where SAMPLE would fall and the plates move.
tran 5p 26n
let pedestal = v(top) - v(vmid)
meas tran top_vrefn_v find pedestal at=25.625n
let lsb = v(span)[0]/1024
set lsb_s = "$&lsb"
set top_vrefn_s = "$&top_vrefn_v"

* Sampled input at VREFP
alterparam sampled_at=1
reset
tran 5p 26n
let pedestal = v(top) - v(vmid)
meas tran top_vrefp_v find pedestal at=25.625n

let pedestal_vrefn_mv = $top_vrefn_s*1e3
let pedestal_vrefp_mv = top_vrefp_v*1e3
let pedestal_vrefn_lsb = $top_vrefn_s/$lsb_s
let pedestal_vrefp_lsb = top_vrefp_v/$lsb_s
let pedestal_shift_lsb = pedestal_vrefp_lsb - pedestal_vrefn_lsb
let pedestal_lsb = max(abs(pedestal_vrefn_lsb), abs(pedestal_vrefp_lsb))
print pedestal_vrefn_mv pedestal_vrefp_mv pedestal_vrefn_lsb pedestal_vrefp_lsb pedestal_shift_lsb pedestal_lsb
.endc
.end
