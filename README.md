# Witlev

Witlev is an envelope-quantizing power detector for the PA mode controller of a 760 to 960 MHz short-range transceiver, built at transistor level on SKY130. Once per 40 MHz clock it places the PA driver's input power on seven thresholds from -10 dBm to -1.5 dBm and returns a 3-bit code and a PA mode (LPM, MPM or HPM).

A square-law NMOS detector turns the carrier's envelope into a DC shift, and a matched replica, biased from the same gate voltage, gives the zero-signal level. A differential difference amplifier (DDA) subtracts the replica from the detector and scales the difference to 592 mV per mW above VREFL. Seven comparators, each a preamplifier and a StrongARM latch with an SR latch, compare the DDA output with the taps of a res_high_po ladder. The mode block corrects bubbles, counts the ones and decides the mode with a hold counter.

```
            +------------+  DET, REP   +------------+   OUT   +--------------+  T1..T7  +-------------+
 RFIN ----->| witlev_det |------------>| witlev_dda |-------->| witlev_flash |--------->| witlev_mode |--> CODE[2:0]
 (50 ohm)   +------------+             +------------+         +--------------+          +-------------+--> MODE[1:0]
                  ^ IB_DET                 ^ IB_DDA  ^ VREFL      ^ VREFH ^ VREFL ^ CLK     ^ CLK RST_N
            +-------------+                |                                               BND_MPM BND_HPM HOLD
            | witlev_bias |----------------+
            +-------------+
```

| Block | File | Contents |
|---|---|---|
| witlev_bias | circuits/witlev_bias.spice | PTAT/R beta multiplier in weak inversion with start-up, 5 uA and 10 uA outputs |
| witlev_det | circuits/witlev_det.spice | detector and replica (nfet_01v8 6/2), 11.6k loads, two-pole smoothing, 1 pF MIM coupling |
| witlev_dda | circuits/witlev_dda.spice | two-stage DDA, degenerated lvt pairs, Miller compensation, G = 21/6 divider |
| witlev_flash | circuits/witlev_flash.spice, witlev_ladder.spice, witlev_comparator.spice | ladder, seven comparators with matched input networks, clock buffer, preamplifier bias |
| witlev_core | circuits/witlev_core.spice | the four blocks wired together |
| witlev_mode | rtl/witlev_mode.sv | falling-edge capture, majority bubble correction, count of ones, mode request and hold counter |

## Results

All figures below come from one `signoff run signoff/witlev.toml` on commit 2ae11aa, from the schematic with estimated wire loads; nothing is drawn or extracted yet, and no model exists yet. Corners are tt (1.8 V, 27 C), ss and ff at -20 C and 85 C (1.6 V at ss, 1.98 V at ff). The rows that still miss are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Zero-signal output error, nominal devices | at most 8 mV | 1.85 mV | ff_hot | met |
| Buffer input range (least Vds - Vdsat in the DDA) | at least 0 mV | -50 mV | ss_cold | missed |
| Threshold-crossing error (ramp) | at most 2.5 dB | +2.87 dB | ss_hot | missed |
| Comparator offset, worst of 30 mismatch samples | at most 20 mV | 12.5 mV | ss_cold | met |
| Decision time at 10 mV overdrive | at most 3 ns | 0.65 ns | ss_hot | met |
| Settling of a 6 dB step to 90% | at most 25 ns | 20.6 ns | ss_cold | met |
| Supply current, ladder excluded | at most 0.9 mA | 0.44 mA | tt | met |
| Stepped envelope, wrong codes | 0 clocks | 0 | tt | met |
| Stepped envelope, misses | 0 clocks | 3 | ff_cold | missed |
| Ramped envelope, misses | 0 clocks | 0 | all five | met |
| DDA phase margin with the flash load | at least 60 deg | 64.3 deg | ff_hot | met |
| Bias start-up after the supply ramp | at most 1000 ns | 616 ns | ss_cold | met |
| Array kick on the trip points (own row) | at most 1.5 mV | 0.41 mV | tt | met |
| Ripple at the DDA output (own row) | at most 3 mV | 0.20 mV | ss_hot | met |
| Zero-signal error over 30 mismatch samples (own row) | at most 15 mV | 66.8 mV | tt | missed |
| Offset sigma of the middle comparator (stretch) | at most 3 mV | 2.57 mV | ss_cold | met |
| Wrong codes at 1.5 V (stretch) | 0 clocks | 4 | tt | missed |
| Model agreement, logic bench, reset test, flow | | | | not built yet |

The threshold error at each corner is +0.12 dB at tt, -1.62 dB at ss_cold, +2.87 dB at ss_hot, -2.30 dB at ff_cold and +1.99 dB at ff_hot (worst tap, sign of the crossing against nominal power). The conversion from input power to OUT is 595 mV/mW at tt, and the corner errors follow its spread, which is mostly with temperature. The 1000-clock ramp at ss_hot puts every tap between +2.51 and +2.73 dB (doc/ramp_long.md), so that miss is the circuit's and not the read-out's.

One 100-clock whole-circuit run at tt takes 174 s of CPU on one thread (`make cpu` on commit d460d90), inside the 5-minute budget.

## Running it

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45 with its XSPICE code models, Icarus Verilog, GNU make and Python 3 with numpy and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

Run the whole circuit at typical and print the code and mode of every clock:

    make run

Build everything, run the measurement tests and run `signoff run` on each configuration in signoff/:

    make test

Both commands install the two Python packages first. Other targets: `make cpu` times one 100-clock whole-circuit run on one thread, and `make ramp-long` runs a 1000-clock ramp at ss_hot, whose last result is in doc/ramp_long.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the mode block in SystemVerilog |
| benches/ | ngspice decks, one for each group of rows |
| measure/ | Python measurement of the whole-circuit and settling records |
| tests/ | pytest tests of measure/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, a copy of the locked limits, and the pending list |
| doc/ | design review table, design failures, datasheet, 1000-clock ramp record |
