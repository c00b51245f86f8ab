Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Every finding below was shown with a failing case. A second reading of the plan and the specification, with nothing simulated, added cases C1 and C2. A reading of the first build added B1 to B9 (B7 to B9 are its minor findings), and the mismatch benches of the drawn comparator found D1 and D2. A reading of the second build and one more reviewer of the plan's next part (the table's range, the programmable pilot-tone frequency, the SAR core's layout) added E1 to E9. E7 to E9 concern the drawn SAR core and are covered. E1 to E4 are covered by the table's range, the wider upper PMOS of dac_switch, the comparator's mirrored tracks and Y's clamp, and E5 and E6 by the programmable rate's benches and its rule for P. A reading of the drawn SAR core, and one more reviewer of the TIA's layout plan, added F1 to F8. F1, F2 and F8 are covered, and F3 to F7 belong to the datasheet's mismatch rows and the TIA's layout, which are not built yet. The table keeps the failing case, its severity, the fix, and the test or run that covers it. Where nothing covers a fix yet, the table says so and why.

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
     - The logic bench's case of VIN = 1.00 V against the MSB trial, and the planted fault that reverses the sense in the logic, which the logic bench catches. In the channel bench a reversed sense would complement the codes and show as a gain error near -200 %, which is reported and gates nothing, and the linearity rows do not see it. The agreement row gates it on the transistors at every corner, because the model keeps a bit on CMP = 1.
   * - R2
     - Without noise all 18 firings agree, so ±1 LSB end entries made Y jump 2 LSB between the model and the transistors for an input 0.02 LSB above a trial level.
     - serious
     - After b0 the terminating unit moves from VREFN to VMID (+½ LSB), and the table is the ML estimate clipped at ±½ LSB, so noise-free Y rounds to the nearest LSB.
     - Table generator tests (clip at both ends), the model's test that noise-free Y lies within 0.5 LSB of the input, and the agreement row at every corner.
   * - R3
     - The kit's MIM symbol writes m but no mult, so an MSB drawn with MF = 512 gets one mismatch draw at single-unit sigma, 2.1 LSB on the MSB weight.
     - serious
     - Every unit is its own instance (instance arrays in the CDAC schematic), so each gets its own draw.
     - The CDAC netlist holds 1024 unit instances, and the model bench reads each bit's weight at 8 mismatch samples a corner, with the row dac_carry_dnl on the largest DNL at the major carries. The sndr row converts with those weights at every corner and sample.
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
     - tia_noise prints the integrated output noise at every corner, and the model bench measures it again at each sample (tia_noise_uv) for the sndr row.
   * - R8
     - With res_high_po at +17 %, 8 µA maps beyond the 0.9 V span, a -1 dBFS tone defined as a current clips at ss_cold, and folded harmonics take the SNDR to 63 to 65.5 dB.
     - serious
     - dBFS refers to the converter's span, and the tone's amplitude and centre are set from the transimpedance and offset measured at that corner. The 10/50/90 % points stay inside the span at every corner.
     - Linearity rows at every corner. The model bench sets the tone from the transimpedance and offset that it measures at each corner and draw (sndr row), and it ran on the nominal draw at the eight crossings (see the design notes).
   * - C1
     - The terminating unit's PMOS has at most 0.85 V of gate drive towards VMID, so the half-LSB step is lost and Y reads D + 1 for an input just above D while every row passes. A transient of a 2/0.15 PMOS from VMID onto one 2.65 fF unit showed it at ss_cold (the plate reached 0.66 V after 13.5 ns and 0.76 V after 40 ns) but not at tt, where it reached 0.85 V.
     - serious
     - Every bottom-plate switch has a low-threshold transmission gate to its upper level, so the terminating unit reaches VMID at every corner.
     - The project's row half_step holds the terminating unit's step at the first repeat firing between 0.45 and 0.55 LSB at every corner (channel bench). The model converts with the half step measured at the firing edge, which the row dac_half_step holds at every corner and sample.
   * - C2
     - With a 4 ns DAC time constant at ss_cold the MSB trial is 8.8 LSB short at the firing edge, and no row sees it because the model uses settled weights and the three channel codes miss the affected levels. In this design the MSB plate is within 0.001 LSB of its reference at the firing edge at every corner (channel bench), so the case does not hold now, but nothing else would have caught it.
     - serious
     - The DAC switch keeps τ at or below 1.45 ns on the MSB at ss_cold. The model's deck is to measure the trial steps at the firing edge and apply the remaining errors.
     - The project's row msb_settling holds the MSB plate within 0.1 LSB of its reference at the firing edge, on the MSB trial and at the next trial, at every corner (channel bench). The model bench reads every step at the firing edge, so any settling that is left enters the conversion and the sndr row.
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
     - Bit lines B4 and B3 swapped where the SAR wires them to the CDAC (`tests/faults/cdac_bit_lines_swapped.patch`), aimed at the project's row sndr_typical, which runs once, at tt on the nominal draw.
     - The faults check in CI. Shown once on a patched copy with `signoff sim signoff/tacet.toml model --corner tt --samples 0`: 49.4 dB against 73.3 dB unpatched.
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
     - The agreement bench searches the trip point through the SAR's own switches, in the repeat-firing state at mid-scale and after the same sampling sequence (3.46 mV at tt on the nominal draw). The model bench keeps the 10 ohm deck for its CPU time, so its printed offset is about 0.6 LSB low, which leaves the SNDR as it is. The 0.37 LSB between codes 511 and 512 is not modelled.
     - The agreement row at every corner. The code dependence stays in the open items.
   * - B7
     - The trip point from a ramp (1.66 mV at tt) and the level where the channel's 18 firings split (1.95 mV) differ by 0.33 LSB, and the top plate's pedestal is 0.22 LSB.
     - minor
     - The offset comes from one transient through sampling, top_switch opening and a firing, in the model bench's trip deck and, through the SAR's own switches, in the agreement bench.
     - The agreement row at every corner.
   * - B8
     - At ff_hot a -1 dBFS tone peaks at 9.68 µA in the high range, above its 8 µA full scale, so a transfer measured up to full scale would be extrapolated.
     - minor
     - The model bench sweeps the TIA's DC transfer from zero to 5 % past the tone's peak at each corner and draw, and the model refuses any current outside the sweep.
     - The model's tests of the refusal, and the bench's transfer_top_ua (about 10 µA at ff_hot).
   * - B9
     - tests/test_table.py formatted sigma with :g while the generator writes the whole value, so a table regenerated from a bench's printed sigma broke a test.
     - minor
     - The test formats sigma as the generator does and reads the entries from the committed table.
     - The table tests.
   * - E1
     - The table clips the ML estimate at ±½ LSB, the range of an ideal residue, while the comparator's noise on the ten trials leaves residues beyond it, so the SNDR stretch goal is missed at ff_hot by the table's range rather than by the circuit (71.30 dB at c = ½, 71.98 dB at c = 0.625, 72.42 dB at c = ¾ on a copy with the table regenerated).
     - serious
     - The range c taken from the residue's distribution with noisy trials at tt, between ½ and ¾, bounded by the agreement row (a noise-free flip at the repeat threshold moves Y by 2c).
     - ``make table-range`` (mean residue behind the end counts 0.75 LSB at tt, agreement bound 0.625 LSB, so c = 0.625), the table's tests (noise-free Y within c of the input, both ends clipped, a c outside ½ to 1 refused), and sndr_stretch at every corner and draw in CI (72.95 dB at the worst, ff_hot sample 7, against 71.30 dB at c = ½).
   * - E2
     - Each firing kicks the floating top plate, and the decision is taken while TOP moves through the bottom plates' switches, so the trip point depends on the code (3.40, 3.47 and 3.79 mV at codes 0, 511 and 512 at tt). The model takes one offset, and at ss_cold and ff_hot it put the 90 % code's residue 0.14 LSB below the repeat threshold while the transistors fired 18 ones.
     - serious
     - Lowered at its source. The MSB plate returned TOP through a PMOS of 389 Ω and an NMOS of 273 Ω (ss_cold), so dac_switch's upper PMOS is now 28/0.35 in place of 16/0.35, and the step from code 511 to 512 fell from 0.14 to 0.37 LSB to 0.11 LSB at most. The agreement bench also takes the trip point through the real switches at the code that each conversion reaches.
     - ``make trip-codes`` at every corner (the design notes' table: 0.00, −0.11 and +0.04 LSB from code 511 to 512 at tt, ss_cold and ff_hot), and the agreement row at every corner with the trip point at each code and c = 0.625 (0.625, 0 and 0.875 LSB at tt, ss_cold and ff_hot in CI, each from a conversion whose residue lies within 0.04 LSB of the threshold, so at least 0.625 LSB of margin).
   * - E3
     - The comparator's horizontal tracks run INN, XP, XN, TAIL, INP, so XN sits beside TAIL and XP does not (2.28 fF against 1.79 fF to TAIL), and the nominal trip point moved from 3.47 mV on the schematic to 2.91 mV extracted.
     - minor
     - The tracks now run INN, XP, TAIL, XN, INP, with INN as long as INP and the TAIL columns crossing all four, so XP and XN have 2.46 and 2.51 fF to TAIL. The trip point rose to 4.50 mV in the 10 ohm deck and 5.06 mV through the switches at code 511, away from the 3.16 mV of the comparator without its wiring, because the old stack's two asymmetries had cancelled others that remain, chiefly the stacked LP/LN tracks (design notes, Comparator).
     - ``make comparator-couplings``, and signoff/comparator.toml's sign-off (DRC, LVS, comparator_noise and the planted fault on the new stack).
   * - E4
     - With c above ½, 16·0 + 8 + E(0) is negative, the commonest result at zero light, and a 15-bit unsigned Y wraps to 32766.
     - serious
     - Y = max(0, 16·CODE + 8 + E(k)) in the logic and the model.
     - The logic bench's conversions with CODE = 0 and k = 0 and 1 (Y = 0) and CODE = 1023 with k = 18 (Y = 16386), against the cycle reference, and the table's and the control model's tests of the clamp.
   * - E5
     - The slower rate was to run on transistors at tt alone, while the specification's benches reach both ends of the temperature range.
     - minor
     - The slower channel at P near 96 at every corner.
     - The channel_slow bench converts the three photocurrents at P = 96 on the transistor channel (extracted SAR core) at tt, ss_cold and ff_hot, and the row linearity_slow holds their line to 3 LSB. The row power_slow prints its power.
   * - E6
     - With δ = fs/144 exactly, the third harmonic folds onto the band's lower edge and half of its window lobe counts as in-band distortion.
     - minor
     - 3δ at least fs/48 + 5 bins, which still leaves three integer P at 128 kHz.
     - The datasheet's rule for P, from the model's function that lists the usable P for a pilot frequency. Its tests refuse a P whose third harmonic's lobe reaches the band and find at least three P for every pilot from 8.5 to 128 kHz (65, 66 and 67 at 128 kHz). The model bench's SNDR at P = 1023 (row sndr_slow) converts the tone at fs·21/80 at every corner and draw.
   * - E7
     - At ff_hot the array is 2.03 pF, so 50 fF of top-plate parasitics give G = 0.976, below the plan's 0.98 (the second build measured 0.975).
     - minor
     - G at or above 0.97 at every corner, which allows 63 fF on TOP at ff_hot with the comparator's input. The drawn array adds 15.8 fF of its own to TOP (8.4 fF to VSS, 7.5 fF to the substrate), and its 292 fF to the bit lines outside the MIM units moves with the plates, so it counts in the signal.
     - The model bench's dac_gain on the drawn core at every corner and draw: 0.9868, 0.9894 and 0.9831 at tt, ss_cold and ff_hot (`signoff run signoff/tacet.toml`), and the array's own cdac_gain in `signoff/cdac.toml`, 0.9872 to 0.9922 over 8 draws a corner.
   * - E8
     - The plan counted 1025 active units, and a 32 by 32 array has no centre cell for b0 and BT.
     - minor
     - 1024 units in a ring of 132 dummies. b0 and BT take two diagonal central cells and b1 the other two, and every bit from b1 up is point-symmetric about the array's centre by a rule in `layout/cdac.tcl`.
     - LVS of the array in `signoff/cdac.toml`: the 1024 units match the schematic, and the dummies, with both plates on VSS, are dropped.
   * - E9
     - A met2 bit line's coupling to the met4 TOP straps grows with its routed length (b0's line would run about 40 µm to one 2.65 fF unit), and 0.27 fF is 0.1 LSB at a carry.
     - minor
     - Each plate drops onto a met2 spine of its own bit under its column, the spines fill the array between 0.14 µm slits, and TOP's straps run up the columns over them, so every unit sees the same strap over the same metal. The small bits' tracks in the central columns run in met1 under the spines. The straps run along the bit lines, not across them as the plan had it, because the spines leave no gap to cross.
     - `make cdac-couplings`: every bit within 0.041 fF of its share of the 292 fF (the table is in the design notes). The array's carry DNL, cdac_carry_dnl, is at most 0.203 LSB over 8 draws at each corner, and dac_carry_dnl through the real switches at most 0.281 LSB.
   * - F1
     - cdac_gain carried ``stretch = true``, so G's bound of 0.97 gated nothing, and a change that put 100 fF on TOP would pass with G near 0.95.
     - minor
     - The row gates.
     - cdac_gain in ``signoff/cdac.toml`` at every corner and draw, at least 0.97 (0.9872 to 0.9922 over 8 draws at each corner, ``bash .ci/run``).
   * - F2
     - CI took 30.5 minutes. The agreement bench at ff_hot was its critical path (about 250 s of parameter decks, then about 1165 s of transistor channel), the extracted switches doubled the channel's cost per Newton iteration, and the small configurations ran one after another after tacet.toml.
     - serious
     - The agreement bench starts its channel first and runs its decks beside it. dac_switch is drawn in fewer, wider fingers (56 extracted devices against 73), which takes 19 % off each iteration of the channel. The small configurations run beside tacet.toml, each with its own log. Schematic-against-extracted figures come from ``make views``, outside CI.
     - The channel's rusage before and after the new layout, and CI's wall time with the tacet spec folder's start and end (30 min 39 s for the whole run, the tacet spec folder written from 14:10:31 to 14:38:56, the channel's own CPU time 1,265 s at tt). Both are in the design notes.
   * - F3
     - The array's mismatch comes from the kit's combined models (0.41 % for the drawn unit). The kit's per-device model files give about 2.8 % per √µm², which would put the MSB carry's sigma near 0.8 LSB.
     - minor
     - The datasheet states which model set its mismatch figures come from, and the carry DNL's sensitivity to the unit's sigma.
     - Not covered yet. The datasheet does not state it.
   * - F4
     - tia_noise reads Rf's noise by device name, which an extracted tia_feedback renames, so the row would fail at every corner with its noise unchanged.
     - serious
     - tia_noise reads nets and sources only; the 4kT/R check moves to tia_feedback's own row.
     - Not covered yet. The TIA is not drawn.
   * - F5
     - The planted fault tia_cf_high_label patches the schematic, which an extracted tia_feedback no longer simulates, so pm_high would not move and the fault would not be caught.
     - serious
     - The label slip moves to tia_feedback.toml against LVS, and a fault that moves a row goes into hand-written SPICE.
     - Not covered yet. The TIA is not drawn, and the fault is caught today on the schematic.
   * - F6
     - Each res_high_po segment carries about 278 Ω of head and extra length, so a serpentine with the schematic's total length reads 278·(N − 1) Ω high and still passes LVS.
     - serious
     - The schematic draws each resistor as the layout's N segments, with lengths that give the intended value heads included.
     - Not covered yet. The TIA is not drawn.
   * - F7
     - tia_feedback's noise row with one window for three corners cannot catch two strapped segments of sixteen (7 %).
     - serious
     - The row is the ratio to a kit res_high_po of the intended value in the same deck, bounded at 0.97 to 1.03.
     - Not covered yet. The TIA is not drawn.
   * - F8
     - The channel and agreement benches fired the comparator under ngspice's trapezoidal default at a 1 ns ceiling, and the noise-free channel at tt split its 18 firings (13 and 10 ones) on residues that a 100 ps ceiling fires 18 times. The agreement row and E2 were read through that error.
     - serious
     - Eight settings were run side by side on the channel at tt and seven on the memory search. Gear at trtol 1 with a 1 ns ceiling gives the reference's counts and Y at 1.3 times the default's iterations and puts the trip point within 0.037 LSB of the reference, and every deck in which the comparator decides runs it (a test holds the model's decks equal to the channel bench).
     - The comparison tables in the design notes, and the agreement bench's counts at every corner beside the model's residues (in CI every count is 0 or 18 except the 50 % conversion at ss_cold, whose residue lies 0.005 LSB from the threshold, and split_counts is 0 at every corner).
   * - m1
     - Y was written two ways.
     - minor
     - Y = 16·CODE + 8 + E(k), with E(k) = round(16·e(k)) in the table.
     - RTL and table generator tests.
   * - m2
     - 2^14 samples hold a non-integer number of tone periods, so leakage limits an unwindowed SNDR to 17 dB.
     - minor
     - A 4-term Blackman-Harris window.
     - The SNDR measurement's tests: an unwindowed -1 dBFS tone reads 18 dB and a windowed one above 85 dB.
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
     - The sndr row at every corner and draw.
   * - m7
     - A range switch above about 210 ohm pushed 80 µA past VREFP at ss_cold.
     - minor
     - Low-range full scale is 75 µA.
     - tia_loop runs the low range at 75 µA.
   * - m8
     - At ss_hot, sf_hot, fs_hot and ff_cold, 8 µA in the high range reaches full scale.
     - minor
     - 8 µA is stated as nominal, and the datasheet gives the crossings' figures.
     - The Crossings document's gain_error and offset_error rows.
