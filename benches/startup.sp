witlev bias start-up

.param tramp=10n
.param vrefl_initial=0.9 vrefl_delay=0 vrefl_rise=10n

* Gear integration, because with the default trapezoidal rule the load
* currents ring from one time step to the next by several percent.
.option method=gear

* supply ramp
vsup SUP 0 pwl(0 0 {tramp} {vdd})
rsup SUP VDD 10

* VREFL from the bench, through 10 ohm as in the other benches
vrefl_src vrefl_s 0 pwl(0 {vrefl_initial} {vrefl_delay} {vrefl_initial} {vrefl_delay + vrefl_rise} 0.90)
rrefl vrefl_s vrefl 10

xbias VDD 0 IB_DET IB_DDA witlev_bias

* the detector and the difference amplifier load the two outputs
rterm rfin 0 50
xdet VDD 0 rfin IB_DET det rep witlev_det
xdda VDD 0 rep det vrefl out IB_DDA trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_dda
.include benches/trim_zero.inc

.control
set num_threads=1
let failed = 0
let starts = vector(9) - 1
let reference_starts = vector(9) - 1
let bias_from_vrefl = vector(9) * 0
let index = 0

* three orders of VREFL and VDD, three ramps each, on one instance
* early: VREFL at 0.9 V from t = 0
* with_vdd: VREFL ramped from 0 V together with VDD
* late: VREFL rises in 10 ns from 1 us after VDD has arrived, and the
* reference's start (the names with from_vrefl) is timed from its arrival
foreach order early with_vdd late
foreach ramp 10e-9 1e-6 100e-6
  alterparam tramp = $ramp
  let vrefl_start = 0
  let vrefl_arrival = $ramp
  strcmp differs_early $order early
  strcmp differs_with_vdd $order with_vdd
  strcmp differs_late $order late
  if $differs_early = 0
    alterparam vrefl_initial = 0.9
    alterparam vrefl_delay = 0
    alterparam vrefl_rise = 10e-9
    let vrefl_arrival = 0
  end
  if $differs_with_vdd = 0
    alterparam vrefl_initial = 0
    alterparam vrefl_delay = 0
    alterparam vrefl_rise = $ramp
  end
  if $differs_late = 0
    let vrefl_delay = $ramp + 1e-6
    let vrefl_start = vrefl_delay
    let vrefl_arrival = vrefl_delay + 10e-9
    alterparam vrefl_initial = 0
    alterparam vrefl_delay = $&vrefl_delay
    alterparam vrefl_rise = 10e-9
  end
  reset
  save @m.xdet.xmb.msky130_fd_pr__nfet_01v8[id] @m.xdda.xmn0.msky130_fd_pr__nfet_01v8[id] @m.xdda.xo1.msky130_fd_pr__nfet_01v8[id]
  let tend = $ramp + 3e-6
  if vrefl_arrival > $ramp
    let tend = vrefl_arrival + 3e-6
  end
  tran 1n $&tend 0 5n

  * final values from the last half microsecond
  let from_final = tend - 0.5e-6
  let from_check = tend - 1e-6
  let det_final = -1
  let dda_final = -1
  let ref_final = -1
  meas tran det_final avg @m.xdet.xmb.msky130_fd_pr__nfet_01v8[id] from=$&from_final to=$&tend
  meas tran dda_final avg @m.xdda.xmn0.msky130_fd_pr__nfet_01v8[id] from=$&from_final to=$&tend
  meas tran ref_final avg @m.xdda.xo1.msky130_fd_pr__nfet_01v8[id] from=$&from_final to=$&tend

  * settled check over the last microsecond
  let det_high = -1
  let det_low = -1
  let dda_high = -1
  let dda_low = -1
  let ref_high = -1
  let ref_low = -1
  meas tran det_high max @m.xdet.xmb.msky130_fd_pr__nfet_01v8[id] from=$&from_check to=$&tend
  meas tran det_low min @m.xdet.xmb.msky130_fd_pr__nfet_01v8[id] from=$&from_check to=$&tend
  meas tran dda_high max @m.xdda.xmn0.msky130_fd_pr__nfet_01v8[id] from=$&from_check to=$&tend
  meas tran dda_low min @m.xdda.xmn0.msky130_fd_pr__nfet_01v8[id] from=$&from_check to=$&tend
  meas tran ref_high max @m.xdda.xo1.msky130_fd_pr__nfet_01v8[id] from=$&from_check to=$&tend
  meas tran ref_low min @m.xdda.xo1.msky130_fd_pr__nfet_01v8[id] from=$&from_check to=$&tend

  * A core left in its zero-current state gives nanoamps, so a final
  * current under a fifth of nominal means the bias never started.
  if det_final < 1e-6
    echo Error: IB_DET never started with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  if dda_final < 2e-6
    echo Error: IB_DDA never started with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  * the constant-overdrive reference of the DDA runs at several uA, so under 1 uA it never started
  if ref_final < 1e-6
    echo Error: the DDA reference never started with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  if ref_low < 0
    echo Error: reference window measure missing with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  if (ref_high - ref_low) > 0.005 * ref_final
    echo Error: the DDA reference still moving at the end of the $ramp s ramp run, VREFL $order
    let failed = failed + 1
  end
  if det_low < 0
    echo Error: IB_DET window measure missing with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  if dda_low < 0
    echo Error: IB_DDA window measure missing with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  if (det_high - det_low) > 0.005 * det_final
    echo Error: IB_DET still moving at the end of the $ramp s ramp run, VREFL $order
    let failed = failed + 1
  end
  if (dda_high - dda_low) > 0.005 * dda_final
    echo Error: IB_DDA still moving at the end of the $ramp s ramp run, VREFL $order
    let failed = failed + 1
  end

  * last exit from the 2 percent band
  let det_error = abs(@m.xdet.xmb.msky130_fd_pr__nfet_01v8[id] / det_final - 1)
  let dda_error = abs(@m.xdda.xmn0.msky130_fd_pr__nfet_01v8[id] / dda_final - 1)
  let ref_error = abs(@m.xdda.xo1.msky130_fd_pr__nfet_01v8[id] / ref_final - 1)
  let det_last = -1
  let dda_last = -1
  let ref_last = -1
  meas tran det_last when det_error=0.02 cross=last
  meas tran dda_last when dda_error=0.02 cross=last
  meas tran ref_last when ref_error=0.02 cross=last
  if det_last < 0
    echo Error: IB_DET never entered its 2 percent band with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  if dda_last < 0
    echo Error: IB_DDA never entered its 2 percent band with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end
  if ref_last < 0
    echo Error: the DDA reference never entered its 2 percent band with a $ramp s ramp, VREFL $order
    let failed = failed + 1
  end

  * bias: time after the end of the supply ramp, zero if already settled by then
  let bias_last = det_last
  if dda_last > det_last
    let bias_last = dda_last
  end
  let settled = bias_last - $ramp

  * A late VREFL wakes the DDA, whose start kicks IB_DDA by a few percent
  * long after the bias has settled. So when the bias is inside its band as
  * VREFL starts to rise, its start is timed from the ramp to that instant,
  * and its return into the band from VREFL's arrival.
  if vrefl_start > $ramp
    let det_before = -1
    let dda_before = -1
    let det_at_vrefl = -1
    let dda_at_vrefl = -1
    meas tran det_before when det_error=0.02 cross=last from=0 to=$&vrefl_start
    meas tran dda_before when dda_error=0.02 cross=last from=0 to=$&vrefl_start
    meas tran det_at_vrefl find det_error at=$&vrefl_start
    meas tran dda_at_vrefl find dda_error at=$&vrefl_start
    if det_before < 0 | dda_before < 0 | det_at_vrefl < 0 | dda_at_vrefl < 0
      echo Error: bias before VREFL's rise not measured with a $ramp s ramp, VREFL $order
      let failed = failed + 1
    end
    if det_at_vrefl < 0.02 & dda_at_vrefl < 0.02
      let settled = det_before - $ramp
      if dda_before > det_before
        let settled = dda_before - $ramp
      end
      let after_vrefl = bias_last - vrefl_arrival
      if after_vrefl > 0
        let bias_from_vrefl[index] = after_vrefl
      end
    end
  end
  if settled < 0
    let settled = 0
  end
  let starts[index] = settled

  * The reference cannot start before VREFL is there, so its time runs from
  * whichever comes last, the end of the supply ramp or VREFL's arrival.
  let reference_from = $ramp
  if vrefl_arrival > reference_from
    let reference_from = vrefl_arrival
  end
  let reference_settled = ref_last - reference_from
  if reference_settled < 0
    let reference_settled = 0
  end
  let reference_starts[index] = reference_settled
  let index = index + 1
