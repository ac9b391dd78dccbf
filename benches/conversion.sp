Witlev conversion from input power to OUT
* whole core with the clock running, at zero signal and at the threshold 4 power

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/trim_zero.inc
.param amp=0

* 850 MHz from 50 ohm into the 50 ohm termination, amp is the peak at RFIN
bsource src 0 v = 2*{amp}*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50

.control
set num_threads=1
option klu

* threshold 4: 0.404 mW, 201.0 mV peak
let power_mw = 0.40403
let nominal_mv_per_mw = 592
let levels = vector(2)
let index = 0
foreach amplitude 0 0.20101
  alterparam amp = $amplitude
  reset
  save v(xcore.out)
  * The path settles within 50 ns of the carrier's start, and the mean over one
  * whole clock period takes out the comparators' kick.
  tran 50p 75n 0 50p
  let level = -1
  meas tran level avg v(xcore.out) from=50n to=75n
  if level < 0
    echo "Error: no OUT level at amplitude $amplitude"
    quit 1
  end
  let levels[index] = level
  let index = index + 1
end

let out_zero = levels[0]
let out_threshold4 = levels[1]
let conversion_mv_per_mw = 1000 * (levels[1] - levels[0]) / power_mw
let conversion_db = 10 * log10(conversion_mv_per_mw / nominal_mv_per_mw)
print out_zero out_threshold4 conversion_mv_per_mw conversion_db
.endc
.end
