Witlev step into the clip and recovery from +2 dBm
* whole core with the clock held low, as in settle.sp: -7.5 dBm, a 6 dB step to
* -1.5 dBm, then +2 dBm for 100 ns, then a drop to -16 dBm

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
* The 6 dB step into -1.5 dBm comes first, as in settle.sp, because it leaves
* a slow tail of about 1 mV under the step into +2 dBm. A start at -1.5 dBm
* read the limit step up to 0.7 mV lower.
venv env 0 pwl(
+ 0 0.13335
+ 111.1n 0.13335 111.3n 0.26607
+ 211.1n 0.26607 211.3n 0.39811
+ 311.1n 0.39811 311.3n 0.05012
+ 411.2n 0.05012)
bsource src 0 v = 2*v(env)*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50


.control
set num_threads=1
option klu
save v(env) v(xcore.out)
tran 20p 411n 0 20p
write overload.raw v(env) v(xcore.out)

* step into the clip at 211.2 ns: the peak of OUT past its level at the end of the +2 dBm hold,
* or OUT one clock after the step against that level, whichever is larger
let peak = -1
let limit_level = -1
let limit_clock = -1
meas tran peak max v(xcore.out) from=211.2n to=311n
meas tran limit_level avg v(xcore.out) from=299.9n to=311n
meas tran limit_clock avg v(xcore.out) from=234.61n to=235.79n
if peak < 0 | limit_level < 0 | limit_clock < 0
  echo "Error: limit step not measured"
  quit 1
end
let limit_overshoot_mv = 1000 * (peak - limit_level)
let limit_late_mv = 1000 * abs(limit_clock - limit_level)
if limit_late_mv > limit_overshoot_mv
  let limit_overshoot_mv = limit_late_mv
end
let limit_level_v = limit_level
echo "limit_level_v = $&limit_level_v"
echo "limit_overshoot_mv = $&limit_overshoot_mv"

* recovery: OUT one clock after the drop at 311.2 ns against its level at the end
* of the hold, each averaged over one carrier period
let recovered = -1
let settled = -1
meas tran recovered avg v(xcore.out) from=334.61n to=335.79n
meas tran settled avg v(xcore.out) from=399.9n to=411n
if recovered < 0 | settled < 0
  echo "Error: overload recovery not measured"
  quit 1
end
let overload_recovery_mv = 1000 * abs(recovered - settled)
echo "overload_recovery_mv = $&overload_recovery_mv"
.endc
.end
