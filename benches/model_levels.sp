Witlev conversion levels for the model
* whole core with the clock running, at zero signal, at the seven threshold powers and at +2 dBm
* Each level holds three clocks (the first and the last four) and starts 1 ns after a
* rising edge. The model bench reads OUT and the taps just before the last edge of each
* level and takes the highest level for the output limit.

.include circuits/witlev_core.spice
.include benches/core_bench.inc

* envelope: peak volts at a matched load, 10*env^2 mW
venv env 0 pwl(
+ 0 0
+ 161.075n 0 161.275n 0.10000
+ 236.075n 0.10000 236.275n 0.14189
+ 311.075n 0.14189 311.275n 0.17397
+ 386.075n 0.17397 386.275n 0.20099
+ 461.075n 0.20099 461.275n 0.22479
+ 536.075n 0.22479 536.275n 0.24630
+ 611.075n 0.24630 611.275n 0.26607
+ 686.075n 0.26607 686.275n 0.39811
+ 786n 0.39811)
bsource src 0 v = 2*v(env)*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50

.control
set num_threads=1
save v(clk) v(vdd) v(env) v(vrefl) v(xcore.out) v(xcore.xflash.tap1) v(xcore.xflash.tap2) v(xcore.xflash.tap3)
+ v(xcore.xflash.tap4) v(xcore.xflash.tap5) v(xcore.xflash.tap6) v(xcore.xflash.tap7)
tran 25p 786n 0 50p
write model_levels.raw v(clk) v(vdd) v(env) v(vrefl) v(xcore.out) v(xcore.xflash.tap1) v(xcore.xflash.tap2)
+ v(xcore.xflash.tap3) v(xcore.xflash.tap4) v(xcore.xflash.tap5) v(xcore.xflash.tap6) v(xcore.xflash.tap7)
.endc
.end
