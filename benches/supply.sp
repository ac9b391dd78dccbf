Witlev supply current
* whole core at -4 dBm with the clock running; the ladder is fed from VREFH and VREFL, not from VDD

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/trim_zero.inc

bsource src 0 v = 2*0.19953*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50


.control
set num_threads=1
option klu
save i(vsupply) v(xcore.out)
* The path settles within 50 ns of the carrier's start, as in conversion.sp,
* and two whole clock periods after 100 ns are averaged.
tran 25p 150n 0 25p
meas tran supply_avg avg i(vsupply) from=100n to=150n
let idd_ma = -1000*supply_avg
echo "idd_ma = $&idd_ma"
.endc
.end
