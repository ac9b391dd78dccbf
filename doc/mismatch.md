# Zero-signal mismatch at OUT

The zero-signal error at OUT is taken over the 30 fixed-seed mismatch samples at tt, with the core as in zero.sp (schematic, clock running, no RF). `make mismatch-groups` (scripts/mismatch_groups.tcl) runs it once for each group of devices with mismatch on that group alone: every kit device outside the group gets mult=1e12 in a copy of the tree under build/mismatch, which removes its mismatch term and changes nothing else, since the kit divides every mismatch term by sqrt(l w mult) and uses mult nowhere else. The sigma is that of the signed error OUT - VREFL.

| Group | Devices |
|---|---|
| detector | every device of witlev_det |
| signal | the DDA's signal pair, its tail and degeneration (XMA*, XMTA*, XRA*) |
| feedback | the feedback pair, its tail and the constant-overdrive reference (XMB*, XMTB*, XO*) |
| rest | everything else: the DDA's loads, output stage, divider, the bias block and the flash |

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
