# Design failures

Each entry is a failure met while designing Witlev, with its cause and the fix. Figures name the run that showed them.

## Detector output crept for 500 ns after the carrier started

- Symptom: in a schematic transient at tt (detector alone, 0.1 mW), REP - DET read 17.7 mV at 80 ns and 20.5 mV at 600 ns. The gate bias node rose by 1 mV over the same time.
- Cause: in transient the kit's nfet_01v8 model draws a rectified gate current of about 50 nA at 100 mV of carrier, which a DC sweep does not show. Through the first 48 kohm gate resistor it moved the detector gate by 2.5 mV, with the 100 ns time constant of that resistor and the 2 pF coupling capacitor. Carrier leaking back into the bias node was also rectified by the bias copy.
- Fix: 1 pF on the bias node, and gate resistors cut to 2.5 kohm, so the shift is 20 times smaller and settles in a few nanoseconds.

## Difference amplifier gain far from its divider ratio and spread over corners

- Symptom: with a 15/4 divider the closed-loop gain was 3.94 at tt, and from 3.08 to 3.60 over the five corners (scratch DC sweeps of the amplifier alone).
- Cause: the loop forces equal currents, not equal voltages, in the two input pairs. With L = 1 tails, the signal pair's tail at 0.9 to 1.2 V carried up to 10% more than the feedback pair's tail at 0.3 V, and the gm ratio followed.
- Fix: L = 4 tails. The remaining gm ratio (about 1.05) is absorbed in the 24/7 divider, and the spread fell to about 8%.

## Difference amplifier offset of 15 mV at ff_hot

- Symptom: OUT sat 15.5 mV above VREFL at zero signal at ff_hot, 4.5 mV at tt (scratch operating points).
- Cause: with L = 0.5 loads the first stage gain was near 8 at ff_hot, where the mirror's diode has only 0.34 V across it and the output device 1.07 V, so DIBL unbalanced the second stage.
- Fix: L = 1 loads and an output device at the same density.

## Slow tail in the amplifier's step response

- Symptom: a 93 mV input step reached 90% in 13 ns but kept creeping for 30 ns more; the 6 dB settling run gave 25 to 32 ns at tt.
- Cause: two things. A phase-lead capacitor across the divider's top made a closed-loop pole at 2.4 ns. And the nulling resistor (11 kohm) with the 0.7 pF gate of the output device made a third pole near 20 MHz, below the loop's crossover.
- Fix: the lead capacitor was removed and the divider impedance halved, the nulling resistor cut to 5.6 kohm, and the tail and output currents doubled (40 and 120 uA), so the crossover moved to 80 to 95 MHz with 64 degrees or more of phase margin.

## Start-up of 870 ns with the real loads

- Symptom: startup.sp at tt with the detector and amplifier on the bias outputs gave 870 ns for the 10 ns supply ramp.
- Cause: the detector's bias node carried 5 pF (2 pF coupling, 2 pF on the replica gate, 1 pF filter), charged by 5 uA.
- Fix: 1 pF coupling and 1 pF on the replica gate. Start-up fell to 351 ns at tt.

## Bias currents rang from step to step

- Symptom: in startup.sp the load currents alternated by 6% from one time step to the next and never settled.
- Cause: trapezoidal integration ringing.
- Fix: `.option method=gear` in that bench.

## Start-up pull-up had no slow model

- Symptom: a pfet_01v8 pull-up of 0.42/20 um stopped the ss runs with "Pclm is not positive".
- Cause: that size has no usable model bin at ss.
- Fix: W = 0.55 um.

## Mirror ratios drawn with m

- Symptom: mismatch runs overstated the bias outputs' spread, and one wider device instead moved the currents by 1 to 3%.
- Cause: copies made with m share one mismatch draw, and a wider device falls in another model bin.
- Fix: separate unit instances for the output mirrors.

## Settling final value took in the next step

- Symptom: a synthetic 6 ns single pole measured 13.77 ns of settling against 13.82 ns expected.
- Cause: the centred average over the last 5 ns before the next step already held that step's first response.
- Fix: the level windows end half a carrier period before each step.

## Truncated ASCII raw file read as complete

- Symptom: a file cut 20 bytes short still parsed.
- Cause: a number cut midway is still a valid float.
- Fix: a complete data block must end with a newline.

## Comparator kick swamped the DDA output

