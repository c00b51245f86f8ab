Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Every finding below was shown with a failing case. A second reading of the plan and the specification, with nothing simulated, added cases C1 and C2. A reading of the first build added B1 to B6, and the mismatch benches of the drawn comparator found D1 and D2. The table keeps the failing case, its severity, the fix, and the test or run that covers it. Where nothing covers a fix yet, the table says so and why.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With TOP on the comparator's INP, VIN = 1.00 V against the 0.85 V MSB trial gives CMP = 0, so the MSB is cleared although VIN is above the trial.
     - serious
     - TOP drives INN and VMID drives INP, so CMP = 1 means VIN above the DAC level. The logic uses that sense.
     - The logic bench's case of VIN = 1.00 V against the MSB trial, and the planted fault that reverses the sense in the logic, which the logic bench catches. In the channel bench a reversed sense would complement the codes and show as a gain error near -200 %, which is reported and gates nothing, and the linearity rows do not see it. The agreement row, which will gate it on the transistors, is not built yet.
   * - R2
     - Without noise all 18 firings agree, so ±1 LSB end entries made Y jump 2 LSB between the model and the transistors for an input 0.02 LSB above a trial level.
     - serious
     - After b0 the terminating unit moves from VREFN to VMID (+½ LSB), and the table is the ML estimate clipped at ±½ LSB, so noise-free Y rounds to the nearest LSB.
     - Table generator tests (clip at both ends). The agreement row and the model test of noise-free Y are not built yet.
   * - R3
     - The kit's MIM symbol writes m but no mult, so an MSB drawn with MF = 512 gets one mismatch draw at single-unit sigma, 2.1 LSB on the MSB weight.
     - serious
     - Every unit is its own instance (instance arrays in the CDAC schematic), so each gets its own draw.
     - The CDAC netlist holds 1024 unit instances, and the model bench reads each bit's weight at 8 mismatch samples a corner, with the row dac_carry_dnl on the largest DNL at the major carries. The sndr row is not built yet.
   * - R4
     - The kit's 1 µm unit is 2.65 fF at tt and 3.46 fF at cap high, so the MSB is 1.77 pF at ss_cold, which a switch sized for 1 pF settles in 17.7 ns against the 13.5 ns available.
     - serious
     - Budgets use the kit's unit. The DAC switch keeps τ at or below 1.45 ns on 1.77 pF, and the cap-high CDAC is the TIA's load.
     - Linearity row at ss_cold, and tia_loop at ss_cold with the cap-high CDAC.
   * - R5
     - One compensation for both ranges: set for 60° at the high range's crossover, the low range crosses at 7 to 11 MHz with 31° to 55°.
     - serious
     - The second pole is placed for the low range, at 30 MHz or more with the ss_cold load, and Cf_low is at least 3 pF.
     - pm_low and pm_high rows at every corner.
   * - R6
     - At low-range full scale the output stage sources 75 µA, gm2 halves, and the nulling resistor leaves a right-half-plane zero.
     - serious
     - The output stage's load carries at least 150 µA. The loop is measured at zero and full-scale current, with the sampling switch closed and open, and each row takes the worst case.
     - pm_low and pm_high rows.
   * - R7
     - With 40 nV/rtHz of white en and a noise gain near 4, the TIA's folded output noise is 0.41 to 0.45 LSB against a 0.25 LSB share.
     - serious
     - White en below 20 nV/rtHz (gm1 at least 0.15 mS), for about 200 µV of integrated output noise at ff_hot.
     - tia_noise prints the integrated output noise at every corner. The sndr row that uses it is not built yet.
   * - R8
     - With res_high_po at +17 %, 8 µA maps beyond the 0.9 V span, a -1 dBFS tone defined as a current clips at ss_cold, and folded harmonics take the SNDR to 63 to 65.5 dB.
     - serious
     - dBFS refers to the converter's span, and the tone's amplitude and centre are set from the transimpedance and offset measured at that corner. The 10/50/90 % points stay inside the span at every corner.
     - Linearity rows at every corner. The model's tone set-up and the runs at the crossings are not built yet.
   * - C1
     - The terminating unit's PMOS has at most 0.85 V of gate drive towards VMID, so the half-LSB step is lost and Y reads D + 1 for an input just above D while every row passes. A transient of a 2/0.15 PMOS from VMID onto one 2.65 fF unit showed it at ss_cold (the plate reached 0.66 V after 13.5 ns and 0.76 V after 40 ns) but not at tt, where it reached 0.85 V.
     - serious
     - Every bottom-plate switch has a low-threshold transmission gate to its upper level, so the terminating unit reaches VMID at every corner.
     - The project's row half_step holds the terminating unit's step at the first repeat firing between 0.45 and 0.55 LSB at every corner (channel bench). The model's use of the measured step is not built yet and stands on the pending list.
   * - C2
     - With a 4 ns DAC time constant at ss_cold the MSB trial is 8.8 LSB short at the firing edge, and no row sees it because the model uses settled weights and the three channel codes miss the affected levels. In this design the MSB plate is within 0.001 LSB of its reference at the firing edge at every corner (channel bench), so the case does not hold now, but nothing else would have caught it.
     - serious
     - The DAC switch keeps τ at or below 1.45 ns on the MSB at ss_cold. The model's deck is to measure the trial steps at the firing edge and apply the remaining errors.
     - The project's row msb_settling holds the MSB plate within 0.1 LSB of its reference at the firing edge, on the MSB trial and at the next trial, at every corner (channel bench). The model's part is not built yet and stands on the pending list.
   * - B1
     - The channel bench read the MSB plate's fall on the 50 % conversion, which assumes that the MSB is cleared there. At ss, 1.62 V, 85 °C the 50 % code is 537 and at ff, 1.98 V, -40 °C it is 513, so the plate stays on VREFP, the figure reads 511.9 LSB and msb_settling fails for a reason that is not settling. A mismatch draw can do the same at ss_cold, where the code is 506.
     - serious
     - The rise and the fall are read on the 10 % conversion, where D9 = 0, and the plate that stays on VREFP at the next trial on the 90 % conversion, where D9 = 1. The bench prints no msb_settle_lsb unless the two codes show those decisions, so the row fails rather than pass on the wrong edge.
     - msb_settling at the three corners in CI, and at the eight crossings of `make crossings`.
   * - B2
     - The comparator offset bench ramped TOP from 0 to +8 mV, while with the kit's mismatch the trip point spread from -15 mV to +9.7 mV over 24 draws at tt, so most draws found no flip and printed nothing.
     - serious
     - The model bench's trip deck searches ±30 mV by bisection on the floating top plate and fails when either end does not reach beyond the search range. The old bench is gone.
     - The model bench's trip_mv at 8 samples a corner in CI.
   * - B3
     - A draw with a trip point of -15 mV shifts every code down by about 17 LSB, so zero and small photocurrents read code 0, and no row sees it because the offset is reported and not bound.
     - serious
     - The input pair is now 11/0.4 (from 6.5/0.15), which brings the trip point's sigma from about 7 mV to about 3 mV. The model bench prints the converter's offset and the dead zone in the high range at each draw. No pedestal is designed in, because the kickback already gives about +5 LSB at tt and a further pedestal would cost span for the whole range.
     - The model bench's offset_lsb and dead_zone_ua at 8 samples a corner in CI, and the README's offset section.
   * - B4
     - With the mismatch decks as benches of their own, the model bench running them again, the faults and the flow, CI came to 27 to 29 minutes on 8 cores, and over 30 at 2.5 minutes a model sample.
     - serious
     - The mismatch decks are the model bench's first part and run once a sample, at 35 to 45 CPU-s a sample. The comparator's memory is measured at tt only, by a make target.
     - CI's wall time, given with each landing. The model bench prints its own CPU time (cpu_s).
   * - B5
     - The circuit fault that must move a figure of the model has little to act on, because a static DAC error's harmonics fall out of the band.
     - serious
     - A gross but plausible slip, such as two of the CDAC's bit lines swapped, aimed at a row that runs few times.
     - Not covered yet: the model's conversion and its SNDR are not built. Listed in the open items.
   * - B6
     - comparator_noise loads the comparator with the project's sr_latch, which a configuration listing only the comparator does not supply. Listed with no layout, the latch made signoff judge the row on the schematic alone.
     - serious
     - The SR latch is now two kit NOR gates (sky130_fd_sc_hd__nor2_1), so the comparator's load is a drawn kit cell in the channel and in every bench, and the project's own latch is gone.
     - signoff/comparator.toml's comparator_noise row on the extracted comparator at every corner.
   * - D1
     - In the model bench's first cut the comparator's trip point moved by up to 0.7 LSB after a run of ones against a run of zeros, which would break the residue estimate's assumption that the 18 firings are independent. The shift came from the transient's time step through regeneration, not from the circuit.
     - minor
     - The search's firings run with a 100 ps step ceiling, which brings the shift under 0.002 LSB in every sample.
     - make comparator-memory (8 samples at tt, results in the Model bench document).
   * - D2
     - The trip point depends on the bottom plates' drive. Through the real dac_switch cells it is 3.40, 3.47 and 3.79 mV at codes 0, 511 and 512 at tt, against 2.91 mV in the trip deck, whose plates share one source through 10 ohm.
     - minor
     - None yet. The printed offset is up to 1 LSB low, and the 0.37 LSB between codes 511 and 512 is a DNL at the MSB carry that the DAC weights do not show.
     - Not covered: a scratch search, listed in the open items for the model's conversion.
   * - m1
     - Y was written two ways.
     - minor
     - Y = 16·CODE + 8 + E(k), with E(k) = round(16·e(k)) in the table.
     - RTL and table generator tests.
   * - m2
     - 2^14 samples hold a non-integer number of tone periods, so leakage limits an unwindowed SNDR to 17 dB.
     - minor
     - A 4-term Blackman-Harris window.
     - Not covered yet: the SNDR measurement is not built.
   * - m3
     - With ±1 LSB end entries, noise-free quantization could spend 2 of the 3 LSB of the linearity row.
     - minor
     - With the ±½ LSB table, noise-free Y lies within 0.5 LSB of the input. mid_error_lsb is taken from Y.
     - Channel bench.
   * - m4
     - The MSB transition's sigma is 0.41 %·√1024 ≈ 0.13 LSB, not 0.1.
     - minor
     - Corrected in the budget.
     - The model bench's dnl_512_lsb over 8 samples a corner.
   * - m5
     - At ff_hot Rf is 87.9 kOhm and gives 0.47 pA/rtHz, and the 10 kOhm stretch needs en of 11.6 nV/rtHz or less.
     - minor
     - Corrected in the budget.
     - tia_noise at ff_hot.
   * - m6
     - The SNDR budget summed wrongly.
     - minor
     - Recomputed: 69.9 dB at tt, 68.5 dB at the worst corner's comparator noise.
     - Not covered yet: the sndr row is not built.
   * - m7
     - A range switch above about 210 ohm pushed 80 µA past VREFP at ss_cold.
     - minor
     - Low-range full scale is 75 µA.
     - tia_loop runs the low range at 75 µA.
