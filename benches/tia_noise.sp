TACET TIA noise: input current noise at 125 kHz and 8.2 kHz and integrated output noise, both ranges

* Include
.include spice/tia.spice

* Supplies, and references through 10 ohm to a 10 nF board decoupler
Vvdd vdd 0 {vdd}
Vrefn_s refn_s 0 {vrefn}
Rrefn_tia refn_s vrefn_tia 10
Crefn_tia vrefn_tia 0 10n
Vmid_s mid_s 0 {vmid}
Rmid mid_s vmid 10
Cmid vmid 0 10n

* Range and sampling switch (closed) from 50 ohm drivers
Vrange range_s 0 {vdd}
Rrange range_s range 50
Vsample sample_s 0 {vdd}
Rsample sample_s sample 50
Vsample_b sample_b_s 0 0
Rsample_b sample_b_s sample_b 50

* Photodiode of 2 pF, with the photocurrent source as the noise input
Cpd ipd 0 2p
Ipd ipd 0 dc 0 ac 1

* DUT and its load
Xdut vdd 0 ipd vrefn_tia range out tia
Xsample vdd 0 out bus sample sample_b sample_tg
Xdac vmid bus bus bus bus bus bus bus bus bus bus bus 0 cdac

* Thermometer for the 4kT/R check, on a node of its own
Btemp temp_c 0 v = temper

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is forced
option sparse
set wr_singlescale
set wr_vecnames

* Values pass between analyses as variables, because each analysis opens a plot of its own
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
let idd_ua = -i(vvdd)*1e6
print idd_ua

* high range (RANGE = 1), then low range
foreach range_bit 1 0
  let range_level = $range_bit*$vdd_value
  alter vrange dc = $&range_level

  * DC transimpedance from two operating points
  op
  let v_zero = v(out)
  let t_kelvin = v(temp_c) + 273.15
  set v_zero_value = "$&v_zero"
  set kelvin_value = "$&t_kelvin"
  alter ipd dc = 1u
  op
  let z_dc = (v(out) - $v_zero_value)/1u
  set z_dc_value = "$&z_dc"
  alter ipd dc = 0

  * spot noise at 125 kHz
  noise v(out) ipd lin 1 125k 125k
  let in_pa = inoise_spectrum*1e12
  let z_125k = onoise_spectrum/inoise_spectrum
  set in_value = "$&in_pa"
  set z_125k_value = "$&z_125k"

  * spot noise at 8.2 kHz, where the pilot tone sits at P = 1023
  noise v(out) ipd lin 1 8.2k 8.2k
  let in_8k_pa = inoise_spectrum*1e12
  set in_8k_value = "$&in_8k_pa"

  * feedback resistor alone (body and head) over 120 to 130 kHz, input-referred, against 4kT/R
  noise v(out) ipd lin 3 120k 130k 1
  if $range_bit = 1
    let rf_out2 = onoise_total_r.xdut.xcore.xfeedback.xrhigh.rbody^2 + onoise_total_r.xdut.xcore.xfeedback.xrhigh.rhead^2
  else
    let rf_out2 = onoise_total_r.xdut.xcore.xfeedback.xrlow.rbody^2 + onoise_total_r.xdut.xcore.xfeedback.xrlow.rhead^2
  end
  let rf_ratio = (rf_out2/10e3)/$z_125k_value^2/(4*1.380649e-23*$kelvin_value/$z_dc_value)
  set rf_ratio_value = "$&rf_ratio"

  * integrated output noise, 1 Hz to 100 MHz
  noise v(out) ipd dec 20 1 100meg 1
  let vout_uv = onoise_total*1e6
  set vout_value = "$&vout_uv"

  let z_kohm = $z_dc_value/1e3
  set z_kohm_value = "$&z_kohm"
  if $range_bit = 1
    echo "in_high_pa = $in_value"
    echo "in_high_8k_pa = $in_8k_value"
    echo "vout_noise_high_uv = $vout_value"
    echo "rf_high_noise_ratio = $rf_ratio_value"
    echo "z_high_kohm = $z_kohm_value"
  else
    echo "in_low_pa = $in_value"
    echo "in_low_8k_pa = $in_8k_value"
    echo "vout_noise_low_uv = $vout_value"
    echo "rf_low_noise_ratio = $rf_ratio_value"
    echo "z_low_kohm = $z_kohm_value"
  end

  * Input-referred spectrum from the 1 Hz to 100 MHz run, for the datasheet
  setplot previous
  if $range_bit = 1
    wrdata inoise_high.txt inoise_spectrum
  else
    wrdata inoise_low.txt inoise_spectrum
  end
end
.endc

.end