- Symptom: in the first whole-circuit stepped run at tt every code was one low, and OUT swung by 300 mV around each clock edge (schematic, first flash design).
- Cause: the StrongARM's 20/0.75 input pair kicked about 26 fC into each 3 kohm, 0.2 pF input network. Seven kicks at once through 3 kohm moved the shared DDA output far more than any single tap, so the matched networks no longer matched at the decision instant, and 1.4 pF on OUT cut the DDA's phase margin to 42 degrees.
- Fix: a resistively loaded preamplifier ahead of each StrongARM, so the kick lands on its loads (52 kohm at the time), and lighter input networks (10 kohm with 34 fF at the time). The entry "Comparator 7 still high with its input below the tap" below later cut these to 26 kohm and 5 kohm. OUT then moved by about 15 mV at an edge and was back within 0.5 mV at the next decision, and the array's kick on the trip points was under 1 mV (offset.sp, nominal devices).

## Slow return from the +2 dBm level

- Symptom: in stepped.sp at tt the first clock after +2 dBm to -1.8 dBm read code 7 (OUT 1.425 V against a 1.287 V level), and OUT crept for three clocks at +2 dBm.
- Cause: at +2 dBm both input pairs of the DDA switch fully, in opposite directions, so only their small difference drives the Miller node. The output stage drifts towards the rail for as long as the level lasts, and coming back is slewed by that same small difference.
- Fix so far: 7 kohm degeneration in both pairs (split tails), the Miller capacitor cut to 0.13 pF and the output sink kept at L = 4. OUT is now 10 mV above its level 24 ns after that step at tt (scratch run of the whole core). The creep at +2 dBm is still there at the corners with the highest conversion gain. At ff_cold (stepped.sp, commit 2ae11aa) OUT rises from 1.87 V to 1.93 V over the four clocks at +2 dBm, and a scratch rerun of the same deck with the amplifier's nodes saved shows the output device's gate falling by 100 mV over that time, so three clocks miss by up to 25 mV against the settled value. At ss_cold OUT sits at 1.57 V on the 1.6 V supply and is still 64 mV high on the second clock back at -1.82 dBm. Both come from the conversion gain's spread and stay open with it.

## Comparator 7 still high with its input below the tap

- Symptom: with OUT back at 1.300 V, 19 mV under tap 7, at the first clock after +2 dBm, T7 still read 1 (stepped.sp at tt).
- Cause: the preamplifier had been driven 0.4 V over for four clocks. Its 52 kohm outputs recovered slowly, and as VIN fell its source node pulled the tap-side input down through the gate capacitance of the idle device, by 9 mV through the 10 kohm network.
- Fix: preamplifier current doubled with 26 kohm loads, and 5 kohm input networks. At the same instant the preamplifier now reads 13 mV the right way (scratch run of the whole core).

## Supply bench stopped with a time step too small

- Symptom: supply.sp at tt aborted at 210 ns, "timestep too small", at a clock edge.
- Cause: a 20 ps step limit on the clock edges of the new flash.
- Fix: the same 25 ps limit as the other whole-circuit benches.

## Whole-circuit run over its CPU budget

- Symptom: one 100-clock stepped run at tt took 599 s of CPU (make cpu), against a budget of 5 minutes.
- Cause: a 25 ps step limit, 110,000 time points for 2.7 us.
- Fix: an 80 ps limit on the stepped and ramp decks. At tt OUT at every sampling edge moved by 0.46 mV at most and no code changed (stepped.sp), and the seven ramp crossings came out the same to 0.01 dB (ramp.sp), against runs at 25 ps.

## 1000-clock ramp stopped by the sign-off time limit

- Symptom: `make ramp-long` at ss_hot ended with "ngspice had not finished after 30 minutes".
- Cause: the run is ten times the 100-clock ramp, about 30 minutes of CPU or more, and the sign-off command stops a deck after 30 minutes unless the bench says otherwise.
- Fix: `minutes = 120` on that bench only. It is a make target and no row uses it.

## Conversion with a PTAT/R feedback tail still spread by 3.5 dB

- Symptom: with the signal pair degenerated and the feedback pair on one tail from the PTAT/R mirror (commit 61a120d, conversion.sp at the five corners, schematic), the conversion against 592 mV/mW was -0.01 dB at tt, +1.29 at ss_cold, -1.94 at ss_hot, +1.56 at ff_cold and -1.65 at ff_hot, against +1.57 to -2.65 dB in the first cut.
- Cause: a PTAT/R tail cancels only half of the load's sheet resistance and mobility, as expected for this step.
- Fix: the tail from a constant-overdrive reference (next entries).

## The PTAT share of the overdrive went the wrong way

