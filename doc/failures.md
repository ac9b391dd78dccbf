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
