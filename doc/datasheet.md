# Witlev datasheet

Witlev reports once per clock where the input power of a 760 to 960 MHz PA driver lies among seven thresholds, as a 3-bit thermometer count and a PA mode. It is built at transistor level on SKY130 with 1.8 V devices. The bias, detector and DDA below are schematic with estimated wire loads, and the comparator array witlev_flash is drawn in Magic and simulated from its extracted netlist (capacitance only).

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

## Input

| Parameter | Conditions | Value |
|---|---|---|
| Input capacitance at RFIN | 850 MHz, tt, zero signal, clock held low, without the 50 ohm termination | 192 fF |
| Parallel input resistance at RFIN | 850 MHz, tt | 2.04 kohm |

From benches/input_capacitance.sp, an AC run of the core at tt on commit 6e78117 (schematic). The termination is the board's, so the PA driver sees 50 ohm in parallel with these.

## Performance

Figures are from `signoff run signoff/witlev.toml` on commit 6e78117 (bias, detector and DDA schematic, witlev_flash extracted), with the offset figures from the .ci/run of commit 8be9d4a, after the bench's DDA-driven pass was mended (doc/failures.md). Typical is tt, 1.8 V, 27 C; the worst case is taken over tt, ss at 1.6 V and ff at 1.98 V, each at -20 C and 85 C, with the resistor and capacitor corners that the sign-off configuration pairs with them.

| Parameter | Conditions | Typical | Worst | Limit |
|---|---|---|---|---|
| Zero-signal error at OUT | nominal devices | 0.02 mV | 4.20 mV (ff_hot) | 8 mV |
| Zero-signal error at OUT | 30 mismatch samples, tt | sigma 27.3 mV | 76.3 mV | 15 mV (own row, missed) |
| Conversion, OUT - VREFL | threshold 4 power | 606 mV/mW, +0.10 dB | -0.22 dB (ss_hot) | 1.0 dB either way (own row) |
| Threshold-crossing error | 0.16 dB a clock ramp | 0.12 dB | 0.77 dB (ss_hot) | 2.5 dB |
| Comparator offset, extracted | nominal devices, five corners | 2.30 mV | 2.73 mV (ff_hot) | |
| Comparator offset, extracted | 30 mismatch samples, ss_cold | sigma 3.10 mV (middle comparator) | 8.86 mV | 20 mV |
| Decision time, extracted | 10 mV overdrive, ss at 1.6 V | | 1.32 ns (ss_cold) | 3 ns |
| Settling of OUT to 90% | 6 dB steps | 15.6 ns | 19.3 ns (ss_hot) | 25 ns |
| Ripple at OUT | all frequencies, peak | 0.17 mV | 0.72 mV (ff_hot) | 3 mV (own row) |
| DDA phase margin | flash load | 75.0 deg | 67.0 deg (ff_cold) | 60 deg |
| Reference loop phase margin | | 86.5 deg | 73.6 deg (ss_hot) | 60 deg (own row) |
| Bias start-up | supply ramps of 10 ns to 100 us | 513 ns | 784 ns (ss_cold) | 1000 ns |
| Reference start-up | same ramps | 607 ns | 821 ns (ss_cold) | 1000 ns (own row) |
| Supply current | 1.8 V, 40 MHz, -4 dBm input, ladder excluded | 0.67 mA | | 0.9 mA |
| Wrong codes, stepped envelope | every clock after reset | 1 | 3 (ss_hot, ff_hot) | 0 at tt |
| Misses, stepped envelope | clocks 2 to 4 of each level | 0 | 3 (ff_hot) | 0 |
| OUT one clock after +2 dBm to -16 dBm | | 10.6 mV | 61.6 mV (ff_hot) | 20 mV (own row, missed) |
| Wrong codes at 1.5 V | stepped envelope, tt | 0 | | 0 (stretch) |

Above -1.5 dBm plus the 2.5 dB band the output is not limited. At +2 dBm OUT reaches 1.68 V at tt and 1.85 V at ff_hot, and the first clock after a step down from there can read one code high at tt, as the stepped envelope shows.

## Area

| Block | Area | Source |
|---|---|---|
| witlev_flash | 20,371 um2 | `signoff run signoff/witlev_flash.toml` on commit 6e78117 |
| witlev_bias, witlev_det, witlev_dda | not drawn | |
| witlev_mode | not routed yet | |

![witlev_flash as drawn](witlev_flash_layout.png)

The layout picture is rendered from build/layout/witlev_flash.gds by layout/witlev_flash_png.py (`make layout-png`).
