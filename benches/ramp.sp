Witlev whole circuit, ramped envelope
* 100 judged clocks from -14 dBm to +2 dBm, 0.16 dB a clock

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/logic_block.inc

* envelope: -14 dBm at judged clock 0 (edge 2, 160.075 ns) to +2 dBm at clock 99, linear in dB
benv env 0 v = sqrt(exp(ln(10)*(-14 + 16*min(max((time - 160.075e-9)/(99*25e-9), 0), 1))/10)/10)
bsource src 0 v = 2*v(env)*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50

* reset released between clock edges 5 and 6
vrst rst_s 0 pwl(0 0 122n 0 122.2n {vdd})
rrst rst_s rst_n 1k

* no calibration request: the trim stays at 0 from reset
rcal cal 0 1k


.control
set num_threads=1
option klu
save v(clk) v(vdd) v(rst_n) v(env) v(xcore.out) v(xcore.xflash.tap1) v(xcore.xflash.tap2) v(xcore.xflash.tap3)
+ v(xcore.xflash.tap4) v(xcore.xflash.tap5) v(xcore.xflash.tap6) v(xcore.xflash.tap7) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(t6) v(t7) v(code2) v(code1) v(code0) v(mode1) v(mode0) v(bnd_mpm2) v(bnd_mpm1) v(bnd_mpm0) v(bnd_hpm2)
+ v(bnd_hpm1) v(bnd_hpm0) v(hold3) v(hold2) v(hold1) v(hold0)
tran 80p 2680n 0 80p
write ramp.raw v(clk) v(vdd) v(rst_n) v(env) v(xcore.out) v(xcore.xflash.tap1) v(xcore.xflash.tap2)
+ v(xcore.xflash.tap3) v(xcore.xflash.tap4) v(xcore.xflash.tap5) v(xcore.xflash.tap6) v(xcore.xflash.tap7)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(code2) v(code1) v(code0) v(mode1) v(mode0)
+ v(bnd_mpm2) v(bnd_mpm1) v(bnd_mpm0) v(bnd_hpm2) v(bnd_hpm1) v(bnd_hpm0) v(hold3) v(hold2) v(hold1) v(hold0)
.endc
.end
