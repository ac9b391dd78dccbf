Witlev trim DAC span and step
* witlev_dda in the core, between the detector and bias and the flash, with no RF
* and the clock held low; TRIM and HALF stepped through the codes

.include circuits/witlev_core.spice

* A change of sign moves OUT by half a volt, and the reference loop and the
* DAC's diode then take most of a microsecond: OUT still moved 0.3 mV between
* the last two 100 ns of a 400 ns hold, and 0.02 mV or less with 1 us.
.param hold=1u edge=100p
.csparam hold={hold}

vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10

* clock held low through 50 ohm: the comparators sit in reset, which is how
* the flash loads OUT between decisions
vclk clk_s 0 0
rclk clk_s clk 50

xcore vdd 0 rfin clk vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_core

* comparator outputs see the mode block's input pins
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f
ct4 t4 0 5f
ct5 t5 0 5f
ct6 t6 0 5f
ct7 t7 0 5f
ct0 t0 0 5f

* RF port terminated, source idle
rsource rfin 0 50
rterm rfin 0 50

* trim codes, one a hold:
* 0, +1, +2, +4, +8, +8 with HALF, +16, +32, +15, +31, +63,
* -63, -31, -15, -32, -16, -8 with HALF, -8, -4, -2, -1
vtrim6 trim6_s 0 pwl(0 0 {11*hold} 0 {11*hold+edge} {vdd})
vtrim5 trim5_s 0 pwl(0 0
+ {7*hold} 0 {7*hold+edge} {vdd} {8*hold} {vdd} {8*hold+edge} 0
+ {10*hold} 0 {10*hold+edge} {vdd} {12*hold} {vdd} {12*hold+edge} 0
+ {14*hold} 0 {14*hold+edge} {vdd} {15*hold} {vdd} {15*hold+edge} 0)
vtrim4 trim4_s 0 pwl(0 0
+ {6*hold} 0 {6*hold+edge} {vdd} {7*hold} {vdd} {7*hold+edge} 0
+ {9*hold} 0 {9*hold+edge} {vdd} {13*hold} {vdd} {13*hold+edge} 0
+ {15*hold} 0 {15*hold+edge} {vdd} {16*hold} {vdd} {16*hold+edge} 0)
vtrim3 trim3_s 0 pwl(0 0
+ {4*hold} 0 {4*hold+edge} {vdd} {6*hold} {vdd} {6*hold+edge} 0
+ {8*hold} 0 {8*hold+edge} {vdd} {14*hold} {vdd} {14*hold+edge} 0
+ {16*hold} 0 {16*hold+edge} {vdd} {18*hold} {vdd} {18*hold+edge} 0)
vtrim2 trim2_s 0 pwl(0 0
+ {3*hold} 0 {3*hold+edge} {vdd} {4*hold} {vdd} {4*hold+edge} 0
+ {8*hold} 0 {8*hold+edge} {vdd} {14*hold} {vdd} {14*hold+edge} 0
+ {18*hold} 0 {18*hold+edge} {vdd} {19*hold} {vdd} {19*hold+edge} 0)
vtrim1 trim1_s 0 pwl(0 0
+ {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0
+ {8*hold} 0 {8*hold+edge} {vdd} {14*hold} {vdd} {14*hold+edge} 0
+ {19*hold} 0 {19*hold+edge} {vdd} {20*hold} {vdd} {20*hold+edge} 0)
vtrim0 trim0_s 0 pwl(0 0
+ {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0
+ {8*hold} 0 {8*hold+edge} {vdd} {14*hold} {vdd} {14*hold+edge} 0
+ {20*hold} 0 {20*hold+edge} {vdd})
vhalf half_s 0 pwl(0 0
+ {5*hold} 0 {5*hold+edge} {vdd} {6*hold} {vdd} {6*hold+edge} 0
+ {16*hold} 0 {16*hold+edge} {vdd} {17*hold} {vdd} {17*hold+edge} 0)

* about a small logic cell's drive
rtrim6 trim6_s trim6 1k
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
rhalf half_s half 1k

.control
set num_threads=1
option klu
save v(xcore.out)
let stop = 21*hold
tran 1n $&stop 0 2n

* OUT over the last 100 ns of each hold, and its change from the 100 ns
* before, which shows that the hold is long enough
set codes = ( zero plus1 plus2 plus4 plus8 plus8_half plus16 plus32 plus15 plus31 plus63 )
set codes = ( $codes minus63 minus31 minus15 minus32 minus16 minus8_half minus8 minus4 minus2 minus1 )
let hold_drift_mv = 0
let index = 0
foreach code $codes
  let finish = (index + 1)*hold
  let start = finish - 100n
  let before = start - 100n
  let out_$code = -1
  let early = -1
  meas tran out_$code avg v(xcore.out) from=$&start to=$&finish
  meas tran early avg v(xcore.out) from=$&before to=$&start
  * A window outside the run reads 0 rather than failing.
  if out_$code <= 0 | early <= 0
    echo "Error: no OUT level for code $code"
    quit 1
  end
  let level = out_$code
  echo "out_{$code} = $&level"
  if 1000*abs(level - early) > hold_drift_mv
    let hold_drift_mv = 1000*abs(level - early)
  end
  let index = index + 1
end

* unit steps, each signed so that the right direction is positive
let step_plus1 = 1000*(out_plus1 - out_zero)
let step_plus2 = 1000*(out_plus2 - out_zero)/2
let step_plus4 = 1000*(out_plus4 - out_zero)/4
let step_plus8 = 1000*(out_plus8 - out_zero)/8
let step_plus16 = 1000*(out_plus16 - out_zero)/16
let step_plus32 = 1000*(out_plus32 - out_zero)/32
let step_minus1 = 1000*(out_zero - out_minus1)
let step_minus2 = 1000*(out_zero - out_minus2)/2
let step_minus4 = 1000*(out_zero - out_minus4)/4
let step_minus8 = 1000*(out_zero - out_minus8)/8
let step_minus16 = 1000*(out_zero - out_minus16)/16
let step_minus32 = 1000*(out_zero - out_minus32)/32
let step_carry_plus16 = 1000*(out_plus16 - out_plus15)
let step_carry_plus32 = 1000*(out_plus32 - out_plus31)
let step_carry_minus16 = 1000*(out_minus15 - out_minus16)
let step_carry_minus32 = 1000*(out_minus31 - out_minus32)

* the step farthest from 4 mV, and the extremes
set steps = ( step_plus1 step_plus2 step_plus4 step_plus8 step_plus16 step_plus32 )
set steps = ( $steps step_minus1 step_minus2 step_minus4 step_minus8 step_minus16 step_minus32 )
set steps = ( $steps step_carry_plus16 step_carry_plus32 step_carry_minus16 step_carry_minus32 )
let step_mv = step_plus1
let step_min_mv = step_plus1
let step_max_mv = step_plus1
foreach step $steps
  let value = $step
  echo "{$step}_mv = $&value"
  if abs(value - 4) > abs(step_mv - 4)
    let step_mv = value
  end
  if value < step_min_mv
    let step_min_mv = value
  end
  if value > step_max_mv
    let step_max_mv = value
  end
end

* span each way, and the half unit against the sign
let span_plus_mv = 1000*(out_plus63 - out_zero)
let span_minus_mv = 1000*(out_zero - out_minus63)
let span_mv = span_plus_mv
if span_minus_mv < span_mv
  let span_mv = span_minus_mv
end
let half_plus_mv = 1000*(out_plus8 - out_plus8_half)
let half_minus_mv = 1000*(out_minus8_half - out_minus8)
let half_mv = half_plus_mv
if half_minus_mv < half_mv
  let half_mv = half_minus_mv
end

echo "span_plus_mv = $&span_plus_mv"
echo "span_minus_mv = $&span_minus_mv"
echo "span_mv = $&span_mv"
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "half_plus_mv = $&half_plus_mv"
echo "half_minus_mv = $&half_minus_mv"
echo "half_mv = $&half_mv"
echo "hold_drift_mv = $&hold_drift_mv"
.endc
.end
