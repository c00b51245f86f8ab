# Model bench

The model bench measures the block parameters that the behavioural model of the converter takes, at each corner and mismatch sample, and then converts the pilot tone with them and prints the SNDR at the specification's rate (P = 64) and at the slowest rate (P = 1023). The parameters are the DAC's steps, the comparator's trip point and noise, the top plate's pedestal, the array's kT/C, and the TIA's offset, transimpedance, DC transfer and integrated output noise. From these it also works out the converter's offset and the dead zone that a negative offset leaves at the bottom of the high range.

It is the command bench `model` in `signoff/tacet.toml`, which runs `PYTHONPATH=model build/venv/bin/python -m tacet.model_bench` once for each sample (seeds 1 to 8) at tt, ss_cold and ff_hot. Each run writes its decks into signoff's run folder, includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in them, and drives ngspice one command at a time over a pipe, so that the trip point search can pick its next trial. A failed simulation, a failed measure or an unreadable figure stops the run with a non-zero exit. The decks are in `model/tacet/blocks.py`, the static arithmetic in `model/tacet/converter.py`, the conversion in `model/tacet/conversion.py` and the SNDR measurement in `model/tacet/sndr.py`.

| Deck | Circuit | Figures |
|---|---|---|
| `dac.sp` | the `sar` subcircuit of `spice/sar.spice` (dac_switch, cdac, top_switch, comparator and their kit buffers), input at mid-scale through 100 ohm | `w9_lsb` to `w0_lsb`, `half_step_lsb`, `dac_gain`, `dnl_512_lsb` to `dnl_2_lsb`, `carry_dnl_lsb` |
| `trip.sp` | comparator, SR latch of kit NOR gates, top_switch and cdac with the SAR's clock and top-plate buffers, every bottom plate on one bench source through 10 ohm | `trip_mv`, `pedestal_mv`, `ktc_uv` |
| `noise.sp` | `benches/comparator_noise.sp` itself, with the run's header and cells in front | `noise_lsb` |
| `tia.sp` | TIA in the high range, loaded with the sampling switch and the CDAC: DC points, a DC sweep past the tone's peak, and .noise | `tia_offset_mv`, `transimpedance_kohm`, `transfer_top_ua`, `tia_noise_uv`, and the output noise density in `tia_noise.txt` |

References come through 10 ohm with 10 nF of decoupling and controls through 50 ohm with 100 ps edges, as in the channel bench. Every deck runs with `reltol=3e-4`, because steps read on the floating top plate moved by up to 0.1 LSB with the time step at the default tolerance.

A mismatch sample draws its values in the order in which the instances are expanded, so a block takes the same draw in two decks only if the same cells come before it. The trip deck therefore starts with the same two cells as the noise deck (the clock buffer, then the comparator), and the bench refuses to run if either deck changes that order.

## DAC steps

The input is sampled at mid-scale, and sampling ends on code 511. One plate then moves each clock cycle: bit 8 is cleared, the MSB set, bits 7 to 0 cleared in turn, and BT raised from VREFN to VMID. The MSB's step therefore straddles VMID and every other step ends within 2^k LSB of it, as TOP stands when the comparator decides. Each step is TOP 15.4 ns after the middle of the edge that moved the plate (the comparator's firing edge in the channel) less TOP 0.2 ns before that edge. The comparator stays in precharge throughout, so no kickback lies on the steps.

The steps are in LSB on TOP, with 1 LSB = (vrefp - vrefn)/1024 from the corner's parameters. They include G, the sample's unit draws, what is left of the settling, and the droop of the reference that the step itself draws (steps against stiff references were 0.016 % larger, 0.08 LSB on the MSB). An ideal array gives w_k = G·2^k and a half step of G/2.

G is TOP's move for a move of the sampled input, (Σ w_k + w_BT)/1024, where w_BT is BT's whole step, its half step scaled from VMID - VREFN to the span. The DNL at each major carry is

    DNL(2^j) = (w_j - Σ_{k<j} w_k) / w_mean - 1,   w_mean = Σ w_k / 1023,   j = 1..9

so G drops out, and `carry_dnl_lsb` is the largest magnitude of the nine.

## Trip point, pedestal and offset