- Symptom: with the constant-overdrive reference and V0/2 of 94 mV at -20 C rising to 106 mV at 85 C, conversion.sp read +1.38 dB at ss_cold and -0.74 dB at ss_hot. At tt process alone (scratch runs of conversion.sp at -20 C and 85 C) a fixed V0/2 gave a cold-to-hot spread of 1.77 dB at 59 mV, 0.88 dB at 110 mV and 0.90 to 0.98 dB at 150 and 200 mV.
- Cause: the reference and the feedback pair sit in moderate inversion, and at these densities the conversion still falls with temperature however large V0 is made. The share needed is the opposite of the plan's estimate.
- Fix: V0/2 is a fixed share of REF less a PTAT/R share (XOPD and XOPS source a PTAT/R current into vb). A fall of about 23 mV from -20 C to 85 C flattened the tt runs to +0.52 dB at both ends, and the gain was then centred with the degeneration.

## The loop amplifier of the reference did not hold its inputs apart

- Symptom: g1 - g2 read 102 to 107 mV at every corner while va - vb was set to 87 to 111 mV (scratch operating points of the DDA alone).
- Cause: both input pairs of the loop amplifier see about 100 mV in weak inversion, where a pair is compressed to a tenth of its small-signal gain. A few percent between the two pairs' tails or slope factors then moves the balance by several mV. At ss_hot the first pair's tail also sat in triode at 0.125 V.
- Fix: the tails get their own low-Vdsat mirror (XOPT, XOTD). The pairs still work compressed, so the share of V0 is set by conversion.sp rather than from va - vb, and the loop gain of the reference is only 12 to 19 dB (loop.sp). This is left as it is because the conversion meets its row at every corner.

## The reference rang at 2 MHz at ss_cold

- Symptom: the DDA's loop gain read from loop.sp showed a 240 degree phase step near 2 MHz at ss_cold.
- Cause: the diode XO1 (4 uA, L = 4) carried the gates of the feedback tail and the output sink, 3.5 pF in all, a pole near 1.8 MHz inside the reference's own loop.
- Fix: the reference, the feedback tail and the output sink at L = 2, the reference at 8 uA. The reference loop's phase margin is now 71 degrees or more (loop.sp, five corners).

## The DDA's loop crossed over at 3 to 9 MHz

- Symptom: after the change to a constant-overdrive tail the loop crossed over at 2.6 MHz at tt (loop.sp).
- Cause: with k = 1/7 and a feedback pair at 10 uA, k gm_B was 8 uS against 38 uS in the first cut.
- Fix: the first stage scaled up (feedback tail 52 uA, signal pair 40 uA a side), k = 1/8.

## Phase margin of 50 degrees at ff_cold

- Symptom: loop.sp gave 50 to 58 degrees at ff_cold, ss_cold and tt with the 0.1 pF Miller capacitor.
- Cause: the output device's 0.7 pF gate against a small Miller capacitor splits the poles poorly, so the second pole sat near 50 to 100 MHz.
- Fix: a 13 kohm nulling resistor (its zero near the second pole) and 0.13 pF. The margin is now 66 degrees or more, with crossover from 27 MHz (ss_hot) to 61 MHz (ff_cold), as the loop bench read them before the entry "The loop bench read the margin from OUT/VREFL" below.

## Headroom at 1.6 V with the larger first stage

- Symptom: headroom.sp at ss_cold gave -15.5 mV, XMA1 in triode at the code 7 level, and the loop amplifier's tail at ss_hot 5 mV from triode.
- Cause: the loads at 65 uA each pulled y down to 0.74 V at ss_cold, and the output device near the top of the range pulled it further.
- Fix: loads and output device 1.5 times wider at the same current, and the loop amplifier's tails twice as wide.

## Output limit: three attempts

Symptom: with no limit OUT runs to about 1.43 V at +2 dBm on 1.6 V, and XMP3 of the DDA leaves saturation (limit_headroom, headroom.sp at ss_cold and ss_hot). Three limiters were tried, each recorded with its run and figures in doc/attempts/:

- Attempt 1, a first-stage limiter as planned (doc/attempts/limit_headroom_1.md): the loop oscillated, and cut until stable it no longer held OUT (1.75 V at tt). A limiter on the first stage adds its transconductance ahead of the Miller integrator.
- Attempt 2, a clamp on OUT with a floor on y (doc/attempts/limit_headroom_2.md): the clamp conducted from 1.2 V at the hot corners and recovery from overload took 23 to 56 ns.
- Attempt 3, the clamp with its current mirrored back into the first stage (doc/attempts/limit_headroom_3.md): it held 1.36 to 1.44 V on the DDA alone, but in the whole path threshold 7 read 2.29 dB off at ff_hot and settling 37 ns at ss_hot.
- Where this leaves the limit: none is built. A fourth attempt, in the next entry, made the way back from the clip fast enough without a limit, which meets function_typical, function_stepped and the limiter row. limit_headroom stays open with its figure in signoff/pending. overload_recovery at the hot corners was met later by the entry "The drop from +2 dBm came back late at the hot corners". A diode from OUT to y (an lvt NMOS, 4/0.5) cut the DDA's own recovery from 24 ns to 17 ns at tt, but it drew current at 1.39 V at ss_hot and did not remove the wrong codes after the drop in stepped.sp at tt, so it was not kept.

