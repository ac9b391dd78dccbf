Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and again by a second reading. The table keeps each failing case that held, what was done about it, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Exists
   * - 1
     - A ramp from -12 to 0 dBm misses T7 at ss_hot and T1 at ff_cold, so the crossing figure has nothing to measure where the gain error is largest.
     - serious
     - The ramp runs from -14 to +2 dBm over 100 clocks and crossings are interpolated between clocks. A comparator that never fires, or fires on the first judged clock, fails the figure.
     - ramp.sp at every corner; tests/test_ramp.py (T7 never fires, T1 set on the first clock)
     - yes
   * - 2
     - The kick of seven comparators on the shared DDA output makes a one-sided offset that a stiff-source offset bench cannot see.
     - serious
     - Each comparator's VIN input gets the same series res_high_po and local MIM as its tap input, and the array's kick is held to a 1.5 mV share by the project's own row.
     - offset.sp with VIN from witlev_dda against a stiff source (row array_kick)
     - yes
   * - 3
     - The code 0 level at -11 dBm sits only 12 mV below T1, and at the extreme corners codes 0 and 7 are never reached.
     - serious
     - End levels at -16 and +2 dBm, outside the 2.5 dB band at every corner.
     - stepped.sp at every corner, with the judged clocks of each code printed
     - yes
   * - 4
     - With pfet_01v8 loads and a strong-inversion bias the DDA input device leaves saturation at 1.6 V, ss, and DET falls below the pair's floor at ss_hot.
     - serious
     - nfet_01v8_lvt pairs with pfet_01v8_lvt loads, and a weak-inversion PTAT/R bias, so the detector drop goes as T and the sheet corner cancels.
     - headroom.sp at ss_cold and ss_hot (row buffer_input_range)
     - yes
   * - 5
     - The threshold budget does not close: -1.8 dB of gain, 5 mV of zero error and 3 mV of offset put T1 2.35 dB off.
     - serious
     - Gain share of 1.8 dB, zero-error target 3 mV, systematic offset with kick 1.5 mV, interpolated crossings. A remedy for the gain, if needed, is chosen from the corner runs with a new review.
     - ramp.sp at every corner; make ramp-long at ss_hot
     - yes
   * - 6
     - An offset sigma of 5 mV with 3 mV systematic gives a 7% chance that one of 210 fixed-seed draws exceeds 20 mV.
     - moderate
     - Comparators sized for 3 mV sigma (4 mV at most) with systematic offset under 1.5 mV.
     - offset.sp mean and sigma beside the worst value
     - yes
   * - 7
     - With alternating lower requests the hold rule could be read two ways.
     - moderate
     - The count runs over consecutive clocks below the current mode and clears on any request at or above it; at hold + 1 such clocks the mode steps down to the highest mode asked for in the count.
     - logic bench with hold 0, 1 and 15; stepped.sp mode misses
     - logic bench no, stepped.sp yes
   * - 8
     - A DDA slow to leave saturation holds code 7 and HPM after a drop, and no row sees it.
     - moderate
     - The stepped envelope drops from +2 to -16 dBm, and a judged clock also misses when OUT is more than 20 mV from its level's settled value.
     - stepped.sp at ss_cold and ff_cold
     - yes
   * - 9
     - At the extreme corners some stepped levels fall inside the band where comparisons are not judged.
     - moderate
     - A 10 mV band, the end levels of case 3, and the ramp judging every comparator.
     - ramp.sp and stepped.sp print judged and skipped clocks per comparator
     - yes
   * - 10
     - Mismatch of detector, replica and DDA is neither budgeted nor simulated. With a gain near 3.4, a few mV of input offset moves T1 by several dB while every nominal row passes.
     - serious
     - zero.sp is run over the fixed-seed mismatch samples, and the worst error and sigma are recorded beside the nominal row.
     - zero.sp with 30 mismatch samples (row zero_mismatch)
     - yes
   * - 11
     - The clock after each step is not judged, which is where a slow recovery gives a wrong code.
     - moderate
     - code_errors and the code and mode misses judge every clock after reset, the first after a step included. Only the settle miss, OUT within 20 mV of its level, leaves that clock out.
     - stepped.sp at tt (row function_typical); tests/test_stepped.py
     - yes
   * - 12
     - The ripple budget names only 1.7 GHz, but the detector passes the 850 MHz carrier itself, several times larger.
     - moderate
     - Ripple is taken over all frequencies at OUT and held to 3 mV peak by the project's own row.
     - settle.sp ripple_mv at every corner (row ripple)
     - yes

