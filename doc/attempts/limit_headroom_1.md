# limit_headroom, attempt 1: a first-stage limiter

Row: limit_headroom (least Vds - Vdsat of the DDA's devices with OUT at its limit, at least 0 mV at ss_cold and ss_hot).

Tried: the limiter of the plan. A preamplifier of gain about 11 compared a divider tap of OUT with VREFH and drove a steering pair whose current went into y, the Miller node.

Run: the DDA alone at tt with a step into overload (a scratch transient, schematic).

Result: OUT oscillated between 1.35 V and 1.63 V with a period near 10 ns. A limiter that acts on the first stage adds its transconductance to k gm_B ahead of the Miller integrator. Holding OUT within 40 mV against the 15 to 31 uA that +2 dBm leaves over asks for 0.6 mS, 13 to 20 times k gm_B, which puts the loop's crossover far above the output pole. With the gain cut until the loop was stable (preamplifier gain 2, a degenerated steering pair) the limit no longer held, and OUT reached 1.75 V at tt.

Not kept. doc/failures.md, "Output limit: three attempts", gives the symptom and where the row stands.
