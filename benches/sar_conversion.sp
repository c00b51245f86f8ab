SAR conversion of a fixed input with a hand-made bit sequence

* Include
.include spice/sar.spice

* Options
.option method=gear

* Parameters
.param tck=31.25n
.param tr=0.2n
.param td=0.5n
.param lsb={(vrefp-vrefn)/1024}
* code 469 and a quarter: 0111010101 plus 0.25 LSB
.param vin={vrefn+469.25*lsb}

* Force
VDD vdd 0 {vdd}
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp 10
CREFP vrefp 0 10n
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn 10
CREFN vrefn 0 10n
VMID mid_s 0 {vmid}
RMID mid_s vmid 10
CMID vmid 0 10n
VIN vin_s 0 {vin}
RIN vin_s vin 100

* Logic outputs, edges half a nanosecond after the clock. The bits follow the ideal
* decisions for this input, and each actual decision is printed beside its trial level.
VSAMPLE sample_s 0 pwl(0 {vdd} {36*tck+td} {vdd} {36*tck+td+tr} 0)
VSTOP stop_s 0 pwl(0 {vdd} {35.5*tck+td} {vdd} {35.5*tck+td+tr} 0)
VCLK clk_s 0 pulse(0 {vdd} {36.5*tck+td} {tr} {tr} {tck/2-tr} {tck})
VD9 d9_s 0 pwl(0 0 {36*tck+td} 0 {36*tck+td+tr} {vdd} {37*tck+td} {vdd} {37*tck+td+tr} 0)
VD8 d8_s 0 pwl(0 0 {37*tck+td} 0 {37*tck+td+tr} {vdd})
VD7 d7_s 0 pwl(0 0 {38*tck+td} 0 {38*tck+td+tr} {vdd})
VD6 d6_s 0 pwl(0 0 {39*tck+td} 0 {39*tck+td+tr} {vdd})
VD5 d5_s 0 pwl(0 0 {40*tck+td} 0 {40*tck+td+tr} {vdd} {41*tck+td} {vdd} {41*tck+td+tr} 0)
VD4 d4_s 0 pwl(0 0 {41*tck+td} 0 {41*tck+td+tr} {vdd})
VD3 d3_s 0 pwl(0 0 {42*tck+td} 0 {42*tck+td+tr} {vdd} {43*tck+td} {vdd} {43*tck+td+tr} 0)
VD2 d2_s 0 pwl(0 0 {43*tck+td} 0 {43*tck+td+tr} {vdd})
VD1 d1_s 0 pwl(0 0 {44*tck+td} 0 {44*tck+td+tr} {vdd} {45*tck+td} {vdd} {45*tck+td+tr} 0)
VD0 d0_s 0 pwl(0 0 {45*tck+td} 0 {45*tck+td+tr} {vdd})
VDH dh_s 0 pwl(0 0 {46*tck+td} 0 {46*tck+td+tr} {vdd})
RSAMPLE sample_s sample 100
RSTOP stop_s sample_top 100
RCLK clk_s cmp_clk 100
RD9 d9_s d9 100
RD8 d8_s d8 100
RD7 d7_s d7 100
RD6 d6_s d6 100
RD5 d5_s d5 100
RD4 d4_s d4 100
RD3 d3_s d3 100
RD2 d2_s d2 100
RD1 d1_s d1 100
RD0 d0_s d0 100
RDH dh_s d_half 100

* DUT
XSAR vdd 0 vin vrefp vrefn vmid sample sample_top cmp_clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d_half cmp sar

* Load: one kit flip-flop input
CLOAD cmp 0 2f

.control
set num_threads=1
save v(xsar.top) v(vmid) v(cmp) v(xsar.b9) v(xsar.b0) v(vin) v(xsar.vin_bus) v(vrefp) v(vrefn) v(vdd) i(vdd) i(vrefp) i(vrefn) i(vmid)
tran 20p 1.5625u
let tck = 31.25n
let lsb = 0.9/1024
let res = v(xsar.top) - v(vmid)

* pedestal of the top-plate switch
let ta = 35.5*tck
let tb = 36*tck
meas tran res_a find res at=$&ta
meas tran res_b find res at=$&tb
let pedestal_mv = (res_b - res_a)*1e3
let pedestal_lsb = (res_b - res_a)/lsb
print pedestal_mv pedestal_lsb

* sampled input and MSB settling, 13.5 ns after the switch edges
let tend = 36*tck
meas tran vbus find v(xsar.vin_bus) at=$&tend
meas tran vin_end find v(vin) at=$&tend
let bus_error_lsb = (vbus - vin_end)/lsb
let t1 = 36*tck + 0.5n + 13.5n
let t2 = 37*tck + 0.5n + 13.5n
meas tran b9_up find v(xsar.b9) at=$&t1
meas tran refp_up find v(vrefp) at=$&t1
meas tran b9_dn find v(xsar.b9) at=$&t2
meas tran refn_dn find v(vrefn) at=$&t2
let msb_up_error_lsb = (b9_up - refp_up)/lsb
let msb_down_error_lsb = (b9_dn - refn_dn)/lsb
let t1f = 36.5*tck
let t2f = 37.5*tck
meas tran top1 find res at=$&t1
meas tran top1f find res at=$&t1f
meas tran top2 find res at=$&t2
meas tran top2f find res at=$&t2f
let top_settle1_lsb = (top1 - top1f)/lsb
let top_settle2_lsb = (top2 - top2f)/lsb
print bus_error_lsb msb_up_error_lsb msb_down_error_lsb top_settle1_lsb top_settle2_lsb

* supply and reference energy over the simulated 50 cycles
let tstop = 50*tck
let pvdd = -i(vdd)*v(vdd)[0]
let prefs = -i(vrefp)*v(vrefp) - i(vrefn)*v(vrefn) - i(vmid)*v(vmid)
meas tran e_vdd integ pvdd from=0 to=$&tstop
meas tran e_refs integ prefs from=0 to=$&tstop
let e_vdd_pj = e_vdd*1e12
let e_refs_pj = e_refs*1e12
print e_vdd_pj e_refs_pj

* trial levels and decisions
let k = 0
while k < 14
  let tfire = (36.5 + k)*tck
  let tread = (37 + k)*tck - 0.2n
  meas tran lvl find res at=$&tfire
  meas tran dec find v(cmp) at=$&tread
  let lvl_mv = lvl*1e3
  let lvl_lsb = lvl/lsb
  echo "trial $&k top_minus_vmid_mv = $&lvl_mv ( $&lvl_lsb LSB ) cmp = $&dec"
  let k = k + 1
end
.endc
.end
