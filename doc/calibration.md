# Zero calibration: records of the make targets

Both targets take the mismatch sample with the largest untrimmed zero-signal error among the 30 samples of zero_cal.sp at tt in a sign-off run folder (`RUN=folder`), and run it with the same draw: signoff draws sample k with MC_MM_SWITCH = 1 and ngspice's seed k, so scripts/calibration_runs.py copies the nominal deck that `signoff sim` writes and sets those two lines. The folder for the calibrated ramp is a `signoff sim signoff/witlev.toml zero_cal --corner tt` run on commit a8dd089 (schematic bias, detector and DDA, extracted flash), with the DDA's output stage still at 88 uA: its worst sample is 21, 71.5 mV from VREFL at trim 0, calibrated to code +22 and 10.3 mV. The output stage went to 99 uA in commit 0bfabe4. The drift record takes the .ci/run of 0bfabe4 (build/signoff/witlev of that clone), where sample 21 is again the worst: 72.0 mV at trim 0, code +22 and 9.9 mV after the search.

## Threshold 1 before and after the calibration (`make calibrated-ramp`)

ramp_cal.sp is the whole path of ramp.sp (core and witlev_logic in d_cosim) with reset released at 22 ns and CAL raised at 197 ns or held low, and the 100-clock ramp of ramp.sp from 760 ns, after the search has ended. The ramp bench reads it from 759 ns (`measure ramp --from-ns 759`). Run on commit 0bfabe4 with `make calibrated-ramp RUN=build/scratch/zc30`, on sample 21 and with nominal devices (12.5 min of wall time, 24 min of user time, beside a .ci/run):

| Devices | CAL | Threshold 1 crossing | Threshold 1 error | Threshold errors, tap 1 to 7 | Code errors | Misses |
|---|---|---|---|---|---|---|
| nominal | low | -9.88 dBm | +0.12 dB | 0.12 dB at most | 0 of 97 | 0 |
| nominal | raised | -9.88 dBm | +0.12 dB | 0.12 dB at most | 0 of 97 | 0 |
| sample 21 | low | -6.65 dBm | +3.35 dB | +3.35, +1.77, +1.13, +0.85, +0.68, +0.37, +0.35 dB | 49 of 97 | 0 |
| sample 21 | raised | -10.53 dBm | -0.53 dB | -0.53, -0.49, -0.65, -0.45, -0.45, -0.60, -0.46 dB | 21 of 97 | 0 |

Untrimmed, sample 21 crosses threshold 1 3.35 dB late, outside the 2.5 dB that the specification's threshold row allows; after the search every tap lies within 0.65 dB, each 0.45 to 0.65 dB early, as a zero left about 10 mV high moves them all the same way. Code errors count the clocks whose code differs from the code of the input power, away from the thresholds. The mean of OUT - VREFL over 660 to 759 ns, with the clock running, reads 12.3 mV on the nominal part with and without the request, -59.2 mV on sample 21 untrimmed and +22.8 mV calibrated: against the nominal part, -71.5 and +10.5 mV, which is what zero_cal.sp read at the decisions for this sample (-71.5 and +10.3 mV on a8dd089). Misses count clocks whose code does not follow the taps as OUT drives them, so a shifted zero does not count as a miss. The deck does not save the trim pins, so the code is not read from this run.

## Drift of a calibrated code (`make calibration-drift`)

zero.sp sets the trim pins from a held code (trim_sign and trim_magnitude; zero_held.sp did this on 4f14e39). The code that the calibration found at tt, 27 C is held, and OUT - VREFL is read at tt, 1.8 V, at -20 C, 27 C and 85 C (commit 689edae, whose circuits are those of 0bfabe4, run with `make calibration-drift` and RUN set to the build/signoff/witlev folder of that .ci/run):

| Devices | Code held | OUT - VREFL at -20 C | at 27 C | at 85 C |
|---|---|---|---|---|
| nominal | 0 | -0.20 mV | +0.36 mV | +1.27 mV |
| sample 21 | +22 | +22.45 mV | +9.98 mV | -19.38 mV |

With a code of 0 only the untrimmed drift remains. With the 22 steps that sample 21 needs, the DAC's current and the offset that it cancels move apart with temperature: OUT moves by +12.5 mV at -20 C and by -29.4 mV at 85 C from its calibrated value. On threshold 1 (59.2 mV above VREFL) that is -2.1 dB at -20 C and +1.2 dB at 85 C for this part, so a part with a large code should be calibrated again when its temperature has changed. Only this one sample and the nominal part were run; the drift over the other samples was not run. On 4f14e39, with the 88 uA output stage, the same runs read +0.20, +0.70 and +1.48 mV (nominal) and +22.83, +10.31 and -19.07 mV (sample 21).
