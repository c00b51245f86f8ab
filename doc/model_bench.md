# Model bench

The model bench measures the block parameters that the behavioural model of the converter takes, at each corner and mismatch sample: the DAC's steps, the comparator's trip point and noise, the top plate's pedestal and the TIA's offset and transimpedance. From these it works out the converter's offset and the dead zone that a negative offset leaves at the bottom of the high range. The conversion and the SNDR come next, in the same command.

It is the command bench `model` in `signoff/tacet.toml`, which runs `PYTHONPATH=model build/venv/bin/python -m tacet.model_bench` once for each sample (seeds 1 to 8) at tt, ss_cold and ff_hot. Each run writes its decks into signoff's run folder, includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in them, and drives ngspice one command at a time over a pipe, so that the trip point search can pick its next trial. A failed simulation, a failed measure or an unreadable figure stops the run with a non-zero exit. The decks are in `model/tacet/blocks.py` and the arithmetic in `model/tacet/converter.py`.

| Deck | Circuit | Figures |
|---|---|---|
| `dac.sp` | the `sar` subcircuit of `spice/sar.spice` (dac_switch, cdac, top_switch, comparator and their kit buffers), input at mid-scale through 100 ohm | `w9_lsb` to `w0_lsb`, `half_step_lsb`, `dac_gain`, `dnl_512_lsb` to `dnl_2_lsb`, `carry_dnl_lsb` |
| `trip.sp` | comparator, sr_latch, top_switch and cdac with the SAR's clock and top-plate buffers, every bottom plate on one bench source through 10 ohm | `trip_mv`, `pedestal_mv` |
| `noise.sp` | `benches/comparator_noise.sp` itself, with the run's header and cells in front | `noise_lsb` |
| `tia.sp` | TIA in the high range, loaded with the sampling switch and the CDAC, two DC points | `tia_offset_mv`, `transimpedance_kohm` |

References come through 10 ohm with 10 nF of decoupling and controls through 50 ohm with 100 ps edges, as in the channel bench. Every deck runs with `reltol=3e-4`, because steps read on the floating top plate moved by up to 0.1 LSB with the time step at the default tolerance.

A mismatch sample draws its values in the order in which the instances are expanded, so a block takes the same draw in two decks only if the same cells come before it. The trip deck therefore starts with the same two cells as the noise deck (the clock buffer, then the comparator), and the bench refuses to run if either deck changes that order.

## DAC steps

The input is sampled at mid-scale, and sampling ends on code 511. One plate then moves each clock cycle: bit 8 is cleared, the MSB set, bits 7 to 0 cleared in turn, and BT raised from VREFN to VMID. The MSB's step therefore straddles VMID and every other step ends within 2^k LSB of it, as TOP stands when the comparator decides. Each step is TOP 15.4 ns after the middle of the edge that moved the plate (the comparator's firing edge in the channel) less TOP 0.2 ns before that edge. The comparator stays in precharge throughout, so no kickback lies on the steps.

The steps are in LSB on TOP, with 1 LSB = (vrefp - vrefn)/1024 from the corner's parameters. They include G, the sample's unit draws, what is left of the settling, and the droop of the reference that the step itself draws (steps against stiff references were 0.016 % larger, 0.08 LSB on the MSB). An ideal array gives w_k = G·2^k and a half step of G/2.

G is TOP's move for a move of the sampled input, (Σ w_k + w_BT)/1024, where w_BT is BT's whole step, its half step scaled from VMID - VREFN to the span. The DNL at each major carry is

    DNL(2^j) = (w_j - Σ_{k<j} w_k) / w_mean - 1,   w_mean = Σ w_k / 1023,   j = 1..9

so G drops out, and `carry_dnl_lsb` is the largest magnitude of the nine.

## Trip point, pedestal and offset

The trip point is found by bisection on the step of the bottom plates. Each trial starts from the operating point with the top plate on VMID, opens top_switch, steps the plates half a cycle later (where SAMPLE falls in the channel), fires the comparator half a cycle after that, and reads CMP at the next rising edge. The steps of ±33 mV at the two ends must take TOP beyond ±30 mV, about ±5σ of the offset, and 12 halvings leave a bracket of 16 µV on TOP. `trip_mv` is TOP - VMID at the firing edge where CMP changes, and CMP = 1 below it. It lies within 0.04 mV of the trip point after a run of zeros in all eight samples at tt, because the operating point leaves the SR latch at Q = 0 (see the comparator memory below). `pedestal_mv` is TOP - VMID after top_switch has opened, just before the plates move. A search takes about 2 s.

In conversion TOP - VMID = pedestal + DAC - G·(VIN - VREFN), and CMP = 1 keeps the bit under trial while TOP - VMID is below the trip point. The input therefore looks (trip - pedestal)/G higher than it is, and the TIA's output at zero current adds its own offset:

    offset_lsb = [ (V_OUT(0) - VREFN) + (trip - pedestal) / G ] / LSB

A positive offset raises every code. At tt, sample 1 has a trip point of 4.39 mV, a pedestal of -0.20 mV, a TIA offset of 1.59 mV and G = 0.9845, which gives (1.59 + 4.59/0.9845)/0.879 = 7.12 LSB.