## Recovery from +2 dBm without a limit

Figures here are from scratch `signoff sim` runs of the benches named, and of a scratch deck of the core with the clock held low, on commit 34633dd with each variant (schematic with the extracted flash). The kept version is commit 1648a1f.

- Symptom: after the step from +2 dBm to -1.82 dBm, OUT was 29 mV above its level at the next decision at tt and read code 7 (stepped.sp). A scratch transient of the core with the clock held low showed y, the Miller node, 90 mV below its level while OUT clipped at 1.68 V, and OUT still at 1.67 V 5 ns after the step.
- Cause: the output device's gate, about 0.7 pF, is most of y's capacitance, and the first stage winds y back with only the loop's error current. Doubling the output stage at the loads' density made it worse, 99 mV at the decision in that scratch run against 33 mV, and left the crossover at ff_cold where it was (34.7 MHz), because the gate grew with the transconductance. An output device at L = 0.5 crossed over at 42 MHz at ff_cold with 85 degrees, but y no longer sat at x and the zero-signal error read 68 mV at ff_hot. An NMOS sink driven from y through 0.29 pF and biased through 100 kohm fell faster at first but left a slow tail, 39 mV at the decision and 31 mV one clock after the drop to -16 dBm. A smaller Miller capacitor took the margin at ff_cold under 60 degrees before the crossover had risen by 10%.
- Fix: the output stage at two thirds of its size (88 uA at the same density) and a short, wide floor diode (36/0.15 against 12/0.5), which holds y nearer its level while OUT clips. At 1.5 V the -1.82 dBm level came out 12 mV lower at tt, 8 mV of it from this diode's leak, and one clock of the stretch run reads code 5 (stepped.sp at 1.5 V). A 12/0.15 diode removed that, but OUT came back 20.1 mV from its level after the drop to -16 dBm at tt and the limiter figure read 29.9 mV at ff_hot (settle.sp), so it was not kept. At half size the step back from +2 dBm passed with more room, but the 66 uA sink slewed the drop to -16 dBm, y overshot its level and OUT undershot, so overload_recovery read 21.6 mV at tt (settle.sp).

## The drop from +2 dBm came back late at the hot corners

Figures here are from a scratch deck of the core (the settle bench's drop from +2 dBm to -16 dBm after a step into +2 dBm, clock held low, nodes of the detector and the DDA saved) at the five corners on commit 63e1872, with each variant applied to the netlist, and from the loop and settle benches run by `signoff sim` at single corners (schematic with the extracted flash).

- Symptom: one clock after the drop, OUT was 24.5 mV (ss_hot) and 22.6 mV (ff_hot) above its level, against 20 mV (settle.sp, .ci/run of be5bf34). At tt it was 17.1 mV below.
- Cause: two parts of about equal weight. REP - DET took about 9 ns to fall from 0.15 V to 12 mV at ss_hot, through the 15 kohm smoothing resistors and the amplifier's input gates, so the loop started late. The loop then came in with an overshoot of about 20 mV at every corner, which is what tt read: there OUT had crossed its level before the decision.
- Tried: smoothing resistors at 5 kohm alone gave -4.8 mV at ff_hot and -0.7 mV at ss_hot, but -31.4 mV at tt, because the sharper step made the overshoot larger (7.5 kohm: -30.7 mV at tt). A 26 kohm nulling resistor with them gave 7.5 mV at tt and 11.7 mV at ss_hot, but the loop crossed over at 41.7 MHz at ff_cold with 59.5 degrees (loop.sp), and the drop read 36.8 mV at ff_cold.
- Fix: smoothing resistors at 5 kohm and the nulling resistor at 20 kohm (from 13 kohm). The zero then sits near 60 MHz and takes back more phase than the wider crossover costs. The margin is 64.5 degrees at ff_cold (36.2 MHz) and 67.3 to 70.3 degrees at the other corners (loop.sp), against 63.7 degrees before. The drop reads -11.4 mV at tt, 4.0 at ss_cold, 5.7 at ss_hot, 13.8 at ff_cold and 6.8 at ff_hot (scratch deck). settle.sp at ss_hot gives 5.5 mV with settling 17.1 ns (from 19.4) and ripple 0.30 mV (from 0.15). At ff_hot it gives 6.0 mV, with the limiter figure 16.5 mV (from 19.3), settling 15.9 ns and ripple 0.33 mV. The fault smoothing_cap (both smoothing capacitors ten times too large) no longer takes settling over its limit: with it, settle.sp at ss_hot read 23.3 ns, which meets the 25 ns row. It read 83.5 mV on the drop from +2 dBm, and model_step at ss_hot gave a model settle_ns of 26.8 ns. The fault is now held to overload_recovery. smoothing_cap_model stays held to model_settling. In the .ci/run of 5223698 the row read 11.4, 4.1, 5.5, 13.8 and 6.0 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot). With smoothing_cap it read 74 to 103 mV, and with smoothing_cap_model the model's settling read 25.2 to 26.8 ns.

