# Witlev datasheet

Witlev reports once per clock where the input power of a 760 to 960 MHz PA driver lies among seven thresholds, as a 3-bit thermometer count and a PA mode. It is built at transistor level on SKY130 with 1.8 V devices. The bias, detector and DDA below are schematic with estimated wire loads, and the comparator array witlev_flash is drawn in Magic and simulated from its extracted netlist (capacitance only).

## Pins of witlev_core

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.98 V |
| RFIN | input | carrier from a 50 ohm source, terminated in 50 ohm at the pin (the termination is the board's) |
| CLK | input | 40 MHz; the comparators decide on the rising edge |
| VREFH, VREFL | input | ladder ends, 1.38 V and 0.90 V from a low-impedance reference; VREFL is also the DDA's zero and comparator 0's reference |
| T1 .. T7 | output | comparator outputs, valid at most 1.32 ns after the rising edge with 10 mV of overdrive (ss_cold, the slowest corner; 1.31 ns at ss_hot) until the next rising edge; T1 is the lowest threshold |
| T0 | output | comparator 0, OUT against VREFL, timed as T1..T7 |
| TRIM[6:0], HALF | input | trim code of the DDA's DAC (TRIM6 the sign: 0 raises OUT, 1 lowers it; TRIM5..0 the magnitude in steps of about 4 mV) and the half unit, which moves OUT half a step against the sign; driven by witlev_logic, 0 after reset |

The logic witlev_logic (witlev_mode and witlev_cal) takes T1..T7 as therm[0..6] and T0, drives TRIM and HALF, and adds these pins:

| Pin | Direction | Description |
|---|---|---|
| clk, rst_n | input | the same clock; reset asserted at once, released through two flip-flops |
| bnd_mpm[2:0], bnd_hpm[2:0] | input | codes from which MPM and HPM are requested |
| hold[3:0] | input | lower requests tolerated before the mode steps down |
| code[2:0] | output | count of ones of the bubble-corrected thermometer, captured on the falling edge |
| mode[1:0] | output | 0 LPM, 1 MPM, 2 HPM, updated on the rising edge |
| cal | input | calibration request: a rising edge starts a search; asynchronous, synchronised by two falling-edge registers |
| busy | output | high during a search, 17 clocks |
| fault | output | high after a search that saw T2 set at trim 0 or with the final code (the code held before the request is restored), or that ended at code +-63 with OUT still on its first side; low again at the next request |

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

From benches/input_capacitance.sp, an AC run of the core at tt (schematic), on commit 6e78117 and again on a2dd203 with the same result (191.8 fF, 2.04 kohm). The termination is the board's, so the PA driver sees 50 ohm in parallel with these.

## Performance

Figures are from the .ci/run of commit 0bfabe4 on a fresh clone (`signoff run signoff/witlev.toml`, bias, detector and DDA schematic, witlev_flash extracted), with CAL low and the trim at 0. Typical is tt, 1.8 V, 27 C; the worst case is taken over tt, ss at 1.6 V and ff at 1.98 V, each at -20 C and 85 C, with the resistor and capacitor corners that the sign-off configuration pairs with them.

| Parameter | Conditions | Typical | Worst | Limit |
|---|---|---|---|---|
| Zero-signal error at OUT | nominal devices | 0.36 mV | 4.08 mV (ff_hot) | 8 mV |
| Zero-signal error at OUT | 30 mismatch samples, tt, untrimmed | sigma 27.1 mV | 72.0 mV | 15 mV (own row, unmet, out of reach) |
| Conversion, OUT - VREFL | threshold 4 power | +0.07 dB against 592 mV/mW | -0.19 dB (ss_hot) | 1.0 dB either way (own row) |
| Conversion, OUT - VREFL | threshold 4 power, 30 mismatch samples, ss_hot | sigma 0.27 dB | -0.72 dB | 1.0 dB either way (own row) |
| Threshold-crossing error | 0.16 dB a clock ramp | 0.12 dB | 0.61 dB (ss_hot) | 2.5 dB |
| Comparator offset, extracted | nominal devices, ss_cold and ss_hot, eight comparators | | 1.86 mV (comparator 0, ss_hot) | |
| Comparator offset, extracted | 30 mismatch samples, ss_cold | sigma 3.22 mV (middle comparator) | 11.3 mV | 20 mV |
| Comparator hysteresis, extracted | nominal devices, ss_cold and ss_hot | | 0.21 mV (ss_cold) | 2 mV (own row) |
| Shift of the trip points with VIN from the DDA | nominal devices, five corners | 0.23 mV | 0.49 mV (ff_cold) | 1.5 mV (own row) |
| Decision time, extracted | 10 mV overdrive, ss at 1.6 V | | 1.33 ns (ss_cold) | 3 ns |
| Settling of OUT to 90% | 6 dB steps | 13.2 ns | 17.5 ns (ss_hot) | 25 ns |
| Ripple at OUT, clock held low | all frequencies, peak | 0.35 mV | 0.45 mV (ff_hot) | 3 mV (own row) |
| Kick at OUT, clock running | zero signal, peak to peak over a period | 57 mV | 78 mV (ff_hot) | |
| OUT at the decision against its mean, clock running | zero signal | 0.95 mV | 2.63 mV (ff_cold) | |
| DDA phase margin | flash load, comparator 0 included | 64.9 deg | 60.9 deg (ff_cold) | 60 deg |
| Reference loop phase margin | | 82.0 deg | 68.8 deg (ss_hot) | 60 deg (own row) |
| Bias start-up | supply ramps of 10 ns to 100 us, VREFL from the start, with the supply or 1 us late | 584 ns | 603 ns (ss_cold) | 1000 ns |
| Reference start-up | same ramps; from VREFL's arrival when it comes late | 510 ns | 813 ns (ss_cold) | 1000 ns (own row) |
| Supply current | 1.8 V, 40 MHz, -4 dBm input, ladder excluded, witlev_logic as kit cells included | 0.713 mA (core 0.666 mA, logic 46.7 uA) | | 0.9 mA |
| Wrong codes, stepped envelope | every clock after reset, tt | 0 | | 0 |
| Misses, stepped and ramped envelopes | 100 clocks each, five corners | 0 | 0 | 0 |
| OUT one clock after +2 dBm to -16 dBm | | 17.4 mV | 17.4 mV (tt) | 20 mV (own row) |
| OUT past its clip level after a step from -1.5 dBm to +2 dBm | | 1.12 mV | 17.3 mV (ff_hot) | 20 mV (own row) |
| Model against transistors, threshold crossings | ramp, five corners, model fitted from block simulations | 0.00 dB | 0.16 dB (ss_hot, ff_cold) | 0.5 dB |
| Wrong codes at 1.5 V | stepped envelope, tt | 1 | | 0 (stretch, missed) |

The ripple is taken with the clock held low, so that the flash loads OUT as it does between decisions. With the clock running, the comparators' kick moves OUT by tens of millivolts each period, and OUT is back near its mean by the next decision (the two kick rows, zero.sp). The trip points already include the kick as the DDA drives them (the shift row, offset.sp).

Above the range the output is not limited and clips where the output device runs out of headroom, at 1.63 V at tt, 1.75 to 1.80 V at ff and 1.41 to 1.43 V on a 1.6 V supply (Figure 1). One clock after a drop from +2 dBm to -16 dBm it lies within 17.4 mV (tt) of its level. After a drop from +2 dBm to the code-6 level (-1.82 dBm), the first clock reads code 6 at tt and at the slow corners, but at ff_hot, where OUT clips highest, OUT lies 30 mV above its next value and 15 mV above tap 7 on that clock, and the code reads 7; from the next clock on it reads 6. Outside the locked corners, at 1.6 V and 85 C with fast devices or with slow devices and high resistors, the drop to -16 dBm read 42 mV and 75 mV (scratch runs on the circuits before comparator 0 and the 99 uA output stage, listed in signoff/pending).

![Conversion](conversion.png)

Figure 1. OUT at each decision against input power on the 100-clock ramp at the five corners, with the taps at tt in grey (ramp.sp in the .ci/run of 0bfabe4, extracted flash; drawn by scripts/datasheet_plots.py, `make plots`).

![Threshold error](threshold_error.png)

Figure 2. Crossing power against the nominal threshold, by threshold and corner, from the same ramp runs.

![Stepped codes](stepped_codes.png)

Figure 3. Code and mode on each clock of the stepped run at tt (stepped.sp in the same run), with the code of the input power in grey, hold 2, MPM from code 3 and HPM from code 6.

![Offset histogram](offset_histogram.png)

Figure 4. Input offset of every comparator over the 30 mismatch samples at ss_cold, extracted array with a stiff input (offset.sp in the same run).

## Zero calibration

The zero calibration goes beyond the specification, whose figures above are all taken with CAL low and the trim at 0. It takes out the DDA's mismatch at OUT, which no larger device can (doc/attempts/zero_mismatch_1.md to _3.md).

Conditions on CAL: the PA driver idle, with RF at RFIN below -20 dBm, from CAL's rising edge until busy falls; CAL raised at least 1 us after the supply is up and reset is released. RF above about -7 dBm (tap 2) during a search is caught on T2 and the code held before the request comes back with fault; RF between -20 dBm and -7 dBm is not seen and is trimmed out as if it were offset, which moves threshold 1. A part whose zero-signal level lies above tap 2 (about +119 mV) reads as RF and is not trimmed.

| Parameter | Conditions | Value | Source |
|---|---|---|---|
| Calibration time | from CAL's rising edge to busy's fall, 40 MHz | 20 clocks at most (500 ns): busy rises 50 to 75 ns after CAL's edge and stays high for 17 clocks (425 ns) | zero_cal.sp, tt |
| Trim code | sign and six magnitude bits, half unit during the search | -63 to +63 | |
| Trim span at OUT, the smaller way | five corners, schematic DDA, extracted flash, clock held low | 256.5 mV (tt), 249.6 mV (ss_cold), 226.0 mV (ss_hot), 271.8 mV (ff_cold), 244.6 mV (ff_hot) | trim.sp, .ci/run of 0bfabe4 |
| Trim step at OUT, least to most over the bits and carries | five corners | 4.05 to 4.17 mV (tt), 3.90 to 4.10 mV (ss_cold), 3.56 to 3.67 mV (ss_hot), 4.29 to 4.44 mV (ff_cold), 3.85 to 3.98 mV (ff_hot); half unit 1.69 (ss_hot) to 2.14 mV (ff_cold) | trim.sp, .ci/run of 0bfabe4 |
| Zero-signal error at OUT, untrimmed | 30 mismatch samples, tt | sigma 27.1 mV, worst 72.0 mV | zero_cal.sp, .ci/run of 0bfabe4 |
| Zero-signal error at OUT, calibrated | 30 mismatch samples, tt | sigma 3.5 mV, worst 9.9 mV (limit 12 mV) | zero_cal.sp, .ci/run of 0bfabe4 |
| Zero-signal error at OUT, calibrated | nominal devices | 0.34 mV (tt), 1.98 mV (ss_cold), 2.01 mV (ss_hot), 1.03 mV (ff_cold), 4.05 mV (ff_hot) (limit 6 mV) | zero_cal.sp, .ci/run of 0bfabe4 |
| Supply current of the DAC | tt | 13.1 uA, flowing at every code | trim and supply runs on f387cde |
| Threshold 1 on the ramp, calibrated | the sample with the largest untrimmed error, tt | -6.65 dBm (+3.35 dB) untrimmed, -10.53 dBm (-0.53 dB) calibrated; every tap within 0.65 dB after the search | `make calibrated-ramp`, doc/calibration.md |
| Drift of a calibrated code | calibrated at tt, 27 C, held at -20 C and 85 C; the sample with the largest untrimmed error (code +22) | OUT - VREFL +10.0 mV at 27 C, +22.5 mV at -20 C, -19.4 mV at 85 C; nominal part (code 0) +0.4, -0.2 and +1.3 mV | `make calibration-drift` on the circuits of 0bfabe4, doc/calibration.md |

![Threshold 1 over 1000 model parts](threshold1_spread.png)

Figure 6. Threshold 1's crossing against -10 dBm over 1000 parts of the real-number model (`make model-spread`, seed 1, commit 76efc20), untrimmed and calibrated. The parts are drawn around the model fitted at tt with a sigma of 27.0 mV on the zero-signal level, 3.1 mV on each comparator's trip point, 0.27 dB on the conversion and an assumed 2.5% on each DAC unit. Untrimmed, 18.7% of the parts lie outside 2.5 dB and 61.2% outside 1.0 dB (sigma 2.33 dB over the parts whose crossing lies on the ramp); calibrated, none lies outside 2.5 dB and 3.2% outside 1.0 dB (sigma 0.44 dB, worst -1.75 dB). Comparator 1's offset and the conversion are not trimmed, which is what the calibrated spread is made of.

## Logic

| Parameter | Conditions | Value |
|---|---|---|
| Worst setup slack | witlev_logic routed, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, 5% derate, 40 MHz | 3.02 ns (slow) |
| Worst hold slack | same | 0.091 ns (fast) |
| Routing, antenna and unrouted-net violations | | 0 |
| Standard cells | sky130_fd_sc_hd, fillers and taps excluded | 281 |
| Supply current of the logic | its routed cells at transistor level beside the core, tt, 1.8 V, 40 MHz, -4 dBm, no request | 46.7 uA |

The flow figures are from `tclsh flow/witlev_logic.tcl build/flow` on commit e5113da. The logic's current comes from supply.sp, which simulates the routed netlist as the kit's cells (circuits/witlev_logic_cells.spice, generated by scripts/cells_to_spice.py) on the same supply as the core, in the .ci/run of 0bfabe4 at tt (46.7 uA, as on 4f14e39); a check on the cells alone read 47.1 uA with the clock running and 49.5 uA during a search. The kit's cell netlists give no junction areas, so their drain junctions carry no capacitance in these runs, and the figure is low by that share.

## Area

| Block | Area | Source |
|---|---|---|
| witlev_flash | 22,835 um2, comparator 0 included | `signoff run signoff/witlev_flash.toml` on commit 579983a |
| witlev_logic | 8,460 um2 die, 7,607 um2 core | the flow on commit e5113da |
| witlev_bias, witlev_det, witlev_dda | not drawn | |

![witlev_flash as drawn](witlev_flash_layout.png)

Figure 5. witlev_flash as drawn, rendered from build/layout/witlev_flash.gds by layout/witlev_flash_png.py (`make layout-png`).