The trip point is found by bisection on the step of the bottom plates. Each trial starts from the operating point with the top plate on VMID, opens top_switch, steps the plates half a cycle later (where SAMPLE falls in the channel), fires the comparator half a cycle after that, and reads CMP at the next rising edge. The steps of ±33 mV at the two ends must take TOP beyond ±30 mV, about ±5σ of the offset, and 12 halvings leave a bracket of 16 µV on TOP. `trip_mv` is TOP - VMID at the firing edge where CMP changes, and CMP = 1 below it. The SR latch starts at Q = 0, set by a nodeset, so that the operating point converges with either solver and every trial has the same history. `pedestal_mv` is TOP - VMID after top_switch has opened, just before the plates move. Each trial's firing runs with a 100 ps ceiling on the time step (see the comparator memory below).

In conversion TOP - VMID = pedestal + DAC - G·(VIN - VREFN), and CMP = 1 keeps the bit under trial while TOP - VMID is below the trip point. The input therefore looks (trip - pedestal)/G higher than it is, and the TIA's output at zero current adds its own offset:

    offset_lsb = [ (V_OUT(0) - VREFN) + (trip - pedestal) / G ] / LSB

A positive offset raises every code. At tt, sample 1 has a trip point of 1.32 mV, a pedestal of -0.21 mV, a TIA offset of 1.75 mV and G = 0.9809, which gives (1.75 + 1.53/0.9809)/0.879 = 3.76 LSB.

A negative offset leaves a dead zone: photocurrents up to -offset·LSB/R_T read as zero current, where R_T is the high range's transimpedance measured at that corner between 0 and 0.8 µA.

## TIA transfer and noise

The TIA deck takes its operating point at zero photocurrent and at 0.8 µA, which give the offset (OUT - VREFN at zero current) and the transimpedance. The tone's peak current follows from these two figures, as below, and the deck then sweeps the photocurrent in 25 equal steps from zero to 5 % past that peak. At ff_hot the peak is near 9.7 µA, above the high range's 8 µA full scale, so the sweep ends near 10 µA (`transfer_top_ua`). The model interpolates the sweep with a monotone cubic and refuses any current outside it, so a tone can never run onto a transfer that was not simulated.

