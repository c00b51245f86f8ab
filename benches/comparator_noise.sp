Comparator input-referred noise, estimated from .noise

* A transient gives the integration time T, from the tail node passing the input level to
* the latch nodes falling by a tenth of the supply, and the pair's drain voltage half way.
* The .noise point holds CLK high, XP XN at that voltage and LP LN at VDD through 1 H
* inductors (3 MOhm at 500 kHz), so the pair carries its integration current. Its
* input-referred density is weighted by sinc^2(pi f T) and integrated from 500 kHz, since
* slower noise is common to the 18 repeat firings of a conversion and acts as an offset.
* Device noise is silent in the transient, so sigma_lsb is an estimate from .noise.

* Options
.option method=gear

* Force
VDD vdd 0 {vdd}
VSS vss 0 0
VSPAN span 0 {vrefp-vrefn}
VMID mid_s 0 {vmid}
RMID mid_s inp 10
VDIFF inn_s mid_s dc 0 ac 1
RINN inn_s inn 10
VCLK clk_s 0 dc 0 pulse(0 {vdd} 2n 0.1n 0.1n 15.4n 31.25n)
RCLK clk_s clk_in 100
XBUF clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* DUT and its load
XCMP vdd vss inp inn clk outp outn comparator
XNORQ outn qb 0 0 vdd vdd q sky130_fd_sc_hd__nor2_1
XNORQB outp q 0 0 vdd vdd qb sky130_fd_sc_hd__nor2_1
CLOAD q 0 2f

* Integration point, inert in the transient
VHOLD xhold 0 {vdd}
LXP xcmp.xp xhold 1
LXN xcmp.xn xhold 1
LLP xcmp.lp vdd 1
LLN xcmp.ln vdd 1

.control
set num_threads=1

* integration time, INN 20 uV below INP
alter vdiff dc = -20u
tran 2p 33n
let xcm = (v(xcmp.xp) + v(xcmp.xn))/2
let lcm = (v(xcmp.lp) + v(xcmp.ln))/2
let vth = 0.5*v(vdd)
let vlatch = 0.9*v(vdd)
meas tran t_clk when v(clk)=vth rise=1
meas tran t_start when v(xcmp.tail)=v(inp) fall=1
meas tran t_end when lcm=vlatch fall=1
let outsum = v(outp) + v(outn)
meas tran t_dec when outsum=vth rise=1
let t_int = t_end - t_start
let t_mid = (t_start + t_end)/2
meas tran v_xmid find xcm at=t_mid
let ivdd = -i(vdd)
meas tran q_firing integ ivdd from=1n to=32.25n
let t_int_ns = t_int*1e9
let decision_ns = (t_dec - t_clk)*1e9
let firing_energy_pj = q_firing*v(vdd)[0]*1e12
print t_int_ns v_xmid decision_ns firing_energy_pj
let vdd_now = v(vdd)[0]
let lsb = v(span)[0]/1024
set t_int_s = "$&t_int"
set v_xmid_s = "$&v_xmid"
set vdd_s = "$&vdd_now"
set lsb_s = "$&lsb"

* integration point: CLK held high, inputs balanced
alter vclk dc = $vdd_s
alter vdiff dc = 0
alter vhold dc = $v_xmid_s
op
let i_pair_ua = i(vss)*1e6
print i_pair_ua

* input-referred density, weighted and integrated
noise v(xcmp.xp, xcmp.xn) vdiff dec 20 500k 100g
setplot noise1
let f = frequency
let x = pi*f*$t_int_s
let weighted = inoise_spectrum^2*(sin(x)/x)^2
let n = length(f)
let variance = 0
let k = 1
while k < n
  let variance = variance + 0.5*(weighted[k] + weighted[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let sigma_uv = sqrt(variance)*1e6
let sigma_lsb = sqrt(variance)/$lsb_s
print sigma_uv sigma_lsb
.endc
.end