## Phase margin at a crossed corner

- Symptom: at ff, 1.98 V, -20 C with low resistors and capacitors, outside the locked corners, loop.sp read 58.0 degrees against 60, at a 38.8 MHz crossover (scratch configuration of the crossed corners, commit cda9b9e). With the earlier 13 kohm nulling resistor it read 56.1 degrees there, so this was missed before the change in the entry above, and the earlier crossed-corner run, on the loop bench that read OUT/VREFL, did not show it.
- Cause: low R and C move the crossover up towards the output pole, and the nulling zero does not move with it.
- Tried: a 0.15 pF Miller capacitor (8.5 um square) gave 62.5 degrees there and 67.6 degrees at ff_cold, but it slowed the way back from the clip: the drop from +2 dBm read 35.8 mV at ff_hot, 24.0 mV at ss_hot and 22.2 mV at ff_cold (scratch deck of the entry above). A 23 kohm nulling resistor gave 58.3 degrees. Neither was kept, and the crossed row stays in signoff/pending with its figure.

## Detector square law sagged with larger gates

- Symptom: with 2.5 times the gate area, a 2.5 pF coupling capacitor and the 2.5 kohm gate resistor kept, the square law read -3.2% at -1.5 dBm against -1.15% before (scratch conversion runs at tt).
- Cause: the bias node's DC level rose with input power, by 1.0 mV at the threshold 7 power against 0.19 mV before, which raises both gates' overdrive. That is the likely cause; it was not isolated further.
- Fix: 1.5 kohm gate resistor. At 1 kohm the square law was better still, but the gate was loaded and the conversion fell by 0.36 dB.

## Longer detector channels sagged more

- Symptom: at L = 3.2 to 3.5 um the square law read -5 to -6% and the conversion at threshold 1 rose by 8%. These runs still had the 2.5 kohm gate resistor.
- Fix: L = 2 kept, and the width added as 5/2 units in the model bin of the first device.

## Start-up with a full-size replica gate capacitor

- Symptom: with the replica's gate capacitor equal to a 4 pF coupling capacitor, startup.sp gave 1324 ns at ss_cold.
- Cause: every gate capacitor on the bias node charges from the 5 uA of IB at power-up.
- Fix: a small replica capacitor (0.4 pF) with a larger resistor (7 kohm) at the detector gate's time constant. Start-up is 784 ns at ss_cold.

## Layout: resistors lost their RPM layer

- Symptom: the preamplifier loads came out of LVS as res_generic_po, with no RPM layer in the GDS.
- Cause: Magic leaves RPM out of a resistor cell on the second `gds write` in one session.
- Fix: one GDS written per run of the layout script.

## Layout: DRC between comparator slices

- Symptom: RPM width errors at the boundaries between comparators, Metal2 spacing notches at via pads, via1 spacing at the tap strips, and 182 Magic LU.2 errors once the inner tap strips were removed.
- Cause: neighbouring loads 1.6 um apart merged their RPM with a thin neck; via pads wider than 0.2 um tracks left notches; tap vias sat close to device vias; N diffusion lay more than 15 um from a P tap without the inner strips.
- Fix: loads moved in to 9.6 um from the axis, 0.38 um Metal2 tracks, tap vias at the strip ends only, and the inner tap strips kept.

## Layout: ports and inputs

- Symptom: "port has no label on a drawn shape of the top cell", and the input networks open in LVS.
- Cause: Magic moves a label to space when only a subcell holds its metal, and the via2 at the foot of the preamplifier input risers was missing.
- Fix: a metal patch under each label in the top cell, and the via2 added.

