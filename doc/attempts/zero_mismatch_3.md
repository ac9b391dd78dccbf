# zero_mismatch, attempt 3: larger feedback and signal pairs

Row: zero_mismatch (zero-signal error at OUT over the 30 fixed-seed mismatch samples at tt, at most 15 mV).

Tried: the feedback pair with four times the gate area (24/4) and the signal pair's degeneration resistors twice as wide at the same value, first with the 3.6 kohm divider units, then with 1.2 kohm units.

Run: scripts/mismatch_groups.tcl and scratch `signoff sim` runs of the benches whose figures follow, on commit 8710bc9 with the change in a copy of the tree (schematic with the extracted flash).

Result: the feedback group fell from 10.8 to 5.3 mV sigma and the signal group from 10.5 to 7.1 mV. With the 3.6 kohm units the larger gate put a pole at fb and settling at ss_hot went to 26.4 ns, over the 25 ns limit. With 1.2 kohm units it came back to 23.6 ns, but the lower divider loads OUT at +2 dBm, and overload recovery went from 10.6 to 23.4 mV at tt, from 48 to 85 mV at ss_hot and from 62 to 134 mV at ff_hot, so it failed at tt where it had passed.

Not kept. doc/failures.md, "Zero-signal mismatch: three attempts", and doc/mismatch.md give the breakdown and where the row stands.
