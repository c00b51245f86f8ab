TACET TIA start-up: VDD ramps from 0 in 20 us with 4 uA in the high range, OUT checked 20 us after the ramp

* Include
.include spice/tia.spice

* VDD ramp, and references already up through 10 ohm to a 10 nF board decoupler
Vvdd vdd 0 pwl(0 0 20u {vdd})
Vrefn_s refn_s 0 {vrefn}
Rrefn_tia refn_s vrefn_tia 10
Crefn_tia vrefn_tia 0 10n
Vmid_s mid_s 0 {vmid}
Rmid mid_s vmid 10
Cmid vmid 0 10n

* RANGE and SAMPLE are driven high, so they follow the ramp
Vrange range_s 0 pwl(0 0 20u {vdd})
Rrange range_s range 50
Vsample sample_s 0 pwl(0 0 20u {vdd})
Rsample sample_s sample 50
Vsample_b sample_b_s 0 0
Rsample_b sample_b_s sample_b 50

* Photodiode of 2 pF carrying half of high-range full scale
Cpd ipd 0 2p
Ipd ipd 0 dc 4u

* DUT and its load
Xdut vdd 0 ipd vrefn_tia range out tia
Xsample vdd 0 out bus sample sample_b sample_tg
Xdac vmid bus bus bus bus bus bus bus bus bus bus bus 0 cdac

* A second feedback network in the high range carries the same 4 uA from a fixed 0.4 V.
* Its voltage drop is the ideal TIA output step and needs no bias, so it holds whether or not start-up works.
Vref_in ref_in 0 0.4
Xref_network vdd 0 ref_in ref_out range tia_feedback
Iref 0 ref_out dc 4u

* Converter span, for the control block
.csparam span = {vrefp - vrefn}

.save v(out) v(vrefn_tia) v(ref_out) v(ref_in) i(vvdd)

.control
set num_threads=1
tran 20n 40u uic
meas tran out_end find v(out) at=40u
meas tran vrefn_end find v(vrefn_tia) at=40u
let drop = v(ref_out) - v(ref_in)
meas tran drop_end find drop at=40u
meas tran supply_current find i(vvdd) at=40u
let error_pct = 100*abs(out_end - vrefn_end - drop_end)/span
let idd_ua = -supply_current*1e6
print error_pct idd_ua
.endc

.end