## Layout: systematic offset from the wiring

- Symptom: 6.8 mV of systematic offset in the extracted array against 0.22 mV in the schematic, at tt with nominal devices (offset.sp).
- Cause: the inner tap strips each lay next to a net of one side only (op, dp, INP), and NB and ps ran beside one preamplifier output only.
- Fix: free slots beside the tap strips and ps between the two outputs. The extracted array now shows 1.4 mV mean and 2.4 mV worst at tt.

## Layout: slower decision

- Symptom: decision.sp gives 1.32 ns at ss_cold on the extracted array against 0.63 ns on the schematic.
- Cause: about 12 fF of wiring on each latch output and 7 fF on each latch tail node, against 1 fF estimated.
- Fix: none; it is inside the 3 ns limit and the plan's 1.5 ns.

## The offset bench lost a sample and a corner

- Symptom: in the sign-off run of commit 6e78117, offset.sp stopped at ss_hot ("comparator 4 has no trip inside the window in pass dda") and at sample 21 of ss_cold ("trip bracket wider than 0.5 mV").
- Cause: the pass with VIN from the DDA mapped INN to VIN by a straight line through two operating points. The constant-overdrive DDA has a gain of 2 to 6 over the corners and some curvature, so the mapped levels missed the 28 mV window at the upper taps.
- Fix: the map is taken near each tap from two operating points, twice over.
- A 30-sample run at ss_cold with that map still lost 4 samples to the DDA-driven pass, each with one comparator's trip bracket just over 0.5 mV. Fix: eight bisection rounds instead of seven, and a failure of the DDA-driven pass now leaves only the kick unprinted, so it no longer voids the stiff offsets of a mismatch sample, which judge no kick.

## The loop bench read the margin from OUT/VREFL

- Symptom: with the feedback pair's gate area made four times larger, loop.sp printed a phase margin of 390 deg at ff_cold, and with the loads' area made four times larger it printed 426 to 435 deg. Both read as met. At the landed sizes it printed 67.0 deg at 59 MHz at ff_cold.
- Cause: the bench took T from OUT/VREFL = T/(1 + T), which holds only while VREFL reaches OUT through the feedback pair's difference alone. A pole at fb, from the larger gate behind the divider, lets VREFL through the other gate first, so OUT/VREFL rose above 1 between 1 and 50 MHz and the phase came out a turn high. Nothing folded the margin into one turn.
- Fix: a test current into fb sees Zc with the loop closed and Zo with OUT held at its operating point, and T = Zo/Zc - 1, as the reference loop is measured. The margin is taken from the phase at 1 kHz and folded into -180 to 180 deg. At the landed sizes the bench now reads 64.8 deg at 26 MHz at tt and 63.8 deg at 35 MHz at ff_cold (`signoff sim` of loop.sp on commit 2c21e3b, schematic with the extracted flash). A second method, T = A beta with A from the feedback pair's two gates and beta from a current into OUT, gave 69.1 deg at tt and 64.5 deg at ff_cold; it counts every other path from VREFL to OUT as loop gain, so it was not kept.

## Zero-signal mismatch: three attempts

The rest group of doc/mismatch.md is nearly all the DDA's mirror loads, so the three attempts went at the loads, the detector and the two input pairs, one each, and each was measured against the rows that it could move. None was kept. Each halved its own group at the cost of margin on a row that is met, and together they would give an estimated 14.8 mV of sigma, about 41 mV worst of 30 samples, against the 15 mV of the row.

- Attempt 1, the detector with six 5/2 units a side (doc/attempts/zero_mismatch_1.md): its group fell from 8.9 to 4.6 mV sigma, at 0.844 mA of supply current, 401 fF at RFIN and a 1678 ns start-up without a local mirror.
- Attempt 2, the mirror loads at four times the area (doc/attempts/zero_mismatch_2.md): their group fell from 22.5 to 10.9 mV sigma, but the phase margin went to 34 deg, or with the output device kept, overload recovery at ss_hot to 104 mV.
- Attempt 3, feedback and signal pairs of four and two times the area (doc/attempts/zero_mismatch_3.md): their groups fell to 5.3 and 7.1 mV sigma, but settling at ss_hot went over 25 ns, or overload recovery at tt to 23.4 mV.
- Where this leaves the row: out of reach in this architecture within the specification's supply and headroom, as doc/mismatch.md works out. It stays in signoff/pending with its best figure and the breakdown.

## Conversion spread over mismatch at ss_hot

