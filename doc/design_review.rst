Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Every finding below was shown with a failing case. A second reading of the plan and the specification, with nothing simulated, added cases C1 and C2. The table keeps the failing case, its severity, the fix, and the test or run that covers it. Where nothing covers a fix yet, the table says so and why.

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
     - The CDAC netlist holds 1024 unit instances. The mismatch runs of the model bench are not built yet.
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
     - Not covered yet: the model's mismatch runs are not built.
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
