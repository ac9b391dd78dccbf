# limit_headroom, attempt 3: the clamp with its current mirrored back

Row: limit_headroom (least Vds - Vdsat of the DDA's devices with OUT at its limit, at least 0 mV at ss_cold and ss_hot).

Tried: the clamp on OUT of attempt 2, with its current beyond a dead zone mirrored back into the first stage.

Run: scratch transients of the DDA alone at the five corners, then stepped.sp, ramp.sp and settle.sp on the whole path at the five corners, with the clamp in the netlist.

Result: with the DDA alone the limit held at 1.36 V to 1.44 V and recovery took 7 to 17 ns, but with enough mirror gain to hold 1.40 V the loop rang by 20 to 40 mV at ff_cold. In the whole path the limit fell to 1.34 V at the hot corners, so threshold 7 read 2.29 dB off at ff_hot, settling grew to 37 ns at ss_hot and ripple to 7.8 mV at ff_hot, and OUT was still 35 to 115 mV high one clock after the drop from +2 dBm.

Not kept. doc/failures.md, "Output limit: three attempts", gives the symptom and where the row stands.
