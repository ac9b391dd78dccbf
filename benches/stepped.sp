Witlev whole circuit, stepped envelope
* 100 judged clocks, four at each level: rising, falling and jumping steps, and drops from +2 dBm to -16 dBm
* Levels are -16 dBm for code 0, +2 dBm for code 7, and for codes 1 to 6 the midpoints in mW between thresholds.

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/logic_block.inc

* envelope: peak volts at a matched load, 10*env^2 mW; each step starts 1 ns after a rising clock edge
venv env 0 pwl(
+ 0 0.05012
+ 236.1n 0.05012 236.3n 0.12274
+ 336.1n 0.12274 336.3n 0.15874
+ 436.1n 0.15874 436.3n 0.18797
+ 536.1n 0.18797 536.3n 0.21322
+ 636.1n 0.21322 636.3n 0.23579
+ 736.1n 0.23579 736.3n 0.25638
+ 836.1n 0.25638 836.3n 0.39811
+ 936.1n 0.39811 936.3n 0.25638
+ 1036.1n 0.25638 1036.3n 0.23579
+ 1136.1n 0.23579 1136.3n 0.21322
+ 1236.1n 0.21322 1236.3n 0.18797
+ 1336.1n 0.18797 1336.3n 0.15874
+ 1436.1n 0.15874 1436.3n 0.12274
+ 1536.1n 0.12274 1536.3n 0.05012
+ 1636.1n 0.05012 1636.3n 0.18797
+ 1736.1n 0.18797 1736.3n 0.39811
+ 1836.1n 0.39811 1836.3n 0.05012
+ 1936.1n 0.05012 1936.3n 0.23579
+ 2036.1n 0.23579 2036.3n 0.12274
+ 2136.1n 0.12274 2136.3n 0.25638
+ 2236.1n 0.25638 2236.3n 0.15874
+ 2336.1n 0.15874 2336.3n 0.39811
+ 2436.1n 0.39811 2436.3n 0.05012
+ 2536.1n 0.05012 2536.3n 0.21322)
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
write stepped.raw v(clk) v(vdd) v(rst_n) v(env) v(xcore.out) v(xcore.xflash.tap1) v(xcore.xflash.tap2)
+ v(xcore.xflash.tap3) v(xcore.xflash.tap4) v(xcore.xflash.tap5) v(xcore.xflash.tap6) v(xcore.xflash.tap7)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(code2) v(code1) v(code0) v(mode1) v(mode0)
+ v(bnd_mpm2) v(bnd_mpm1) v(bnd_mpm0) v(bnd_hpm2) v(bnd_hpm1) v(bnd_hpm0) v(hold3) v(hold2) v(hold1) v(hold0)
.endc
.end
