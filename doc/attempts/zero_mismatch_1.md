# zero_mismatch, attempt 1: a detector of twice the area

Row: zero_mismatch (zero-signal error at OUT over the 30 fixed-seed mismatch samples at tt, at most 15 mV).

Tried: the detector with six 5/2 units a side instead of three, at the same current density, with loads of half the resistance and a 5 pF coupling capacitor.

Run: scripts/mismatch_groups.tcl and scratch `signoff sim` runs of the benches whose figures follow, on commit 8710bc9 with the change in a copy of the tree (schematic with the extracted flash).

Result: the detector group fell from 8.9 to 4.6 mV sigma (9.5 mV worst). Start-up went to 1678 ns at ss_cold, because the gate capacitors charge from the 5 uA of IB; a local mirror that copies IB four times brought it to 458 ns. The conversion held within 0.27 dB at the five corners, settling at ss_hot stayed at 19.0 ns and the input range at 18.0 mV. The cost was 0.18 mA of supply current (0.844 mA at tt against the 0.9 mA limit) and 401 fF at RFIN instead of 192 fF. Nine units gave 0.964 mA, over the limit, and no lower sigma. The conversion and the 0.28 V drop that sets the DDA's input level fix the current of each unit, so the detector's area can only grow with supply current.

Not kept. doc/failures.md, "Zero-signal mismatch: three attempts", and doc/mismatch.md give the breakdown and where the row stands.