Review of the conversion change
-------------------------------

After the first whole-path runs the plan was changed in its conversion, overrange, budget and layout sections, and the changed plan was reviewed again by a reader who had only the specification and the plan. Each case below was checked against the plan's numbers and the first cut's figures before the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Exists
   * - 13
     - The constant-overdrive reference holds its 1:4 pair about 100 mV apart, well above n Ut ln 4, so it and the feedback pair sit in moderate inversion. Their transconductance per unit beta then moves with temperature, and a fixed overdrive no longer cancels the detector's drift.
     - serious
     - The overdrive is a fixed share of VREFL plus a temperature-dependent share from the PTAT/R output, both through res_high_po ratios, set from conversion.sp at -20 C and 85 C. The runs showed that the share has to fall with temperature, not rise (doc/failures.md).
     - conversion.sp at the five corners (own row conversion, within 1.0 dB); ramp.sp at the five corners (threshold_error)
     - yes
   * - 14
     - A current error at the first stage's summing nodes reaches OUT as delta / (k gm_B), about 1.4 V per unit of the feedback tail, so 0.4% of load mismatch is several mV of sigma at OUT. Nominally, a feedback tail that follows beta against loads that follow PTAT/R leaves the mirror's two drains unequal.
     - serious
     - The output stage takes the same mix of PTAT/R and reference current as the loads, so x and y sit at equal voltages at every corner. The mismatch share is measured group by group before any resizing. The loads carry 22.5 mV of the 27.3 mV sigma at OUT, about 1.76 V per unit of load mismatch, and three attempts at larger devices are recorded in doc/failures.md.
     - zero.sp at the five corners (zero_error); zero.sp over 30 samples with mismatch on one group at a time (make mismatch-groups) and the own row zero_mismatch
     - yes, zero_mismatch unmet after three attempts
   * - 15
     - A limiter that senses OUT through one device has an exponential knee, so 41 mV below its level it still draws a large part of its current and moves threshold 7 by up to 1.5 dB.
     - serious
     - The plan placed a limit as high as 1.6 V allows, driven by a gain of 5 or more. Three built limiters failed (doc/failures.md): one acting on the first stage oscillated, and the clamps on OUT either moved threshold 7 at hot corners or recovered slowly. No limit is built. OUT clips where the output device runs out of headroom, and a smaller output stage with a short, wide diode from OUT to the Miller node brings it back within a clock, so threshold 7 is not moved by any limiter.
     - ramp.sp at ss_cold and ss_hot (threshold 7); own rows limiter and limit_headroom
     - rows yes; limiter met, limit_headroom unmet
   * - 16
     - After a drop from +2 dBm to -16 dBm the smoothing node still holds the +2 dBm level, so OUT needs 3.8 time constants where a 6 dB step needs 2.3, and a slow pole reads code 1 where code 0 is due.
     - serious
     - The drop is judged at every corner, in overload.sp and in stepped.sp. The slowest pole is kept under about 4.4 ns where the DDA allows it.
     - overload.sp (own row overload_recovery, at most 20 mV); stepped.sp at the five corners (function_stepped)
     - yes; function_stepped and overload_recovery met at every corner (overload_recovery 13.8 mV worst, ff_cold, .ci/run of 5223698), after the smoothing resistors went to 5 kohm and the nulling resistor to 20 kohm; with comparator 0 on OUT it read 22.2 mV at tt (.ci/run of 4f14e39), and with the output stage at 99 uA 17.4 mV worst, tt (.ci/run of 0bfabe4)
   * - 17
     - The DDA's crossover goes as gm_B over the Miller capacitor and so follows beta, faster at ff_cold and slower at ss_hot, which the settling and supply budgets did not take as worst.
     - moderate
     - Compensated at ff_cold with a nulling resistor, and settling and supply judged at every corner and at tt respectively.
     - loop.sp at the five corners (dda_phase_margin); settle.sp at the five corners (settling); supply.sp
     - yes
   * - 18
     - Once witlev_flash has its layout key, offset.sp and settle.sp run on the extracted array, while the specification states those rows on the schematic.
     - moderate
     - Kept: the extracted array is the stricter case, and every locked row stays in one configuration. The README keeps the first cut's schematic figures (commit 2ae11aa) beside the extracted ones.
     - offset.sp and settle.sp on the extracted array in the sign-off run
     - yes
   * - 19
     - The layout drew a preamplifier in each comparator while the plan's block and supply tables still described a bare StrongARM, so LVS or the flash's current share would fail.
     - moderate
     - The plan follows the circuit as built, a resistor-loaded preamplifier, a StrongARM latch and an SR latch in each comparator.
     - LVS of witlev_flash (signoff/witlev_flash.toml); supply.sp
     - yes

