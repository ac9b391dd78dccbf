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
- Fix: a resistively loaded preamplifier ahead of each StrongARM, so the kick lands on 52 kohm loads, and lighter input networks (10 kohm with 34 fF). OUT now moves by about 15 mV at an edge and is back within 0.5 mV at the next decision; the array's kick on the trip points is under 1 mV (offset.sp, nominal devices).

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
