Witlev settling of 6 dB input steps
* whole core with the clock held low, so the flash loads OUT as it does between decisions
* and its kicks stay out of the figure; out settles after steps of -16/-10/-4 dBm and -7.5/-1.5 dBm

.include circuits/witlev_core.spice
.include benches/trim_zero.inc

vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10
rclk clk 0 50

xcore vdd 0 rfin clk vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_core

* envelope: peak volts at a matched load, 10*env^2 mW, held 100 ns a level
* The last hold, at +2 dBm, stays for the ripple, which at ff_cold is largest
* there. overload.sp judges the step into it and the drop from it.
venv env 0 pwl(
+ 0 0.05012
+ 111.1n 0.05012 111.3n 0.1
+ 211.1n 0.1 211.3n 0.19953
+ 311.1n 0.19953 311.3n 0.1
+ 411.1n 0.1 411.3n 0.05012
+ 511.1n 0.05012 511.3n 0.1
+ 611.1n 0.1 611.3n 0.13335
+ 711.1n 0.13335 711.3n 0.26607
+ 811.1n 0.26607 811.3n 0.13335
+ 911.1n 0.13335 911.3n 0.26607
+ 1011.1n 0.26607 1011.3n 0.39811
+ 1111.2n 0.39811)
bsource src 0 v = 2*v(env)*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50


.control
set num_threads=1
option klu
save v(env) v(xcore.out)
tran 20p 1111.2n 0 20p
write settle.raw v(env) v(xcore.out)
.endc
.end
