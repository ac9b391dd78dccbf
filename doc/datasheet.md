# Witlev datasheet

Witlev reports once per clock where the input power of a 760 to 960 MHz PA driver lies among seven thresholds, as a 3-bit thermometer count and a PA mode. It is built at transistor level on SKY130 with 1.8 V devices, and everything below is from schematic simulation with estimated wire loads; nothing has been drawn or extracted yet.

## Pins of witlev_core

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.6 to 1.98 V |
| RFIN | input | carrier from a 50 ohm source, terminated in 50 ohm at the pin (the termination is the board's) |
| CLK | input | 40 MHz; the comparators decide on the rising edge |
| VREFH, VREFL | input | ladder ends, 1.38 V and 0.90 V from a low-impedance reference; VREFL is also the DDA's zero |
| T1 .. T7 | output | comparator outputs, valid from about 1 ns after the rising edge until the next one; T1 is the lowest threshold |

The mode block witlev_mode takes T1..T7 as therm[0..6] and adds these pins:

| Pin | Direction | Description |
|---|---|---|
| clk, rst_n | input | the same clock; reset asserted at once, released through two flip-flops |
| bnd_mpm[2:0], bnd_hpm[2:0] | input | codes from which MPM and HPM are requested |
| hold[3:0] | input | lower requests tolerated before the mode steps down |
| code[2:0] | output | count of ones of the bubble-corrected thermometer, captured on the falling edge |
| mode[1:0] | output | 0 LPM, 1 MPM, 2 HPM, updated on the rising edge |

## Thresholds

| Threshold | Power (mW) | Power (dBm) | Tap above VREFL (mV) |
|---|---|---|---|
| 1 | 0.1000 | -10.00 | 59.2 |
| 2 | 0.2013 | -6.96 | 119.2 |
| 3 | 0.3027 | -5.19 | 179.2 |
| 4 | 0.4040 | -3.94 | 239.2 |
| 5 | 0.5053 | -2.97 | 299.2 |
| 6 | 0.6066 | -2.17 | 359.2 |
| 7 | 0.7080 | -1.50 | 419.2 |

## Performance

PERFORMANCE_TABLE

## Area

Not reported yet: no block has been drawn.