The same deck then runs .noise at zero current, on the sparse solver because KLU gives wrong noise results, and integrates OUT from 1 Hz to 100 MHz (`tia_noise_uv`, the tia_noise bench's figure). The density of that run, ten points a decade, is written to `tia_noise.txt` in the run's folder.

Sampling folds the whole density into 0 to fs/2. The model takes it as a power law between the analysis points and adds, for each bin of the record, the power of every image that lands there (S(f + k·fs) and S(k·fs − f) for every k). The total is kept at any fs, so white noise still puts 1/12 of its power into the fs/24 band. The first eight images are folded bin by bin and the rest on a grid of 64 points across 0 to fs/2, where the density is smooth over one fs. The folded density, with a complex Gaussian for each bin, gives a record of 2^14 samples (`folding.py`), which is added to the converter's input. Its seed is the sample's seed with a second stream of its own, so the tone's phase and the converter's draws are the ones they were before the TIA noise got a record of its own. `tia_band_uv` and `tia_band_slow_uv` give the folded TIA noise in the band at P = 64 and 1023.

The array's kT/C (`ktc_uv`) is taken in the trip deck at its operating point, with top_switch closed: the noise of TOP against the bottom plates, integrated from 1 Hz to 100 GHz. The charge on the array freezes when top_switch opens, and it depends only on that difference. TOP alone read 128 µV, nearly all of it the bench's 10 ohm plate driver moving TOP and the plates together, which leaves the charge as it is. Against the plates it reads 35.7 µV at tt, close to kT/C of the 2.7 pF array.

## Conversion

`model/tacet/conversion.py` converts in LSB at the converter's input. A sample of VIN (the TIA's transfer at the photocurrent, with the TIA's noise record added) gets one draw of the kT/C noise, which is white, and the SAR's own offset. At each firing the DAC level is

    L = ( Σ w_k·d_k + w_half·d_half ) / G

with the measured steps w_k and w_half, and the comparator keeps the bit under trial when the held input plus a fresh draw of the comparator's noise lies above L. Ten trials run MSB first, as tacet_ctrl runs them. b0 is then applied with BT on VMID, and the 18 repeat firings on the frozen residue each take their own draw. The count of ones indexes the table read from `rtl/estimate_table.svh`, and Y = max(0, 16·CODE + 8 + E(COUNT)), as the logic gives it.

The comparator's noise from the noise deck is referred to TOP, so it enters divided by G. The SAR's offset is (trip - pedestal)/G, and the TIA's own offset stays in its transfer. The table is the one built from the comparator's noise at typical, applied at every corner to that corner's noise.

## SNDR

PERIOD sets P, the 32 MHz clock cycles of one conversion, so fs = 32 MHz/P. The tone sits at fs·21/80 (fs/4 + fs/80) and the band is fs/24 wide around fs/4, both relative to fs. At P = 64 that is 131.25 kHz in a band from 114.6 kHz to 135.4 kHz at 500 kS/s, and at P = 1023 it is 8.21 kHz in a band from 7.17 kHz to 8.47 kHz at 31.28 kS/s.

The tone is 2^14 samples, -1 dBFS of the converter's span and centred in it. As an ADC tester would, the bench sets the photocurrent from the transimpedance and offset that it measured at that corner:

    I(t) = ( span/2 + 10^(-1/20)·span/2·sin(2π·f·t + φ) - V_offset ) / R_T

with a phase φ and every noise draw from one fixed seed (the sample's number, 0 for the nominal draw). The record of Y in LSB is windowed with the 4-term Blackman-Harris window, and the SNDR is the power of the tone's main lobe (±4 bins) against every other bin of the band.

The bench converts the tone at ten values of P from 64 to 1023 (64, 80, 96, 128, 160, 256, 384, 512, 768 and 1023) with the same seed, so only the folded TIA noise differs between them. It prints the SNDR at P = 64 as `sndr_db` and at P = 1023 as `sndr_slow_db`, and writes every point to `sndr_periods.csv` in the run's folder (P, fs, the tone's frequency, the SNDR and the TIA's noise in the band), for the datasheet's plot against the pilot frequency. The plot (`python -m tacet.plots --plot pilot`) draws the sweep of the worst corner and draw into `sndr_pilot.png`, with every other run in grey. The record of Y at P = 64 lands in `sndr_record.txt`, for the datasheet's spectrum. The sweep adds about 1.3 CPU-seconds to a sample.

Without noise the tone's 21/80 of fs would make the quantization error repeat every 80 samples, and the SNDR would move with the phase by several dB. The converter's own noise spreads it, so the figure stands for the channel. A record with no window reads 18 dB, because 2^14 samples hold 4300.8 periods.

A user with a pilot at f_p picks P so that f_p lies between fs/4 + fs/144 + (5/3)·fs/2^14 and fs/4 + fs/48 − 5·fs/2^14. The tone's third harmonic folds to fs/4 − 3δ for a tone at fs/4 + δ, so the lower bound keeps that harmonic's lobe one bin below the band, and the upper bound keeps the tone's own lobe one bin inside it. `pilot.usable_periods(f_p)` lists the P that serve a pilot, and `pilot.serves(P, f_p)` checks one. Every pilot from 8.5 kHz to 128 kHz has at least three, for example 65, 66 and 67 at 128 kHz.

## Agreement bench

The agreement bench (`model/tacet/agree_bench.py`, bench `agree`) converts 10, 50 and 90 % of the high range's full scale on the transistor channel and on the model, at the same corner, and prints the largest difference of Y in LSB (`max_diff_lsb`) beside each code's frozen residue in the model. It runs the channel bench's own deck at P = 64. The deck's body, `benches/channel_body.spice`, which the slower channel's deck includes too at P = 96, is written in place, with the run's models and cells in front and the corner's parameters and the three photocurrents after the deck's own. The bench measures the model's parameters itself, because benches share no results. The model then has every noise source at zero, since device noise is silent in the transient.

The channel is started first and runs in the background while the model's decks run beside it, so the bench takes about as long as the channel alone.

The trip point there is searched through the SAR's own dac_switch cells (`sar_trip_CODE.sp`), in the repeat-firing state of a code (the code's plates set and BT on VMID as sampling ends) and from the same sampling sequence. This deck holds exactly the circuit of the DAC deck, so the steps and the trip point come from one draw. The trip point moves with the plates' drive, so it depends on the code. At tt on the nominal draw it is 4.976, 5.061 and 5.327 mV at codes 0, 511 and 512, at ss_cold 3.717, 3.752 and 3.892 mV, and at ff_hot 6.735, 6.836 and 7.156 mV (`make trip-codes`), so the step from 511 to 512 alone is 0.16 to 0.37 LSB. The model therefore converts each photocurrent first with the trip point at code 511, then with the trip point at the code that the conversion reached, and searches again wherever a code moves, three passes at most. The searches of one pass run side by side, each about 14 trials of a few CPU-seconds. The bench prints each code's trip point (`trip_10_mv` and so on), the transistors' count of ones and the model's, and `split_counts`, the number of conversions whose 18 firings split on the transistors while the model's residue lies more than 0.05 LSB from the threshold. Without noise such a split can only come from the integration.

The model bench itself keeps the 10 ohm deck for every sample, because a search through the switches costs about 500 CPU-seconds for three codes. Its printed offsets are therefore about 0.6 LSB low (4.50 mV from the 10 ohm deck against 5.06 mV through the switches at code 511, tt, nominal draw), which does not change its SNDR, and its conversion does not see the code dependence of the trip point.

## Results

Eight mismatch samples at each corner, from the CI run of 692ec78 (`signoff run signoff/tacet.toml`) (the same figures as `signoff sim signoff/tacet.toml model agree`), with the comparator and the SAR core (cdac, dac_switch, top_switch, sample_tg) on their extracted layouts, the SR latch of kit NOR gates, and the TIA on its schematics. The sigma rows are over the eight samples, and the agreement bench runs on the nominal draw. The datasheet gives the rows' limits and the same figures from the run's values.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| MSB step w9 | 504.97 to 505.15 | 506.40 to 506.57 | 503.04 to 503.23 | LSB |
| Half step | 0.487 to 0.496 | 0.489 to 0.497 | 0.484 to 0.493 | LSB |
| Largest carry DNL | 0.035 to 0.197 | 0.029 to 0.192 | 0.050 to 0.197 | LSB |
| G | 0.9865 | 0.9893 | 0.9827 | |
| Trip point, 10 ohm deck | -0.21 to 11.32 | -1.44 to 10.03 | 1.41 to 13.19 | mV |
| Pedestal | -0.159 to -0.126 | -0.160 to -0.143 | -0.146 to -0.102 | mV |
| Comparator noise (estimate from .noise), at TOP | 0.357 to 0.370 | 0.282 to 0.295 | 0.426 to 0.439 | LSB |
| TIA offset | -0.42 to 2.04 | 0.19 to 2.50 | -0.94 to 1.73 | mV |
| Transimpedance, high range | 100.5 to 100.8 | 110.5 to 110.7 | 89.2 to 89.5 | kOhm |
| TIA output noise, 1 Hz to 100 MHz (estimate from .noise) | 99.0 to 99.7 | 81.6 to 82.1 | 115.1 to 116.1 | µV |
| kT/C of the array (estimate from .noise) | 34.0 | 22.9 to 23.6 | 42.3 | µV |
| Sampled noise at the input, TIA and kT/C | 0.119 to 0.120 | 0.097 | 0.140 to 0.141 | LSB |
| TIA sweep's highest current | 8.85 to 8.89 | 8.06 to 8.09 | 9.98 to 10.03 | µA |
| Converter offset | -0.58 to 13.09 | -1.25 to 12.09 | 0.68 to 14.88 | LSB |
| Dead zone | 0 to 0.005 | 0 to 0.010 | 0 | µA |
| SNDR, fs/24 band, -1 dBFS (model), P = 64 | 74.68 to 75.24 | 75.79 to 76.55 | 72.89 to 73.42 | dB |
| SNDR at P = 1023 (model) | 74.67 to 75.24 | 75.77 to 76.53 | 72.90 to 73.44 | dB |
| TIA noise in the band, folded, P = 64 and 1023 | 28.6 to 28.8 | 23.6 to 23.7 | 33.3 to 33.6 | µV |
| CPU time per sample | 47 to 49 | 47 to 49 | 46 to 49 | s |
| Agreement, largest difference of Y (nominal draw) | 0.625 | 0 | 1.0 | LSB |
| Agreement codes, transistors (model) | 98/465/831 (98/465/831) | 106/509/911 (106/509/911) | 89/415/740 (90/415/740) | |
| Ones of 18 at the three codes, transistors (model) | 18/0/9 (18/0/18) | 18/0/18 (18/0/18) | 18/0/15 (0/0/0) | |
| Model's residue at the three codes | 0.331/-0.355/0.028 | 0.466/-0.045/0.350 | -0.383/-0.230/-0.036 | LSB |
| Trip point through the switches at the three codes | 4.975/4.972/4.960 | 3.705/3.698/3.580 | 6.748/6.737/6.769 | mV |
| Channel's own CPU time in the agreement bench | 1138 | 1116 | 1142 | s |

The CPU time includes every simulation, on a machine that ran the other benches at the same time. The SNDR is lowest at ff_hot, where the comparator's noise (0.43 LSB at the input) and the TIA's (0.14 LSB) are highest, and every draw meets the 72 dB stretch goal there. The SNDR at P = 1023 lies within 0.06 dB of the figure at P = 64 at every draw (0.053 dB at the most, ff_hot sample 5, in the CI run of f5d4d92, whose SNDR ranges are those of the table), because the TIA's noise in the band hardly moves with the rate (design notes, "The TIA's flicker noise hardly reaches the band at the slowest rate"). The figures at P = 64 moved by up to 0.32 dB from the run before, where the TIA's noise was a white draw, because the folded record is a different draw of the same in-band noise. The kT/C figures lie 13 to 23 % below kT/C of the MIM units' nominal capacitance, most at ss_cold. The drawn array's 292 fF between TOP and the bit lines adds about 11 % to the sampling capacitance, which accounts for about 5 % of the difference. We have not traced the rest, and the figures are small beside the TIA's share either way.

With the trip point at each code, the model and the transistors reach the same code at every conversion but one, and the same count wherever the model's residue lies more than 0.05 LSB from the repeat threshold (split_counts is 0 at every corner). The 90 % conversions at tt and ff_hot have their residues 0.028 and 0.036 LSB from the threshold, where the transistors fire 9 and 15 ones against the model's 18 and 0, so Y differs by 0.625 and 1.0 LSB. At ff_hot the 10 % conversion lies at a code edge. The model reads 90 with no ones (90.5 − c) and the transistors 89 with 18 (89.5 + c), 0.25 LSB apart, which is the 2c − 1 step of a noise-free input. A flip at the threshold costs 2c = 1.25 LSB at most, so the row keeps at least 0.25 LSB of margin by construction, and 0.5 LSB in this run.

## Comparator memory

The residue estimate takes the 18 repeat firings as independent. `make comparator-memory` runs `signoff sim signoff/tacet.toml comparator_memory --corner tt --samples 8 -j 3`, which searches the trip point of a firing that follows eight firings 16 LSB below it (a run of ones) and eight firings 16 LSB above it (a run of zeros), in the trip deck at typical, for the same eight mismatch samples as the model bench. The memory is the trip point after ones less the trip point after zeros, in LSB on TOP, and the search resolves 0.018 LSB. A positive memory means that a one makes the next one more likely.

| Sample | First firing | After ones | After zeros | Memory |
|---|---|---|---|---|
| 1 | 0.9026 mV | 0.9056 mV | 0.9079 mV | -0.0025 LSB |
| 2 | 2.1810 mV | 2.1845 mV | 2.1709 mV | 0.0155 LSB |
| 3 | 5.1601 mV | 5.1647 mV | 5.1619 mV | 0.0033 LSB |
| 4 | 2.8941 mV | 2.8952 mV | 2.8979 mV | -0.0031 LSB |
| 5 | 2.5208 mV | 2.5275 mV | 2.5276 mV | -0.0002 LSB |
| 6 | -2.1540 mV | -2.1534 mV | -2.1514 mV | -0.0023 LSB |
| 7 | 4.7793 mV | 4.7850 mV | 4.7846 mV | 0.0005 LSB |
| 8 | 9.2243 mV | 9.2296 mV | 9.2302 mV | -0.0007 LSB |

Every shift lies within the search's resolution of 0.018 LSB, so the comparator shows no memory at typical. The firings run gear integration at trtol 1 with a 1 ns ceiling, as every deck in which the comparator decides does. Gear at ngspice's default trtol of 7 and the same ceiling showed shifts of up to 0.69 LSB, which came from the integration and not from the circuit (see the design notes). The figures above come from `signoff sim signoff/tacet.toml comparator_memory --corner tt --samples 8 -j 2`, the target's own command on two cores.
