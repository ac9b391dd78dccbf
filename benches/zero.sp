Witlev zero-signal output error
* whole core with the clock running and no RF; OUT is read against VREFL at the DDA's pins
* TRIM from trim_sign (0 raises OUT, 1 lowers it) and trim_magnitude (0 to 63), HALF low;
* the rows run at trim 0, and make calibration-drift holds a code that a calibration found

.param trim_sign=0 trim_magnitude=0

.include circuits/witlev_core.spice
.include benches/core_bench.inc

* trim pins from the code, through the logic's output resistance
vtrim6 trim6_s 0 {vdd*trim_sign}
vtrim5 trim5_s 0 {vdd*(floor(trim_magnitude/32))}
vtrim4 trim4_s 0 {vdd*(floor(trim_magnitude/16) - 2*floor(trim_magnitude/32))}
vtrim3 trim3_s 0 {vdd*(floor(trim_magnitude/8) - 2*floor(trim_magnitude/16))}
vtrim2 trim2_s 0 {vdd*(floor(trim_magnitude/4) - 2*floor(trim_magnitude/8))}
vtrim1 trim1_s 0 {vdd*(floor(trim_magnitude/2) - 2*floor(trim_magnitude/4))}
vtrim0 trim0_s 0 {vdd*(trim_magnitude - 2*floor(trim_magnitude/2))}
rtrim6 trim6_s trim6 1k
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
vhalf half 0 0

* RF port terminated, source idle
rsource rfin 0 50
rterm rfin 0 50

.control
set num_threads=1
option klu
save v(xcore.out) v(vrefl) v(xcore.det) v(xcore.rep) v(vdd)
* The core starts from its operating point, so two clock periods after 50 ns
* are settled: a read from 400 to 600 ns agreed to 0.005 mV at tt and ff_hot.
tran 50p 100n 0 100p
meas tran out_avg avg v(xcore.out) from=50n to=100n
meas tran ref_avg avg v(vrefl) from=50n to=100n
meas tran det_avg avg v(xcore.det) from=50n to=100n
meas tran rep_avg avg v(xcore.rep) from=50n to=100n
meas tran vdd_avg avg v(vdd) from=50n to=100n

* the comparators' kick at OUT with the clock running, for the datasheet
* The clock starts to rise at 60 ns and 85 ns, so OUT just before those edges
* is what the comparators decide on.
let out_max = -1
let out_min = -1
let out_decide1 = -1
let out_decide2 = -1
meas tran out_max max v(xcore.out) from=50n to=100n
meas tran out_min min v(xcore.out) from=50n to=100n
meas tran out_decide1 find v(xcore.out) at=59.95n
meas tran out_decide2 find v(xcore.out) at=84.95n
if out_min < 0 | out_decide1 < 0 | out_decide2 < 0
  echo "Error: kick at OUT not measured"
  quit 1
end
let kick_pp_mv = 1000*(out_max - out_min)
let decide_from_mean_mv = 1000*abs(out_decide1 - out_avg)
if 1000*abs(out_decide2 - out_avg) > decide_from_mean_mv
  let decide_from_mean_mv = 1000*abs(out_decide2 - out_avg)
end
let error_mv = 1000*abs(out_avg - ref_avg)
let signed_mv = 1000*(out_avg - ref_avg)
let drop_mv = 1000*(vdd_avg - rep_avg)
echo "error_mv = $&error_mv"
echo "signed_error_mv = $&signed_mv"
echo "rep_drop_mv = $&drop_mv"
echo "kick_pp_mv = $&kick_pp_mv"
echo "decide_from_mean_mv = $&decide_from_mean_mv"
.endc
.end