Review of the landed core
-------------------------

Once every row of the specification was met, the landed netlists and benches were read again against the plan, and runs on the landed core were made where a reading raised a doubt. Numbers 20 to 23 belong to the review of the zero calibration, in the last table. The cases below were fixed before the calibration was added.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Exists
   * - 24
     - The reference's loop amplifier (pairs lvt 4/1, loads 4/2) runs with about 100 mV across both pairs, and its offset moves V0 and with it the DDA's gain. conversion.sp over the 30 samples at ss_hot read a sigma of 0.41 dB and a worst of -1.10 dB, outside ±1.0 dB, and no row ran the conversion with mismatch.
     - serious
     - A breakdown by group put the loop amplifier first and the bias block's mirror second, through the PTAT share of V0. The amplifier's pairs went to 8/2 and its loads to 8/4, the bias block's mirror units to 4/4, and a smaller PTAT share with a shorter XOR2 brought the gain back to its former value at every corner (doc/failures.md, "Conversion spread over mismatch at ss_hot").
     - conversion.sp over 30 samples at ss_hot (own row conversion_mismatch); the same at ss_cold and the group breakdown in doc/mismatch.md (make mismatch-conversion)
     - yes
   * - 25
     - The model's conversion was fitted on the whole core at exactly the seven threshold powers, with the taps from the same run, so a static error of the model at the thresholds could not show in model_agreement.
     - serious
     - The parameters come from the detector, the DDA and the flash each simulated alone, driven through a real source impedance and loaded by the next stage, at powers that are not threshold powers. Only the two time constants still come from one step of the path. The composed model then predicts the transistor ramp's crossings.
     - model bench at every corner (model_agreement); tests/test_model_fit.py
     - yes
   * - 26
     - stepped.py left the first clock after each step out of the code and mode misses. At ff_hot the first clock after the drop from +2 dBm to the code-6 level reads code 7 with OUT 12 mV above tap 7, while the datasheet said OUT comes back within a clock at every corner.
     - moderate
     - Every clock is judged for code and mode, and only the settle miss skips the first clock after a step. The datasheet states the ff_hot clock.
     - stepped.sp at every corner (function_stepped); tests/test_stepped.py, a wrong code on a first clock
     - yes
   * - 27
     - offset.sp approached every trip point from below and ramp.sp only rises, so no bench measured hysteresis or memory in the comparators, while the mode logic steps down on falling power.
     - moderate
     - With nominal devices offset.sp also approaches each trip point from above and prints the hysteresis of each comparator.
     - offset.sp at ss_cold and ss_hot (own row comparator_hysteresis, at most 2 mV)
     - yes
   * - 28
     - startup.sp held VREFL at 0.9 V from t = 0. With VREFL still at 0 V the reference's va - vb is negative and it sits at zero current until VREFL arrives, an order that was not simulated.
     - moderate
     - startup.sp runs each supply ramp with VREFL there from the start, ramped with the supply, and arriving 1 us after the supply, through 10 ohm. In the late case the reference is timed from VREFL's arrival.
     - startup.sp at every corner (bias_startup, reference_startup)
     - yes
   * - 29
     - The datasheet's ripple was taken with the clock held low. With the clock running, OUT moves by tens of millivolts each period from the comparators' kick.
     - minor
     - The datasheet gives both, the ripple with the clock held low and the kick with the clock running, peak to peak and at the decision.
     - settle.sp (ripple); zero.sp prints kick_pp_mv and decide_from_mean_mv
     - yes
   * - 30
     - CI took 80 min of wall time and 507 min of user time on one machine, and each of the 30 offset samples at ss_cold ran the DDA-driven kick pass, though the kick is systematic. A 2-core machine would not finish in 120 min.
     - serious
     - The kick and hysteresis passes run with nominal devices only, zero.sp and conversion.sp read shorter windows, the drop from +2 dBm has its own short bench for the smoothing_cap fault, and the transient benches use KLU. The 21 whole-path transients of the locked rows, about 7 min of one core each here, still set a floor near 150 min (README, "Time of a whole run").
     - .ci/run of 0bfabe4 on a clean clone, timed with /usr/bin/time: 58.6 min of wall time, 384 min of user time on eight cores (6c8e247: 62 min and 414 min)
     - partly; user time is over the 100 min target on this machine (signoff/pending, ci:user_time)
   * - 31
     - make run failed on a fresh clone because the run target did not draw the layout, while CI ran only make test.
     - moderate
     - make run draws the layout when it is missing, and .ci/run runs make run as well as make test.
     - .ci/run on a clean clone
     - yes

