# Witlev datasheet

Witlev reports once per clock where the input power of a 760 to 960 MHz PA driver lies among seven thresholds, as a 3-bit thermometer count and a PA mode. It is built at transistor level on SKY130 with 1.8 V devices, and everything below is from schematic simulation with estimated wire loads; nothing has been drawn or extracted yet.

## Pins of witlev_core

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.98 V |
| RFIN | input | carrier from a 50 ohm source, terminated in 50 ohm at the pin (the termination is the board's) |
| CLK | input | 40 MHz; the comparators decide on the rising edge |
| VREFH, VREFL | input | ladder ends, 1.38 V and 0.90 V from a low-impedance reference; VREFL is also the DDA's zero |
| T1 .. T7 | output | comparator outputs, valid from about 1 ns after the rising edge until the next one; T1 is the lowest threshold |

The mode block witlev_mode takes T1..T7 as therm[0..6] and adds these pins:

| Pin | Direction | Description |
|---|---|---|
| clk, rst_n | input | the same clock; reset asserted at once, released through two flip-flops |
| bnd_mpm[2:0], bnd_hpm[2:0] | input | codes from which MPM and HPM are requested |
| hold[3:0] | input | lower requests tolerated before the mode steps down |
| code[2:0] | output | count of ones of the bubble-corrected thermometer, captured on the falling edge |
| mode[1:0] | output | 0 LPM, 1 MPM, 2 HPM, updated on the rising edge |

## Thresholds

| Threshold | Power (mW) | Power (dBm) | Tap above VREFL (mV) |
|---|---|---|---|
| 1 | 0.1000 | -10.00 | 59.2 |
| 2 | 0.2013 | -6.96 | 119.2 |
| 3 | 0.3027 | -5.19 | 179.2 |
| 4 | 0.4040 | -3.94 | 239.2 |
| 5 | 0.5053 | -2.97 | 299.2 |
| 6 | 0.6066 | -2.17 | 359.2 |
| 7 | 0.7080 | -1.50 | 419.2 |

## Performance

Figures are from the schematic with estimated wire loads, in one `signoff run signoff/witlev.toml` on commit 2ae11aa. Typical is tt, 1.8 V, 27 C; the worst case is taken over tt, ss at 1.6 V and ff at 1.98 V, each at -20 C and 85 C, with the resistor and capacitor corners that the sign-off configuration pairs with them.

| Parameter | Conditions | Typical | Worst | Limit |
|---|---|---|---|---|
| Zero-signal error at OUT | nominal devices | 0.37 mV | 1.85 mV (ff_hot) | 8 mV |
| Zero-signal error at OUT | 30 mismatch samples, tt | sigma 31 mV | 66.8 mV | 15 mV (own row, missed) |
| Conversion, OUT - VREFL | -4.5 dBm, stepped run | 595 mV/mW | -2.6 dB (ss_hot), +2.1 dB (ff_cold) | |
| Threshold-crossing error | 0.16 dB a clock ramp | +0.12 dB | +2.87 dB (ss_hot) | 2.5 dB (missed) |
| Comparator offset | 30 mismatch samples, ss_cold | sigma 3.5 mV over 210 comparators | 12.5 mV | 20 mV |
| Decision time | 10 mV overdrive, ss at 1.6 V | | 0.65 ns (ss_hot) | 3 ns |
| Settling of OUT to 90% | 6 dB steps | 13.3 ns | 20.6 ns (ss_cold) | 25 ns |
| Ripple at OUT | all frequencies, peak | 0.13 mV | 0.20 mV (ss_hot) | 3 mV (own row) |
| DDA phase margin | flash load | 72 deg | 64.3 deg (ff_hot) | 60 deg |
| Bias start-up | supply ramps of 10 ns to 100 us | 353 ns | 616 ns (ss_cold) | 1000 ns |
| Supply current | 1.8 V, 40 MHz, mid-range input, ladder excluded | 0.44 mA | | 0.9 mA |
| Wrong codes, stepped envelope | every clock after reset | 0 | | 0 |
| Wrong codes at 1.5 V | stepped envelope | 4 | | 0 (stretch, missed) |

The codes are right on every clock at tt. Away from tt the thresholds move with the conversion gain (README, Results), and the DDA output does not stay within 20 mV of its level at +2 dBm at ff_cold and ss_cold.

## Area

Not reported yet: no block has been drawn.
