# Zero-signal mismatch at OUT

The zero-signal error at OUT is taken over the 30 fixed-seed mismatch samples at tt, with the core as in zero.sp (schematic, clock running, no RF). `make mismatch-groups` (scripts/mismatch_groups.tcl) runs it once for each group of devices with mismatch on that group alone, and `make mismatch-conversion` does the same for the conversion at ss_hot (section "Conversion over mismatch"). The script sets the groups apart this way: every kit device outside the group gets mult=1e12 in a copy of the tree under build/mismatch, which removes its mismatch term and changes nothing else, since the kit divides every mismatch term by sqrt(l w mult) and uses mult nowhere else. The sigma is that of the signed error OUT - VREFL.

| Group | Devices |
|---|---|
| detector | every device of witlev_det |
| signal | the DDA's signal pair, its tail and degeneration (XMA*, XMTA*, XRA*) |
| feedback | the feedback pair, its tail and the constant-overdrive reference (XMB*, XMTB*, XO*) |
| rest | everything else: the DDA's loads, output stage, divider and the bias block |

The flash is simulated from its extracted netlist, which the script leaves as it is, so its devices carry their mismatch in every group's run. It moves neither the zero nor the conversion.

Note that in the kit's models only the threshold voltage of a MOS device carries mismatch (the oxide term is commented out), res_high_po carries 2.06% per sqrt(um2) on its body and 6.3% per sqrt(um) on its heads, and cap_mim_m3_1 carries 0.47% per sqrt(um2). Each device's draw follows netlist order, so adding devices to one block changes the draws of every device after it, and a group that did not change can move by about 13% between two runs.

## First cut (commit 78ff7ea)

| Group | Devices | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| detector | 16 | 15.14 | 33.23 |
| signal | 5 | 10.08 | 20.96 |
| feedback | 5 | 9.49 | 18.30 |
| rest | 130 | 17.36 | 35.16 |
| all | 156 | 31.38 | 66.75 |
| root sum of squares | | 26.88 | |

## Detector resized, first-cut DDA (commit b1f5dc3)

The detector and replica went from one 6/2 device to three 5/2 units a side, with 6 um wide loads (doc/failures.md). Its group fell from 15.1 mV to 8.5 mV. Reaching the budget's 3 mV would take about 15 times the first cut's gate area, and every gate capacitor on the bias node slows start-up, which measured 785 ns at ss_cold with the present sizes.

| Group | Devices | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| detector | 20 | 8.53 | 18.32 |
| signal | 5 | 8.78 | 18.92 |
| feedback | 5 | 7.58 | 15.64 |
| rest | 130 | 21.04 | 48.22 |
| all | 160 | 23.55 | 45.37 |
| root sum of squares | | 25.49 | |

## Constant-overdrive DDA (commit b990ce7)

With the DDA of the conversion change the groups read as below (`make mismatch-groups`, schematic, tt). The rest group, which holds the DDA's loads and output stage, is the largest share, and an estimate from the kit's constants puts most of it on the loads. A current error delta at the mirror reaches OUT as delta / (k gm_B), about 1.9 V per unit of the load current here, and the pfet_01v8_lvt loads carry 10.9 mV um of threshold mismatch, so 60 by 1 um loads give a current mismatch sigma near 1.6% between the two sides, about 30 mV at OUT by that estimate. Lowering it means more gate area on x and y, which the loop's phase margin and speed do not leave room for, or a lower k gm_B factor, which costs settling. The row zero_mismatch stays open with these figures.

| Group | Devices | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| detector | 20 | 8.92 | 19.57 |
| signal | 5 | 10.48 | 24.15 |
| feedback | 24 | 10.84 | 28.27 |
| rest | 131 | 22.69 | 56.48 |
| all | 180 | 27.32 | 76.30 |
| root sum of squares | | 28.67 | |

## The rest group, split (commit 8710bc9)

A scratch copy of the script with the rest group split further gave the table below (schematic, tt, 30 samples, same draws as above). The loads carry nearly all of it. The divider carries no current at zero signal, so its mismatch does not show here.

| Group | Devices | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| loads (XMP1, XMP2) | 2 | 22.52 | 54.76 |
| output stage and bias mirror (XMP3, XMT2, XMT3, XMN0) | 4 | 0.32 | 0.78 |
| divider (XRD1 to XRD8) | 8 | 0.00 | 0.02 |

## Output stage at two thirds, nulling resistor 20k, smoothing 5k (commit cda9b9e)

`make mismatch-groups` again after the output stage went to two thirds of its size with the floor diode, and after the nulling and smoothing resistors changed (schematic, tt, 30 samples). Neither resistor carries current at zero signal. The groups moved by under 0.3 mV.

| Group | Devices | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| detector | 20 | 8.87 | 18.74 |
| signal | 5 | 10.42 | 24.71 |
| feedback | 24 | 10.75 | 28.74 |
| rest | 131 | 22.53 | 55.35 |
| all | 180 | 27.13 | 75.08 |
| root sum of squares | | 28.47 | |

## Reference and bias resized for the conversion (commit 1fdcc7c)

`make mismatch-groups` again after the reference's loop amplifier, its PTAT share and the bias block's mirror changed for the conversion (next section), and after zero.sp went to its shorter read (schematic, tt, 30 samples). None of those devices carries the zero, and the groups moved by under 0.4 mV.

