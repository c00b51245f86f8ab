TACET TIA loop gain: Tian probe at the op-amp output, both ranges, zero and full-scale current, switch closed and open

* Include
.include spice/tia.spice
.include benches/tian_probe.spice

* Supplies, and references through 10 ohm to a 10 nF board decoupler
Vvdd vdd 0 {vdd}
Vrefn_s refn_s 0 {vrefn}
Rrefn_tia refn_s vrefn_tia 10
Crefn_tia vrefn_tia 0 10n
Vmid_s mid_s 0 {vmid}
Rmid mid_s vmid 10
Cmid vmid 0 10n

* Range and sampling switch from 50 ohm drivers
Vrange range_s 0 {vdd}
Rrange range_s range 50
Vsample sample_s 0 {vdd}
Rsample sample_s sample 50
Vsample_b sample_b_s 0 0
Rsample_b sample_b_s sample_b 50

* Photodiode of 2 pF and its photocurrent
Cpd ipd 0 2p
Ipd ipd 0 dc 0

* DUT with the loop broken between the op-amp output and OUT
Xdut vdd 0 ipd vrefn_tia range out amp tia_core
Xprobe amp out tian_probe

* Sampling switch and CDAC as the load, every bottom plate on the bus
Xsample vdd 0 out bus sample sample_b sample_tg
Xdac vmid bus bus bus bus bus bus bus bus bus bus bus 0 cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Values pass between analyses as variables, because each analysis opens a plot of its own
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"

foreach range_bit 1 0
  if $range_bit = 1
    set range_name = high
    set full_scale = 8e-6
  else
    set range_name = low
    set full_scale = 75e-6
  end
  let range_level = $range_bit*$vdd_value
  alter vrange dc = $&range_level
  set worst_pm = 360

  foreach current_bit 0 1
    if $current_bit = 0
      set current_name = zero
    else
      set current_name = full
    end
    let current_level = $current_bit*$full_scale
    alter ipd dc = $&current_level

    foreach switch_bit 1 0
      if $switch_bit = 1
        set switch_name = closed
      else
        set switch_name = open
      end
      let sample_level = $switch_bit*$vdd_value
      let sample_b_level = (1 - $switch_bit)*$vdd_value
      alter vsample dc = $&sample_level
      alter vsample_b dc = $&sample_b_level

      * voltage injection, then current injection
      alter @v.xprobe.vz[acmag] = 1
      alter @i.xprobe.iz[acmag] = 0
      ac dec 40 10 1g
      set voltage_plot = $curplot
      alter @v.xprobe.vz[acmag] = 0
      alter @i.xprobe.iz[acmag] = 1
      ac dec 40 10 1g

      * Middlebrook's combination of the two return ratios
      let tv = -{$voltage_plot}.v(amp)/{$voltage_plot}.v(out)
      let iz_share = i(v.xprobe.vz)
      let ti = -(1 + iz_share)/iz_share
      let loop_gain = (tv*ti - 1)/(tv + ti + 2)
      let gain_db = db(loop_gain)
      let phase_deg = 180/pi*cph(loop_gain)

      * first point below 0 dB, then log-linear interpolation from the point before it
      let point = vector(length(gain_db))
      let below = gain_db lt 0
      let first_below = vecmin(below*point + (1 - below)*1e9)
      let k = first_below
      let j = first_below - 1
      let share = gain_db[j]/(gain_db[j] - gain_db[k])
      let ugf = real(frequency[j])*(real(frequency[k])/real(frequency[j]))^share
      let pm = 180 + phase_deg[j] + share*(phase_deg[k] - phase_deg[j])

      * a second rise above 0 dB would make this crossing meaningless
      let later_peak_db = vecmax((point gt k)*gain_db - (point le k)*1000)
      if later_peak_db gt 0
        echo "loop gain rises above 0 dB again after the crossing"
        let pm = 0
      end

      let ugf_mhz = ugf/1e6
      let dc_gain_db = gain_db[0]
      set pm_value = "$&pm"
      set ugf_value = "$&ugf_mhz"
      set dc_gain_value = "$&dc_gain_db"
      set case_name = {$range_name}_{$current_name}_{$switch_name}
      echo "pm_{$case_name}_deg = $pm_value"
      echo "ugf_{$case_name}_mhz = $ugf_value"
      echo "dc_loop_gain_{$case_name}_db = $dc_gain_value"
      wrdata loop_{$case_name}.txt gain_db phase_deg
      if $pm_value < $worst_pm
        set worst_pm = $pm_value
      end
    end
  end
  echo "pm_{$range_name}_deg = $worst_pm"
end
.endc

.end
