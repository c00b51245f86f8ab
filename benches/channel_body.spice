* TACET channel bench body: 10/50/90 % of high-range full scale at P clock cycles a conversion,
* transistor channel with the logic in cosim

* Include
.include ../spice/tacet.spice

* Parameters
.param vdd=1.8 vrefp=1.3 vrefn=0.4 vmid=0.85
.param tclk=31.25n ifs=8u
.param tconv={period*tclk}
.param i10={0.1*ifs} i50={0.5*ifs} i90={0.9*ifs}

* Supplies and references: 10 ohm to a 10 nF board decoupler
Vvdd vdd 0 {vdd}
Vrefp_s refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Crefp vrefp 0 10n
Vrefn_s refn_s 0 {vrefn}
Rrefn refn_s vrefn 10
Crefn vrefn 0 10n
Rrefn_tia refn_s vrefn_tia 10
Crefn_tia vrefn_tia 0 10n
Vmid_s mid_s 0 {vmid}
Rmid mid_s vmid 10
Cmid vmid 0 10n

* Clock, reset and range: 50 ohm drivers with 200 ps edges
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p {tclk/2-200p} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 300n 0 300.2n {vdd})
Rrst rst_s rst_n 50
Vrange range_s 0 {vdd}
Rrange range_s range 50

* PERIOD, the clock cycles of one conversion, as static levels through 50 ohm
Vper9 per9_s 0 {vdd*(floor(period/512)-2*floor(period/1024))}
Rper9 per9_s period9 50
Vper8 per8_s 0 {vdd*(floor(period/256)-2*floor(period/512))}
Rper8 per8_s period8 50
Vper7 per7_s 0 {vdd*(floor(period/128)-2*floor(period/256))}
Rper7 per7_s period7 50
Vper6 per6_s 0 {vdd*(floor(period/64)-2*floor(period/128))}
Rper6 per6_s period6 50
Vper5 per5_s 0 {vdd*(floor(period/32)-2*floor(period/64))}
Rper5 per5_s period5 50
Vper4 per4_s 0 {vdd*(floor(period/16)-2*floor(period/32))}
Rper4 per4_s period4 50
Vper3 per3_s 0 {vdd*(floor(period/8)-2*floor(period/16))}
Rper3 per3_s period3 50
Vper2 per2_s 0 {vdd*(floor(period/4)-2*floor(period/8))}
Rper2 per2_s period2 50
Vper1 per1_s 0 {vdd*(floor(period/2)-2*floor(period/4))}
Rper1 per1_s period1 50
Vper0 per0_s 0 {vdd*(floor(period/1)-2*floor(period/2))}
Rper0 per0_s period0 50

* Photodiode: 2 pF and its photocurrent
* Each step comes during a conversion's repeat firings, while the sampling switch is open,
* so the TIA has a whole conversion to settle before the next sample is taken.
Cpd ipd 0 2p
Ipd ipd 0 pwl(0 {i10} {tconv} {i10} {tconv+10n} {i50} {2*tconv} {i50} {2*tconv+10n} {i90})

* DUT
Xdut vdd 0 ipd range vrefp vrefn vrefn_tia vmid clk rst_n
+ period9 period8 period7 period6 period5 period4 period3 period2 period1 period0
+ y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ count4 count3 count2 count1 count0 valid tacet

* Output loads
Cy14 y14 0 5f
Cy13 y13 0 5f
Cy12 y12 0 5f
Cy11 y11 0 5f
Cy10 y10 0 5f
Cy9 y9 0 5f
Cy8 y8 0 5f
Cy7 y7 0 5f
Cy6 y6 0 5f
Cy5 y5 0 5f
Cy4 y4 0 5f
Cy3 y3 0 5f
Cy2 y2 0 5f
Cy1 y1 0 5f
Cy0 y0 0 5f
Cvalid valid 0 5f

