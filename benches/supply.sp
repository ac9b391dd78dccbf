Witlev supply current
* whole core at -4 dBm with the clock running; the ladder is fed from VREFH and VREFL, not from VDD

.include circuits/witlev_core.spice
.include benches/core_bench.inc

bsource src 0 v = 2*0.19953*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50


.control
set num_threads=1
save i(vsupply) v(xcore.out)
tran 25p 460n 0 25p
* ten whole clock periods
meas tran supply_avg avg i(vsupply) from=210n to=460n
let idd_ma = -1000*supply_avg
echo "idd_ma = $&idd_ma"
.endc
.end
