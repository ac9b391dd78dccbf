Witlev whole circuit, ramped envelope after a zero calibration
* CAL raised once with no RF (cal_request = 1) or never (0), then the ramp of
* ramp.sp, 600 ns later: 100 clocks from -14 dBm to +2 dBm, 0.16 dB a clock.
* Judge it from 759 ns on (python3 -m measure ramp --from-ns 759).

.param cal_request=1

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/logic_block.inc

* envelope: none until 700 ns, then -14 dBm at edge 26 after reset (760.075 ns) to +2 dBm 99 clocks later
vgate gate 0 pwl(0 0 700n 0 700.2n 1)
benv env 0 v = v(gate)*sqrt(exp(ln(10)*(-14 + 16*min(max((time - 760.075e-9)/(99*25e-9), 0), 1))/10)/10)
bsource src 0 v = 2*v(env)*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50

* reset released between clock edges 5 and 6
vrst rst_s 0 pwl(0 0 122n 0 122.2n {vdd})
rrst rst_s rst_n 1k

* CAL between the edges at 185 and 210 ns, after reset's synchroniser has
* released witlev_cal (a CAL already high then is no request); the search ends
* near 650 ns
vcal cal_s 0 pwl(0 0 197n 0 197.2n {vdd*cal_request})
rcal cal_s cal 1k


.control
set num_threads=1
option klu
save v(clk) v(vdd) v(rst_n) v(env) v(xcore.out) v(xcore.xflash.tap1) v(xcore.xflash.tap2) v(xcore.xflash.tap3)
+ v(xcore.xflash.tap4) v(xcore.xflash.tap5) v(xcore.xflash.tap6) v(xcore.xflash.tap7) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(t6) v(t7) v(code2) v(code1) v(code0) v(mode1) v(mode0) v(bnd_mpm2) v(bnd_mpm1) v(bnd_mpm0) v(bnd_hpm2)
+ v(bnd_hpm1) v(bnd_hpm0) v(hold3) v(hold2) v(hold1) v(hold0) v(busy) v(fault) v(t0)
tran 80p 3280n 0 80p
write ramp.raw v(clk) v(vdd) v(rst_n) v(env) v(xcore.out) v(xcore.xflash.tap1) v(xcore.xflash.tap2)
+ v(xcore.xflash.tap3) v(xcore.xflash.tap4) v(xcore.xflash.tap5) v(xcore.xflash.tap6) v(xcore.xflash.tap7)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(code2) v(code1) v(code0) v(mode1) v(mode0)
+ v(bnd_mpm2) v(bnd_mpm1) v(bnd_mpm0) v(bnd_hpm2) v(bnd_hpm1) v(bnd_hpm0) v(hold3) v(hold2) v(hold1) v(hold0)
.endc
.end
