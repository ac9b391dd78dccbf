# zero_mismatch, attempt 2: mirror loads of four times the area

Row: zero_mismatch (zero-signal error at OUT over the 30 fixed-seed mismatch samples at tt, at most 15 mV).

Tried: the DDA's mirror loads with four times the gate area at the same W/L (120/2 instead of 60/1), first with the output device scaled alike, then with the output device kept at L = 1 (100/1) and the compensation at 9.8 kohm and 0.18 pF.

Run: scripts/mismatch_groups.tcl and scratch `signoff sim` runs of the benches whose figures follow, on commit 8710bc9 with the change in a copy of the tree (schematic with the extracted flash).

Result: the loads fell from 22.5 to 10.9 mV sigma (27.4 mV worst). With the output device scaled alike the Miller node carried four times the gate capacitance, the phase margin fell to 34 deg at ff_cold and settling at ss_hot went to 51 ns. With the output device kept every row held, but settling at ss_hot went from 19.3 to 22.6 ns, the input range at ss_cold from 18.0 to 15.8 mV and overload recovery at ss_hot from 48 to 104 mV.

Not kept. doc/failures.md, "Zero-signal mismatch: three attempts", and doc/mismatch.md give the breakdown and where the row stands.