Review of the zero calibration
------------------------------

Before the zero calibration was built, the plan's section on it was read by a reviewer who had only the specification, the plan and the circuits as landed, and who worked concrete cases by hand arithmetic. Case 32 came later, from a mismatch run of conversion.sp on the landed core, and was fixed in the plan the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Exists
   * - 20
     - A DAC unit from the PTAT/R input goes as T/R while the step at OUT goes as 1/gm_B, which follows beta: about 2 mV a step at ff_cold and 9 mV at ss_hot, so no unit size fits, and at ss_hot bit 4 alone would lift OUT past tap 2.
     - serious
     - The unit is mirrored from the feedback pair's tail reference (g1), through a one-finger copy of XO1 into its own PMOS diode, so the step goes as I_B / gm_B. The units do not hang on g1 itself, whose loop would then carry their gate capacitance.
     - trim.sp at every corner (own rows trim_span and trim_step)
     - yes
   * - 21
     - A bit is kept only while OUT has not crossed, so the search stops up to one full step short of the trip point, and comparator 0's systematic offset adds to that.
     - serious
     - A half unit is steered against the sign during the search and switched off after it, so the residual lies within half a step either side of the trip point; the nominal row is 6 mV, half a step and the systematic offset.
     - zero_cal.sp at every corner with nominal devices (own row zero_calibrated_nominal); the logic bench's cases on and next to a step boundary (tests/logic/witlev_cal_tb.sv)
     - yes
   * - 22
     - A search on reset release absorbs the RF present in the whole-circuit runs, and would run before the bias has started.
     - serious
     - The search starts only on a rising edge of CAL; reset sets the trim to 0; stepped.sp, ramp.sp and ramp_long.sp run witlev_logic in d_cosim with CAL low.
     - stepped.sp and ramp.sp at every corner with witlev_logic; the logic bench's reset during a search and the reset test of witlev_logic
     - yes
   * - 23
     - The RF guard reads t2 at the trim in use, so it sees RF only above about -7 dBm; at -10 dBm during a request the search cancels the signal and threshold 1 moves by about +3 dB with no fault.
     - moderate
     - The guard's reach is stated, and the datasheet asks for RF below -20 dBm at the inputs while CAL is high.
     - the logic bench's case with RF below the guard's reach, where the absorbed code is expected and no fault
     - yes
   * - 32
     - The zero-signal level over mismatch has a sigma of 37.5 mV at ss_hot, so a span of +-110 mV covers three sigma there; with more span from five bits, a trial of the top bit lifts OUT past tap 2 by itself and the guard aborts a good search.
     - serious
     - Six magnitude bits with a step of 3 to 5 mV and a span of at least +-150 mV, and t2 read only at trim 0 and with the final trim.
     - trim.sp at every corner (trim_span); the logic bench's case with a trial bit past tap 2
     - yes

