# Model bench

The model bench measures the block parameters that the behavioural model of the converter takes, at each corner and mismatch sample: the DAC's steps, the comparator's trip point and noise, the top plate's pedestal and the TIA's offset and transimpedance. From these it works out the converter's offset and the dead zone that a negative offset leaves at the bottom of the high range. The conversion and the SNDR come next, in the same command.

It is the command bench `model` in `signoff/tacet.toml`, which runs `PYTHONPATH=model build/venv/bin/python -m tacet.model_bench` once for each sample (seeds 1 to 8) at tt, ss_cold and ff_hot. Each run writes its decks into signoff's run folder, includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in them, and drives ngspice one command at a time over a pipe, so that the trip point search can pick its next trial. A failed simulation, a failed measure or an unreadable figure stops the run with a non-zero exit. The decks are in `model/tacet/blocks.py` and the arithmetic in `model/tacet/converter.py`.

| Deck | Circuit | Figures |
|---|---|---|
| `dac.sp` | the `sar` subcircuit of `spice/sar.spice` (dac_switch, cdac, top_switch, comparator and their kit buffers), input at mid-scale through 100 ohm | `w9_lsb` to `w0_lsb`, `half_step_lsb`, `dac_gain`, `dnl_512_lsb` to `dnl_2_lsb`, `carry_dnl_lsb` |
| `trip.sp` | comparator, SR latch of kit NOR gates, top_switch and cdac with the SAR's clock and top-plate buffers, every bottom plate on one bench source through 10 ohm | `trip_mv`, `pedestal_mv` |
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

The trip point is found by bisection on the step of the bottom plates. Each trial starts from the operating point with the top plate on VMID, opens top_switch, steps the plates half a cycle later (where SAMPLE falls in the channel), fires the comparator half a cycle after that, and reads CMP at the next rising edge. The steps of ±33 mV at the two ends must take TOP beyond ±30 mV, about ±5σ of the offset, and 12 halvings leave a bracket of 16 µV on TOP. `trip_mv` is TOP - VMID at the firing edge where CMP changes, and CMP = 1 below it. The SR latch starts at Q = 0, set by a nodeset, so that the operating point converges with either solver and every trial has the same history. `pedestal_mv` is TOP - VMID after top_switch has opened, just before the plates move. Each trial's firing runs with a 100 ps ceiling on the time step (see the comparator memory below).

In conversion TOP - VMID = pedestal + DAC - G·(VIN - VREFN), and CMP = 1 keeps the bit under trial while TOP - VMID is below the trip point. The input therefore looks (trip - pedestal)/G higher than it is, and the TIA's output at zero current adds its own offset:

    offset_lsb = [ (V_OUT(0) - VREFN) + (trip - pedestal) / G ] / LSB

A positive offset raises every code. At tt, sample 1 has a trip point of 1.32 mV, a pedestal of -0.21 mV, a TIA offset of 1.75 mV and G = 0.9809, which gives (1.75 + 1.53/0.9809)/0.879 = 3.76 LSB.

A negative offset leaves a dead zone: photocurrents up to -offset·LSB/R_T read as zero current, where R_T is the high range's transimpedance measured at that corner between 0 and 0.8 µA.

## Results

