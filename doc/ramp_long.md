# 1000-clock ramp at ss_hot

This record is of the first-cut core, before the constant-overdrive DDA, and has not been run again since.

`make ramp-long` runs the whole circuit for 1000 judged clocks while the input power rises from -14 dBm to +2 dBm, linear in dB, so the power moves 0.016 dB a clock against 0.16 dB in ramp.sp. Reading a crossing between two clocks then costs at most 0.008 dB, and the path's lag is ten times smaller in dB. Whatever threshold error is left comes from the circuit.

The run below is from the schematic at ss_hot (ss, 1.6 V, 85 C, low resistor and capacitor corners), `make ramp-long` on commit 2ae11aa. It took about 32 minutes on one thread. The 100-clock figures are from ramp.sp in the sign-off run of the same commit.

| Threshold | Nominal (dBm) | Crossing, 1000 clocks (dBm) | Error, 1000 clocks (dB) | Error, 100 clocks (dB) |
|---|---|---|---|---|
| 1 | -10.00 | -7.27 | +2.73 | +2.87 |
| 2 | -6.96 | -4.32 | +2.64 | +2.74 |
| 3 | -5.19 | -2.60 | +2.59 | +2.58 |
| 4 | -3.94 | -1.39 | +2.55 | +2.62 |
| 5 | -2.97 | -0.44 | +2.52 | +2.62 |
| 6 | -2.17 | +0.34 | +2.51 | +2.64 |
| 7 | -1.50 | +1.03 | +2.53 | +2.61 |

Every comparator crossed once and never toggled back, and the run had no misses in 1000 judged clocks. Against the 100-clock ramp the slow ramp moves the errors by -0.14 to +0.01 dB. So the 100-clock ramp reads the error up to 0.14 dB high, which is more than the plan's 0.09 dB share for reading between clocks and path lag at four of the seven taps (1, 2, 5 and 6). Every tap stayed above the specification's 2.5 dB limit at ss_hot in that core, whose conversion was 2.6 dB low there.
