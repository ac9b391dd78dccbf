Witlev 6 dB step for the model's time constants
* bias, detector and DDA loaded by the flash with the clock held low, as in settle.sp,
* one step from -10 dBm to -4 dBm at 111.2 ns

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

* envelope: peak volts at a matched load, 10*env^2 mW
venv env 0 pwl(0 0.1 111.1n 0.1 111.3n 0.19953 211.2n 0.19953)
bsource src 0 v = 2*v(env)*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50

.control
set num_threads=1
option klu
save v(env) v(xcore.out)
tran 20p 211.2n 0 20p
write model_step.raw v(env) v(xcore.out)
.endc
.end