Eight mismatch samples at each corner, from `signoff sim signoff/tacet.toml model -j 3`, with the comparator on its extracted layout, the SR latch of kit NOR gates, and the other blocks on their schematics. The sigma rows are over the eight samples.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| MSB step w9 | 502.09 to 502.32 | 504.31 to 504.52 | 498.94 to 499.19 | LSB |
| Half step | 0.487 to 0.493 | 0.490 to 0.495 | 0.484 to 0.489 | LSB |
| G | 0.9809 | 0.9852 | 0.9748 | |
| Largest carry DNL | 0.075 to 0.267 | 0.073 to 0.275 | 0.096 to 0.287 | LSB |
| DNL at 512, sigma | 0.167 | 0.155 | 0.183 | LSB |
| Trip point | -1.74 to 9.64 | -2.72 to 8.62 | -0.38 to 11.20 | mV |
| Trip point, sigma | 3.34 | 3.31 | 3.43 | mV |
| Pedestal | -0.211 to -0.170 | -0.195 to -0.175 | -0.219 to -0.161 | mV |
| Comparator noise (estimate from .noise) | 0.359 to 0.370 | 0.284 to 0.295 | 0.427 to 0.439 | LSB |
| TIA offset | -1.99 to 2.22 | -1.53 to 2.67 | -2.34 to 1.98 | mV |
| Transimpedance, high range | 100.5 to 100.8 | 110.5 to 110.7 | 89.2 to 89.5 | kOhm |
| Converter offset | -3.02 to 9.71 | -3.54 to 8.91 | -1.96 to 11.27 | LSB |
| Converter offset, sigma | 3.70 | 3.64 | 3.81 | LSB |
| Dead zone | 0 to 0.026 | 0 to 0.028 | 0 to 0.019 | µA |
| CPU time per sample | 36 to 42 | 34 to 43 | 33 to 40 | s |

The CPU time includes every simulation, on a machine that ran other simulations at the same time. Two of the eight samples have a negative offset at each corner, and the widest dead zone is 0.028 µA at ss_cold. G falls below the plan's 0.98 at tt and ff_hot, because the drawn comparator's input pair adds to the top plate's parasitics and the cap-low array is only 2.03 pF. It shows in the gain error, which is reported and not bound.

## Comparator memory

The residue estimate takes the 18 repeat firings as independent. `make comparator-memory` runs `signoff sim signoff/tacet.toml comparator_memory --corner tt --samples 8 -j 3`, which searches the trip point of a firing that follows eight firings 16 LSB below it (a run of ones) and eight firings 16 LSB above it (a run of zeros), in the trip deck at typical, for the same eight mismatch samples as the model bench. The memory is the trip point after ones less the trip point after zeros, in LSB on TOP, and the search resolves 0.018 LSB. A positive memory means that a one makes the next one more likely.

| Sample | First firing | After ones | After zeros | Memory |
|---|---|---|---|---|
| 1 | 1.3151 mV | 1.3158 mV | 1.3161 mV | -0.0003 LSB |
| 2 | 2.6109 mV | 2.6117 mV | 2.6114 mV | 0.0003 LSB |
| 3 | 5.5797 mV | 5.5808 mV | 5.5811 mV | -0.0004 LSB |
| 4 | 3.3060 mV | 3.3065 mV | 3.3067 mV | -0.0002 LSB |
| 5 | 2.9418 mV | 2.9421 mV | 2.9432 mV | -0.0013 LSB |
| 6 | -1.7417 mV | -1.7408 mV | -1.7402 mV | -0.0006 LSB |
| 7 | 5.1967 mV | 5.1975 mV | 5.1972 mV | 0.0003 LSB |
| 8 | 9.6442 mV | 9.6449 mV | 9.6450 mV | -0.0001 LSB |

Every shift is far below the search's resolution, so the comparator shows no memory at typical. The firings of the search run with a 100 ps ceiling on the time step. With ngspice's default ceiling of 1 ns the same bench showed shifts of up to 0.70 LSB, which came from the time steps taken through regeneration and not from the circuit (see the design notes).

## What the bench does not see yet

The trip point depends on the bottom plates' drive. The trip deck gives 2.91 mV at tt on the nominal draw (`signoff sim crossings/tacet.toml model --corner tt --samples 0`). A scratch search through the real dac_switch cells, with the same 100 ps ceiling, gave 3.40 mV at code 0, 3.47 mV at code 511 and 3.79 mV at code 512. A trial through the real switches costs about 6 s before the tighter time step, so the bench keeps the 10 ohm deck. Its offset is therefore up to 1 LSB low, and the 0.37 LSB between codes 511 and 512 is a DNL at the MSB carry that the weights do not show. The model does not take it into account yet.