.save v(y14) v(y13) v(y12) v(y11) v(y10) v(y9) v(y8) v(y7) v(y6) v(y5) v(y4) v(y3) v(y2) v(y1) v(y0)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(count4) v(count3) v(count2) v(count1) v(count0) v(valid) v(vdd) v(vrefp) v(vrefn) v(vmid) v(refp_s) v(refn_s) v(mid_s) v(clk_s) v(rst_s) v(range_s)
+ v(per9_s) v(per8_s) v(per7_s) v(per6_s) v(per5_s) v(per4_s) v(per3_s) v(per2_s) v(per1_s) v(per0_s)
+ i(vper9) i(vper8) i(vper7) i(vper6) i(vper5) i(vper4) i(vper3) i(vper2) i(vper1) i(vper0)
+ v(xdut.out) v(xdut.sample) v(xdut.d_half) v(xdut.xsar.b9) v(xdut.xsar.bt) i(vvdd) i(vrefp_s) i(vrefn_s) i(vmid_s) i(vclk) i(vrst) i(vrange)

* Gear integration at trtol 1 reads the comparator's decisions truly, as in the model's trip decks.
* The trapezoidal default split the 18 firings on a frozen residue.
.option method=gear trtol=1
.tran 0.1n {0.5u+3*tconv} 0 1n

.control
run

* Output words as numbers
meas tran vdd_dc avg v(vdd) from=0 to=100n
let half = vdd_dc/2
let yword = (v(y14) gt half)*16384 + (v(y13) gt half)*8192 + (v(y12) gt half)*4096 + (v(y11) gt half)*2048
+ + (v(y10) gt half)*1024 + (v(y9) gt half)*512 + (v(y8) gt half)*256 + (v(y7) gt half)*128
+ + (v(y6) gt half)*64 + (v(y5) gt half)*32 + (v(y4) gt half)*16 + (v(y3) gt half)*8
+ + (v(y2) gt half)*4 + (v(y1) gt half)*2 + (v(y0) gt half)
let codeword = (v(code9) gt half)*512 + (v(code8) gt half)*256 + (v(code7) gt half)*128 + (v(code6) gt half)*64
+ + (v(code5) gt half)*32 + (v(code4) gt half)*16 + (v(code3) gt half)*8 + (v(code2) gt half)*4
+ + (v(code1) gt half)*2 + (v(code0) gt half)
let countword = (v(count4) gt half)*16 + (v(count3) gt half)*8 + (v(count2) gt half)*4
+ + (v(count1) gt half)*2 + (v(count0) gt half)

* Power from every bench source
let psrc = -(v(vdd)*i(vvdd) + v(refp_s)*i(vrefp_s) + v(refn_s)*i(vrefn_s) + v(mid_s)*i(vmid_s)
+ + v(clk_s)*i(vclk) + v(rst_s)*i(vrst) + v(range_s)*i(vrange)
+ + v(per9_s)*i(vper9) + v(per8_s)*i(vper8) + v(per7_s)*i(vper7) + v(per6_s)*i(vper6) + v(per5_s)*i(vper5)
+ + v(per4_s)*i(vper4) + v(per3_s)*i(vper3) + v(per2_s)*i(vper2) + v(per1_s)*i(vper1) + v(per0_s)*i(vper0))

* Result strobes of the three conversions
meas tran t_v1 when v(valid)=$&half rise=1
meas tran t_v2 when v(valid)=$&half rise=2
meas tran t_v3 when v(valid)=$&half rise=3
let t_y10 = t_v1 + 15n
let t_y50 = t_v2 + 15n
let t_y90 = t_v3 + 15n
meas tran y_10 find yword at=$&t_y10
meas tran y_50 find yword at=$&t_y50
meas tran y_90 find yword at=$&t_y90
meas tran code_10 find codeword at=$&t_y10
meas tran code_50 find codeword at=$&t_y50
meas tran code_90 find codeword at=$&t_y90
meas tran count_10 find countword at=$&t_y10
meas tran count_50 find countword at=$&t_y50
meas tran count_90 find countword at=$&t_y90
meas tran p_avg avg psrc from=$&t_v1 to=$&t_v2

* Power of each source over the same conversion
let psrc_vdd = -v(vdd)*i(vvdd)
let psrc_vrefp = -v(refp_s)*i(vrefp_s)
let psrc_vrefn = -v(refn_s)*i(vrefn_s)
let psrc_vmid = -v(mid_s)*i(vmid_s)
let psrc_clk = -v(clk_s)*i(vclk)
let psrc_rst = -v(rst_s)*i(vrst)
let psrc_range = -v(range_s)*i(vrange)
meas tran p_vdd avg psrc_vdd from=$&t_v1 to=$&t_v2
meas tran p_vrefp avg psrc_vrefp from=$&t_v1 to=$&t_v2
meas tran p_vrefn avg psrc_vrefn from=$&t_v1 to=$&t_v2
meas tran p_vmid avg psrc_vmid from=$&t_v1 to=$&t_v2
meas tran p_clk avg psrc_clk from=$&t_v1 to=$&t_v2
meas tran p_rst avg psrc_rst from=$&t_v1 to=$&t_v2
meas tran p_range avg psrc_range from=$&t_v1 to=$&t_v2

