Witlev zero-signal output error
* whole core with the clock running and no RF; OUT is read against VREFL at the DDA's pins

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/trim_zero.inc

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
