TACET TIA noise traced device by device at 125 kHz and from 1 Hz to 100 MHz, both ranges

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

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is forced
option sparse
set filetype=ascii
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"

* A last argument of 1 (points per summary) adds every device's vectors to the noise plots.
* Raw file names are written out, because ngspice does not expand a variable there.

* high range (RANGE = 1)
alter vrange dc = $vdd_value
noise v(out) ipd lin 1 125k 125k 1
print inoise_spectrum
write spot_high.raw all
noise v(out) ipd dec 20 1 100meg 1
print onoise_total
write total_high.raw all

* low range
alter vrange dc = 0
noise v(out) ipd lin 1 125k 125k 1
print inoise_spectrum
write spot_low.raw all
noise v(out) ipd dec 20 1 100meg 1
print onoise_total
write total_low.raw all
.endc

.end