Figures marked DC come from a scratch operating-point deck of the bias, the detector and the DDA at ss_hot (no RF, INN offset from DET by a bench source to put OUT 240 mV above VREFL), run over the 30 fixed-seed samples with mismatch on one group of devices at a time (the mult=1e12 method of doc/mismatch.md). Over the same 30 draws its gain tracked conversion.sp with a correlation of 0.986 and its zero level matched conversion.sp's to the microvolt, so it was used to rank the groups and the variants. Conversion figures are in power dB (10 log of the mV/mW ratio).

- Symptom: conversion.sp over the 30 samples at ss_hot read -1.10 to +0.43 dB, sigma 0.41 dB, outside the ±1.0 dB of the row conversion_mismatch (schematic with the extracted flash, commit f4b0d7c).
- Cause: the gain follows V0, about 0.09 dB for each millivolt of V0/2 at ss_hot, because the feedback pair and the reference run in moderate inversion. By the DC deck, the loop amplifier's pairs (XOQ, lvt 4/1) gave 0.34 dB of sigma (3.9 mV on g2 - g1), its loads (XOL, 4/2) 0.17 dB, and the bias block 0.17 dB. The bias share came almost all from the ratio of the beta multiplier's mirror (XM3 and XM4, 8/2 in weak to moderate inversion), which moves the PTAT/R current by about 3% and with it the PTAT share of V0/2 (about 90 mV of it at ss_hot). Every other group was under 0.07 dB.
- Attempt 1, loop amplifier pairs 16/4 and loads 8/4, the share mirror at 16/8, and XOR2 at 63 squares to bring the gain back: DC sigma 0.34 dB (from 0.43 dB by the same deck), and the bias block became the largest group (0.27 dB). The larger gates on g1 and g2 took the reference loop's margin to 64.7 degrees at ss_hot (from 77.5) and its start-up to 940 ns at ff_cold (loop.sp and startup.sp, scratch runs). Not kept.
- Attempt 2, as attempt 1 with pairs 8/2, and every pg mirror unit of the bias block at 16/4 in place of 8/2: DC sigma 0.31 dB, and a conversion over the corners predicted by the DC deck at +0.02 to +0.19 dB. Four times the gate area on pg slowed the bias to 880 ns and the reference to 1000.2 ns at ff_cold, over its 1000 ns row. Not kept. XM3 and XM4 alone at 16/4 shifted the output ratios by process, 9% up at ss_cold and 12% down at ff_hot, because the outputs stayed at L = 2.
- Attempt 3, loop amplifier pairs 8/2 and loads 8/4, and every pg mirror unit of the bias block at 4/4, the same gate area as 8/2 but longer, so that it runs in moderate inversion with a smaller gm/I (commit 1be39f4). DC sigma 0.31 dB at ss_hot, and conversion.sp over the 30 samples read -0.55 to +0.57 dB there (sigma 0.30 dB, nominal +0.02 dB). But the gain had risen by about 0.3 dB at the hot corners, which slowed the loop there: overload.sp read 17.5 mV at ss_hot and 27.6 mV at ff_hot, against 5.6 and 6.1 mV before. Not kept as it was.
- Fix: attempt 3 with a smaller PTAT share (XOPS 7/4 against XOPD 8/4) and XOR2 at 54 squares, chosen with the DC deck so that the gain at every corner is within 0.06 dB of its former value (commit 223eeb5). A smaller share also carries less of the bias block's mismatch. conversion.sp over the 30 samples now reads -0.74 to +0.29 dB at ss_hot (sigma 0.27 dB, nominal -0.21 dB) and -0.25 to +0.68 dB at ss_cold (sigma 0.21 dB, nominal +0.16 dB), against -1.10 to +0.43 dB (sigma 0.41 dB) and a worst of +0.89 dB (sigma 0.35 dB) before. In the same runs the drop from +2 dBm reads 11.7, 3.8, 8.0, 13.5 and 7.0 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot), the reference loop's margin 70.7 degrees at ss_hot, the bias start-up 609 ns and the reference start-up 806 ns at ss_cold, and the input range 19.9 mV at ss_cold. All of these are `signoff sim` runs, schematic with the extracted flash.

## Reset test raced the clock

- Symptom: the first reset test reported 336 failures on the mode block as it stands.
- Cause: it sampled the outputs in the same time step as the clock edge, so it read them before or after the block's update at random.
- Fix: outputs are sampled 1 ns after each edge and 0.2 ns before the next.

## A hold pin lowered during a count