| Group | Devices | Sigma (mV) | Worst (mV) |
|---|---|---|---|
| detector | 20 | 8.85 | 18.69 |
| signal | 5 | 10.39 | 24.65 |
| feedback | 24 | 10.72 | 28.72 |
| rest | 131 | 22.37 | 54.18 |
| all | 180 | 26.99 | 71.46 |
| root sum of squares | | 28.31 | |

## What 15 mV asks for

The worst of these 30 samples has been about 2.8 times the sigma, so 15 mV worst asks for about 5.4 mV of sigma, or near 3 mV for each of the four groups. Three attempts, one for each large group, are recorded in doc/failures.md. Each halved its own group (detector 4.6 mV, loads 10.9 mV, feedback pair 5.3 mV, signal pair 7.1 mV), and their root sum of squares is about 14.8 mV, near 41 mV worst. None was kept, because each one took margin from a row that is met and none brings the row within reach.

The loads set the floor. An error delta between the two load currents reaches OUT as delta I_load / (k gm_B), and with the conversion, the feedback pair's overdrive and k fixed by the ranges, that is about 1.76 V for every unit of delta whatever the currents. A 3 mV share therefore needs delta near 0.17%. At the gm/I of about 6 per volt that the loads run at, the pair's threshold mismatch must be near 0.27 mV, which in pfet_01v8_lvt (10.9 mV um) takes about 3300 um2 for each load, fifty times the present gate area, and puts the mirror's pole near 7 MHz, below the loop's crossover. The standard pfet_01v8 mismatches half as much but does not turn on with the headroom left at 1.6 V and -20 C, and resistive degeneration of the loads has at most about 15 mV of that headroom to use. The detector needs more than twice the area of attempt 1 for its 3 mV, which costs a further 0.4 mA of supply current against the 0.9 mA limit and puts about 1 pF on RFIN. Reaching the row would take a different first stage, for example a lower detector output level that leaves room for degenerated loads, rather than larger devices in this one.

## Conversion over mismatch

The conversion is OUT - VREFL per mW at the threshold 4 power against 592 mV/mW, in power dB, from conversion.sp over the same 30 fixed-seed samples. The project's row conversion_mismatch holds it within ±1.0 dB at ss_hot, where the spread is largest, and ss_cold is recorded here. The groups are those of the zero, with the DDA's constant-overdrive reference split into the parts that set V0:

| Group | Devices |
|---|---|
| detector | every device of witlev_det |
| bias | every device of witlev_bias |
| signal | the signal pair, its tail and degeneration (XMA*, XMTA*, XRA*) |
| feedback | the feedback pair and its tail (XMB*, XMTB*) |
| reference | the 1:4 pair and its mirror (XO1, XO2, XOP1, XOP2) |
| share | the divider from REF and the PTAT share into vb (XOR*, XOMP, XOPD, XOPS) |
| amplifier | the reference's loop amplifier with its tails (XOQ*, XOL*, XOT*, XOPT) |
| rest | everything else |

The gain follows V0, because the feedback pair and the reference run in moderate inversion, and one millivolt of V0/2 moves the conversion by about 0.09 dB at ss_hot. On commit f4b0d7c the 30 samples read -1.10 to +0.43 dB at ss_hot (sigma 0.41 dB) and a worst of +0.89 dB at ss_cold (sigma 0.35 dB). A scratch operating-point deck of the bias, the detector and the DDA, whose gain tracked conversion.sp over the same draws with a correlation of 0.986, ranked the groups there: the loop amplifier's pairs 0.34 dB, its loads 0.17 dB, the bias block 0.17 dB (nearly all from the ratio of its mirror XM3 and XM4, through the PTAT share) and every other group under 0.07 dB. That deck is not part of the project. doc/failures.md ("Conversion spread over mismatch at ss_hot") has the attempts that followed.

With the loop amplifier's pairs at 8/2 and loads at 8/4, the bias block's mirror units at 4/4 and the smaller share, `make mismatch-conversion` reads (schematic with the extracted flash, ss_hot, 30 samples, commit 316ad3e, whose circuits are those of 223eeb5). The worst value of each group includes the nominal conversion of -0.21 dB.

| Group | Devices | Sigma (dB) | Worst (dB) |
|---|---|---|---|
| detector | 20 | 0.025 | 0.276 |
| bias | 31 | 0.073 | 0.338 |
| signal | 5 | 0.018 | 0.244 |
| feedback | 3 | 0.015 | 0.249 |
| reference | 4 | 0.079 | 0.328 |
| share | 6 | 0.062 | 0.352 |
| amplifier | 10 | 0.221 | 0.728 |
| rest | 101 | 0.032 | 0.256 |
| all | 180 | 0.267 | 0.739 |
| root sum of squares | | 0.258 | |

The loop amplifier is still the largest group. Pairs at 16/4 would about halve it, but their gates sit on g1 and g2 inside the reference loop, and at 16/4 the loop's margin fell to 64.7 degrees at ss_hot and its start-up rose to 940 ns at ff_cold, so 8/2 was kept.

| Corner | Nominal (dB) | 30 samples (dB) | Sigma (dB) | Run |
|---|---|---|---|---|
| ss_hot | -0.21 | -0.74 to +0.29 | 0.27 | `signoff sim` of conversion on commit 223eeb5, and the row conversion_mismatch in the .ci/run of 6c8e247 with the same figures |
| ss_cold | +0.16 | -0.25 to +0.68 | 0.21 | `signoff sim signoff/witlev.toml conversion --corner ss_cold` on commit 223eeb5, recorded once |

Both stay within ±1.0 dB, against -1.10 dB at ss_hot and +0.89 dB at ss_cold before.