* DAC levels where the comparator fires, 15.4 ns after the edge that set them
* The MSB trial takes the plate to VREFP on every conversion, and furthest on the 10 % one.
* At the next trial the plate falls to VREFN where D9 = 0 (10 %) and stays on VREFP where D9 = 1 (90 %).
meas tran t_trial_10 when v(xdut.sample)=$&half fall=1
meas tran t_trial_90 when v(xdut.sample)=$&half fall=3
meas tran t_half when v(xdut.d_half)=$&half rise=2
let t_rise = t_trial_10 + 15.4n
let t_fall = t_trial_10 + 46.65n
let t_keep = t_trial_90 + 46.65n
let t_bt = t_half + 15.4n
meas tran v_b9_rise find v(xdut.xsar.b9) at=$&t_rise
meas tran v_refp_rise find v(vrefp) at=$&t_rise
meas tran v_b9_fall find v(xdut.xsar.b9) at=$&t_fall
meas tran v_refn_fall find v(vrefn) at=$&t_fall
meas tran v_b9_keep find v(xdut.xsar.b9) at=$&t_keep
meas tran v_refp_keep find v(vrefp) at=$&t_keep
meas tran v_bt find v(xdut.xsar.bt) at=$&t_bt
meas tran vmid_dc avg v(vmid) from=0 to=100n

* Figures, with Y in LSB (16 steps per LSB), against 100 kOhm and the 8 uA full scale
meas tran vrefp_dc avg v(refp_s) from=0 to=100n
meas tran vrefn_dc avg v(refn_s) from=0 to=100n
let lsb = (vrefp_dc - vrefn_dc)/1024
let ideal_span = 0.8*8e-6*100e3/lsb
let mid_error_lsb = abs(y_50 - (y_10 + y_90)/2)/16
let gain_error_pct = 100*((y_90 - y_10)/16/ideal_span - 1)
let offset_lsb = y_10/16 - (y_90 - y_10)/16*(0.1/0.8)
let power_mw = p_avg*1e3
let power_vdd_mw = p_vdd*1e3
let power_vrefp_mw = p_vrefp*1e3
let power_vrefn_mw = p_vrefn*1e3
let power_vmid_mw = p_vmid*1e3
let power_clk_mw = p_clk*1e3
let power_rst_mw = p_rst*1e3
let power_range_mw = p_range*1e3

* The MSB plate's distance from its reference, as the DAC level's error in LSB, and the terminating unit's step
let msb_rise_lsb = abs(v_refp_rise - v_b9_rise)*(512/1024)/lsb
let msb_fall_lsb = abs(v_b9_fall - v_refn_fall)*(512/1024)/lsb
let msb_keep_lsb = abs(v_refp_keep - v_b9_keep)*(512/1024)/lsb
let msb_settle_lsb = msb_rise_lsb
if msb_fall_lsb > msb_settle_lsb
  let msb_settle_lsb = msb_fall_lsb
end
if msb_keep_lsb > msb_settle_lsb
  let msb_settle_lsb = msb_keep_lsb
end
let half_step_lsb = 0.5*(v_bt - vrefn_dc)/(vmid_dc - vrefn_dc)

print code_10 code_50 code_90 count_10 count_50 count_90
print y_10 y_50 y_90
print mid_error_lsb gain_error_pct offset_lsb power_mw
print half_step_lsb
print power_vdd_mw power_vrefp_mw power_vrefn_mw power_vmid_mw power_clk_mw power_rst_mw power_range_mw

* The plate readings hold only with the decisions above, so without them the row gets no figure.
if code_10 < 512 & code_90 >= 512
  print msb_rise_lsb msb_fall_lsb msb_keep_lsb msb_settle_lsb
else
  echo "msb_settle_lsb not measured: the 10 % code must have D9 = 0 and the 90 % code D9 = 1"
end
quit
.endc