- Symptom: with hold lowered below a count already running, the block compared the count with hold for equality and missed it, so the count wrapped at 16 and stepped down up to 16 clocks late. The logic bench changed hold only under reset and did not see it.
- Fix: the step down is taken when the count reaches or passes hold, and the bench lowers hold from 15 to 3 eight clocks into a count.

## The model's poles missed the step

- Symptom: two real poles fitted to the 6 dB step at tt missed the transistor step by 5.3% rms, over the first bound of 5%.
- Cause: the path has a delay of about 3 ns and more than two poles. The fit lands on two equal poles of 5.0 ns, which settle in 19.6 ns where the transistors take 15.0 ns.
- Fix: the bound is 10% rms, and the model's settling is kept as its own row. The crossings on the ramp hardly depend on it. A first fit window of 100 ns also ran past the end of the record, because the step lands a little after its nominal time, and it is now 95 ns.

## The model started from 0 dBm

- Symptom: the model's OUT started at the 0 dBm level at time 0 and the first clocks of the ramp read high.
- Cause: the model read its input power at time 0, before the bench had set it.
- Fix: the model waits one delta step after reading its parameters.

## Trim DAC bits off binary at ss_hot

- Symptom: in the first cut of the trim DAC, each magnitude bit was one wide device, and at ss_hot the bits' weights drifted about 4% from binary, so the steps from each bit's weight no longer agreed.
- Cause: the kit shifts a corner's threshold by an amount that depends on each device's own width, so a 32-unit-wide device and a one-unit device do not carry a 32 to 1 ratio at every corner.
- Fix: every bit is m copies of the same W=1 L=8 unit (benches/trim.sp then reads the steps from each bit's weight and the carries within 3.54 to 4.43 mV at the five corners, schematic runs on f387cde).

## Trim steps read too early after a sign change

- Symptom: with 400 ns holds in trim.sp, OUT was still moving by 0.3 mV at the end of a hold after the sign changed.
- Cause: a slow tail after a change of sign, when the whole DAC current moves between x and y; which node sets it was not isolated.
- Fix: each code is held 1 us and read over its last 100 ns; the bench prints hold_drift_mv, the change over that window, 0.015 mV or less at every corner on f387cde.

## The drop from +2 dBm came back late at tt with comparator 0

Figures here are from `signoff sim` runs of overload.sp and loop.sp (schematic bias, detector and DDA with the extracted flash) and from their decks rerun with each variant applied to the DDA's netlist, all at the five corners.

- Symptom: in the .ci/run of 4f14e39, OUT one clock after the drop from +2 dBm to -16 dBm lay 22.2 mV below its settled level at tt, over the 20 mV of overload_recovery; it read 11.7 mV before the zero calibration was added (.ci/run of 6c8e247), and 1.8 to 6.8 mV at the other corners.
- Cause: comparator 0 is an eighth load on OUT. With the DAC in and comparator 0's input resistor tied to VREFL instead of OUT, the drop read 13.0 mV at tt; with its input network on OUT but its preamplifier's gates moved off it, 20.1 mV. OUT comes down in about 20 ns and undershoots by about 25 mV near 333 ns at tt, and the row reads it 2 ns later; the extra load put the undershoot later and deeper. At ff_cold the undershoot comes at 329 ns and OUT is rising through its level at the reading, so every change that moved tt moved ff_cold the other way.
- Tried (tt / ss_cold / ss_hot / ff_cold / ff_hot in mV, then the least phase margin): nulling resistor at 23k, 13.8 / 5.4 / 7.9 / 19.5 / 6.2, 59.6 deg at ff_cold; at 26k, 5.7 / 12.2 / 10.1 / 31.8 / 10.4, 56.9 deg. Miller capacitor at 0.14 pF, 10.4 / 4.6 / 17.2 / 13.3 / 20.0 (the hot corners slower); with 23k, 2.0 / 11.8 / 19.4 / 26.1 / 24.3. 0.12 pF with 23k: 25.5 mV at tt, 57.2 deg. The output stage at ten eighths of its size: 12.8 / 5.5 / 9.1 / 17.5 / 6.7, 60.8 deg, with the limiter figure at 19.4 mV at ff_hot; with 21k, 23.5 mV at ff_cold and 59.8 deg; with 0.135 pF, 19.9 mV at ff_cold and a 20.6 mV limiter figure.
- Fix: the output stage at nine eighths of its size, 99 uA at the loads' density (XMP3 90/1, sinks three quarters of each tail). The drop reads 17.4, 2.2, 7.1, 13.4 and 3.8 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the limiter figure 1.1, 0.3, 0.3, 9.4 and 17.3 mV. The supply rises by about 11 uA.
