# Zero calibration: records of the make targets

Both targets take the mismatch sample with the largest untrimmed zero-signal error among the 30 samples of zero_cal.sp at tt in a sign-off run folder (`RUN=folder`), and run it with the same draw: signoff draws sample k with MC_MM_SWITCH = 1 and ngspice's seed k, so scripts/calibration_runs.py copies the nominal deck that `signoff sim` writes and sets those two lines. The folder used here is a `signoff sim signoff/witlev.toml zero_cal --corner tt` run on commit a8dd089, whose circuits are those of this release (schematic bias, detector and DDA, extracted flash). Its worst sample is 21: 71.5 mV from VREFL at trim 0, calibrated to code +22 and 10.3 mV.

## Drift of a calibrated code (`make calibration-drift`)

zero_held.sp is zero.sp with the trim pins set from a held code. The code that the calibration found at tt, 27 C is held, and OUT - VREFL is read at tt, 1.8 V, at -20 C, 27 C and 85 C (the decks and circuits of commit 4f14e39, run with `make calibration-drift RUN=build/scratch/zc30`):

| Devices | Code held | OUT - VREFL at -20 C | at 27 C | at 85 C |
|---|---|---|---|---|
| nominal | 0 | +0.20 mV | +0.70 mV | +1.48 mV |
| sample 21 | +22 | +22.83 mV | +10.31 mV | -19.07 mV |

With a code of 0 only the untrimmed drift remains. With the 22 steps that sample 21 needs, the DAC's current and the offset that it cancels move apart with temperature: OUT moves by +12.5 mV at -20 C and by -29.4 mV at 85 C from its calibrated value. On threshold 1 (59.2 mV above VREFL) that is -2.1 dB at -20 C and +1.2 dB at 85 C for this part, so a part with a large code should be calibrated again when its temperature has changed. Only this one sample and the nominal part were run; the drift over the other samples was not run.
