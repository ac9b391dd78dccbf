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

RESULTS_TABLE

## Running it

The project needs `signoff` (the sign-off command installed on this machine), ngspice 45 with its XSPICE code models, Icarus Verilog, GNU make and Python 3 with numpy and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending.

Run the whole circuit at typical and print the code and mode of every clock:

    make run

Build everything, run the measurement tests and run `signoff run` on each configuration in signoff/:

    make test

Both commands install the two Python packages first. Other targets: `make cpu` times one 100-clock whole-circuit run on one thread, and `make ramp-long` runs a 1000-clock ramp at ss_hot.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the mode block in SystemVerilog |
| benches/ | ngspice decks, one for each group of rows |
| measure/ | Python measurement of the whole-circuit and settling records |
| tests/ | pytest tests of measure/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, a copy of the locked limits, and the pending list |
| doc/ | design review table, design failures, datasheet |
