# limit_headroom, attempt 2: a clamp on OUT with a floor on y

Row: limit_headroom (least Vds - Vdsat of the DDA's devices with OUT at its limit, at least 0 mV at ss_cold and ss_hot).

Tried: a PMOS follower from OUT with its gate one Vsg below VREFH, set through a replica, and an NMOS follower that kept y from falling far below a replica of x.

Run: scratch transients over the corners (schematic). Those decks are not part of the project.

Result: the limit sat at 1.34 V to 1.49 V over the corners, and the clamp conducted from 1.2 V at the hot corners, because its replica was one narrow finger against ten wide fingers in the clamp. Recovery from overload took 23 to 56 ns, because the floor still let y fall 0.3 to 0.4 V. A floor that leaks no current into y in normal operation must sit about 200 mV or more below y, since y moves by up to 70 mV near the top of the range at 1.6 V.

Not kept. doc/failures.md, "Output limit: three attempts", gives the symptom and where the row stands.