end
end

if failed > 0
  echo Error: start-up not measured, $&failed failed checks
  quit 1
end

* each case, bias and reference, in ns
let start_10ns_ns = starts[0] * 1e9
let start_1us_ns = starts[1] * 1e9
let start_100us_ns = starts[2] * 1e9
let start_vrefl_with_vdd_10ns_ns = starts[3] * 1e9
let start_vrefl_with_vdd_1us_ns = starts[4] * 1e9
let start_vrefl_with_vdd_100us_ns = starts[5] * 1e9
let start_vrefl_late_10ns_ns = starts[6] * 1e9
let start_vrefl_late_1us_ns = starts[7] * 1e9
let start_vrefl_late_100us_ns = starts[8] * 1e9
let reference_start_10ns_ns = reference_starts[0] * 1e9
let reference_start_1us_ns = reference_starts[1] * 1e9
let reference_start_100us_ns = reference_starts[2] * 1e9
let reference_start_vrefl_with_vdd_10ns_ns = reference_starts[3] * 1e9
let reference_start_vrefl_with_vdd_1us_ns = reference_starts[4] * 1e9
let reference_start_vrefl_with_vdd_100us_ns = reference_starts[5] * 1e9
let start_from_vrefl_late_10ns_ns = bias_from_vrefl[6] * 1e9
let start_from_vrefl_late_1us_ns = bias_from_vrefl[7] * 1e9
let start_from_vrefl_late_100us_ns = bias_from_vrefl[8] * 1e9
let reference_start_from_vrefl_late_10ns_ns = reference_starts[6] * 1e9
let reference_start_from_vrefl_late_1us_ns = reference_starts[7] * 1e9
let reference_start_from_vrefl_late_100us_ns = reference_starts[8] * 1e9
print start_10ns_ns start_1us_ns start_100us_ns
print start_vrefl_with_vdd_10ns_ns start_vrefl_with_vdd_1us_ns start_vrefl_with_vdd_100us_ns
print start_vrefl_late_10ns_ns start_vrefl_late_1us_ns start_vrefl_late_100us_ns
print start_from_vrefl_late_10ns_ns start_from_vrefl_late_1us_ns start_from_vrefl_late_100us_ns
print reference_start_10ns_ns reference_start_1us_ns reference_start_100us_ns
print reference_start_vrefl_with_vdd_10ns_ns reference_start_vrefl_with_vdd_1us_ns reference_start_vrefl_with_vdd_100us_ns
print reference_start_from_vrefl_late_10ns_ns reference_start_from_vrefl_late_1us_ns reference_start_from_vrefl_late_100us_ns

* worst of every case
let start_ns = vecmax(starts) * 1e9
if vecmax(bias_from_vrefl) * 1e9 > start_ns
  let start_ns = vecmax(bias_from_vrefl) * 1e9
end
let reference_start_ns = vecmax(reference_starts) * 1e9
print start_ns reference_start_ns
.endc
.end