A negative offset leaves a dead zone: photocurrents up to -offset·LSB/R_T read as zero current, where R_T is the high range's transimpedance measured at that corner between 0 and 0.8 µA.

## Results

Eight mismatch samples at each corner, from `signoff sim signoff/tacet.toml model --corner CORNER -j 3`, on the schematics. The sigma columns are over the eight samples.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| MSB step w9 | 503.94 to 504.17 | 505.73 to 505.94 | 501.39 to 501.64 | LSB |
| Half step | 0.489 to 0.494 | 0.491 to 0.496 | 0.486 to 0.492 | LSB |
| G | 0.9845 | 0.9880 | 0.9795 | |
| Largest carry DNL | 0.073 to 0.265 | 0.059 to 0.277 | 0.098 to 0.273 | LSB |
| DNL at 512, sigma | 0.167 | 0.155 | 0.183 | LSB |
| Trip point | -7.02 to 6.27 | -7.13 to 5.70 | -5.00 to 7.16 | mV |
| Trip point, sigma | 5.01 | 4.78 | 4.76 | mV |
| Pedestal | -0.207 to -0.178 | -0.193 to -0.179 | -0.213 to -0.173 | mV |
| Comparator noise (estimate from .noise) | 0.399 to 0.406 | 0.334 to 0.340 | 0.455 to 0.463 | LSB |
| TIA offset | -2.12 to 2.08 | -1.64 to 2.55 | -2.49 to 1.93 | mV |
| Transimpedance, high range | 100.5 to 100.8 | 110.5 to 110.7 | 89.2 to 89.4 | kOhm |
| Converter offset | -6.69 to 9.29 | -6.00 to 9.08 | -6.35 to 10.73 | LSB |
| Converter offset, sigma | 5.85 | 5.51 | 5.78 | LSB |
| Dead zone | 0 to 0.058 | 0 to 0.048 | 0 to 0.063 | µA |
| CPU time per sample | 21 to 36 | 27 to 34 | 33 to 34 | s |

The CPU time includes every simulation and varied by a third between two runs at tt on a shared machine. Two of the eight samples (5 and 6) have a negative offset at every corner, and their dead zone is the largest, at 0.063 µA at ff_hot.

## Comparator memory

The residue estimate takes the 18 repeat firings as independent. `make comparator-memory` runs `signoff sim signoff/tacet.toml comparator_memory --corner tt --samples 8 -j 3`, which searches the trip point of a firing that follows eight firings 16 LSB below it (a run of ones) and eight firings 16 LSB above it (a run of zeros), in the trip deck at typical, for the same eight mismatch samples as the model bench. The memory is the trip point after ones less the trip point after zeros, in LSB on TOP, and the search resolves 0.018 LSB.

| Sample | First firing | After ones | After zeros | Memory |
|---|---|---|---|---|
| nominal | 1.9546 mV | 1.9546 mV | 1.9548 mV | -0.0003 LSB |
| 1 | 4.3888 mV | 4.4998 mV | 4.3890 mV | 0.126 LSB |
| 2 | 5.7976 mV | 5.8452 mV | 5.7661 mV | 0.090 LSB |
| 3 | 1.8020 mV | 1.8021 mV | 1.7865 mV | 0.018 LSB |
| 4 | 6.2662 mV | 6.2663 mV | 6.2344 mV | 0.036 LSB |
| 5 | -7.0246 mV | -5.6602 mV | -7.0245 mV | 1.552 LSB |
| 6 | -4.8469 mV | -3.8316 mV | -4.8467 mV | 1.155 LSB |
| 7 | 5.1297 mV | 5.1296 mV | 5.1296 mV | 0.000 LSB |
| 8 | 1.6894 mV | 1.7051 mV | 1.6893 mV | 0.018 LSB |

The nominal row comes from the same bench without `--samples`. A positive memory means that a one makes the next one more likely. Before the tested firing the comparator is fully reset in both cases (XP, XN, LP, LN and TAIL at VDD, and TOP the same within 10 µV), and only the SR latch's state differs, so its state-dependent load on OUTP and OUTN moves the trip point. In samples 5 and 6 this is over 1 LSB, against a comparator noise of 0.4 LSB, so there the repeat firings are far from independent. The operating point left the latch at Q = 0 in the sample checked, and the first firing's trip point lies within 0.04 mV of the one after zeros in all eight. The plates were on one source through 10 ohm, not on their own switches.

## What the bench does not see yet

The trip point depends on the bottom plates' impedance. In the trip deck it was 1.58 mV with the plates through 100 ohm and 4.00 mV through 500 ohm, at typical without mismatch. The same search in the DAC deck, through the real dac_switch cells, gave 1.57 mV at code 0, 1.81 mV at code 512 and 2.36 mV at code 511, against 1.95 mV in the trip deck at 10 ohm. A trial through the real switches costs about 6 s, so the bench keeps the 10 ohm deck, whose figure lies within 0.4 mV of these three. The difference between codes 511 and 512 would widen code 511 by about 0.6 LSB, a DNL at the MSB carry that the weights do not show, and the model does not take it into account yet.
