TACET dac_switch: MSB plate settling where the comparator fires

* The row's 0.1 LSB is 0.18 mV on the plate, and the default reltol would allow 1.3 mV there
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

* Supplies and references: 10 ohm to a 10 nF board decoupler
Vvdd vdd 0 {vdd}
Vrefp_s refp_s 0 {vrefp}
Rrefp refp_s vrefp 10
Crefp vrefp 0 10n
Vrefn_s refn_s 0 {vrefn}
Rrefn refn_s vrefn 10
Crefn vrefn 0 10n
Vmid_s mid_s 0 {vmid}
Rmid mid_s vmid 10
Cmid vmid 0 10n

* Input bus: the TIA's output through 100 ohm
Vbus_s bus_s 0 {vmid}
Rbus bus_s bus 100

* Controls: 50 ohm drivers with 100 ps edges into the kit buffers of the SAR
* SAMPLE_TOP falls half a cycle before SAMPLE. D sets the MSB at SAMPLE's fall, as the first
* trial does, and clears it one cycle later.
Vsample_top sample_top_s 0 pwl(0 {vdd} 84.375n {vdd} 84.475n 0)
Rsample_top sample_top_s sample_top 50
Vsample sample_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rsample sample_s sample 50
Vd d_s 0 pwl(0 0 100n 0 100.1n {vdd} 131.25n {vdd} 131.35n 0)
Rd d_s d 50
XBTOP sample_top 0 0 vdd vdd sample_top_i sky130_fd_sc_hd__buf_1
XBSAMPLE sample 0 0 vdd vdd sample_i sky130_fd_sc_hd__buf_4
XBD d 0 0 vdd vdd d_i sky130_fd_sc_hd__buf_1

* SAMPLE's other loads in the SAR: ten more switches (about 5 fF each), the sampling switch's
* 12 um gate and SAMPLE_B's inverter (about 25 fF), and 20 fF of wire
Csample_fanout sample_i 0 100f

* DUT
Xdut vdd 0 bus vrefp vrefn sample_i d_i b9 dac_switch

* MSB bit line: its wire, its 512 units to TOP, and the other 512 units on VREFN
Cw_b9 b9 0 30f
Xcmsb top b9 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=512
Xcrest top vrefn sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=512

* TOP: 52 fF of comparator input and top switch, held on VMID until SAMPLE_TOP falls
Ctop top 0 52f
Xtop top sample_top_i vmid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.save v(vdd) v(refp_s) v(refn_s) v(vrefp) v(vrefn) v(d_s) v(b9) v(top) v(bus) v(sample_i) v(d_i)

.tran 10p 165n 0 20p

.control
set num_threads=1
run

* Firing instants, 15.4 ns after the middle of each D edge
let half = v(vdd)[0]/2
meas tran t_set when v(d_s)=$&half rise=1
meas tran t_clear when v(d_s)=$&half fall=1
let t_rise = t_set + 15.4n
let t_fall = t_clear + 15.4n

* Plate error as a DAC level: the MSB carries 512 of the 1024 units
let lsb = (v(refp_s)[0] - v(refn_s)[0])/1024
let rise_error = abs(v(vrefp) - v(b9))*(512/1024)/lsb
let fall_error = abs(v(b9) - v(vrefn))*(512/1024)/lsb
meas tran v_sampled find v(b9) at=$&t_set
meas tran msb_rise_lsb find rise_error at=$&t_rise
meas tran msb_fall_lsb find fall_error at=$&t_fall
let msb_settle_lsb = msb_rise_lsb
if msb_fall_lsb > msb_settle_lsb
  let msb_settle_lsb = msb_fall_lsb
end

* Margin: when each edge last enters the row's band
meas tran t_rise_in when rise_error=0.1 cross=last from=$&t_set to=$&t_rise
meas tran t_fall_in when fall_error=0.1 cross=last from=$&t_clear to=$&t_fall
let rise_settle_ns = (t_rise_in - t_set)*1e9
let fall_settle_ns = (t_fall_in - t_clear)*1e9
print v_sampled msb_rise_lsb msb_fall_lsb msb_settle_lsb rise_settle_ns fall_settle_ns
quit
.endc
.end
