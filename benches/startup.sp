witlev bias start-up

.param tramp=10n

* Gear integration, because with the default trapezoidal rule the load
* currents ring from one time step to the next by several percent.
.option method=gear

* supply ramp
vsup SUP 0 pwl(0 0 {tramp} {vdd})
rsup SUP VDD 10

xbias VDD 0 IB_DET IB_DDA witlev_bias

* the detector and the difference amplifier load the two outputs
rterm rfin 0 50
vrefl_src vrefl 0 0.90
xdet VDD 0 rfin IB_DET det rep witlev_det
xdda VDD 0 rep det vrefl out IB_DDA witlev_dda

.control
set num_threads=1
let failed = 0
let starts = vector(3) - 1
let reference_starts = vector(3) - 1
let index = 0

* three ramps on one instance
foreach ramp 10e-9 1e-6 100e-6
  alterparam tramp = $ramp
  reset
  save @m.xdet.xmb.msky130_fd_pr__nfet_01v8[id] @m.xdda.xmn0.msky130_fd_pr__nfet_01v8[id] @m.xdda.xo1.msky130_fd_pr__nfet_01v8[id]
  let tend = $ramp + 3e-6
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
    echo Error: IB_DET never started with a $ramp s ramp
    let failed = failed + 1
  end
  if dda_final < 2e-6
    echo Error: IB_DDA never started with a $ramp s ramp
    let failed = failed + 1
  end
  * the constant-overdrive reference of the DDA runs at several uA, so under 1 uA it never started
  if ref_final < 1e-6
    echo Error: the DDA reference never started with a $ramp s ramp
    let failed = failed + 1
  end
  if ref_low < 0
    echo Error: reference window measure missing with a $ramp s ramp
    let failed = failed + 1
  end
  if (ref_high - ref_low) > 0.005 * ref_final
    echo Error: the DDA reference still moving at the end of the $ramp s ramp run
    let failed = failed + 1
  end
  if det_low < 0
    echo Error: IB_DET window measure missing with a $ramp s ramp
    let failed = failed + 1
  end
  if dda_low < 0
    echo Error: IB_DDA window measure missing with a $ramp s ramp
    let failed = failed + 1
  end
  if (det_high - det_low) > 0.005 * det_final
    echo Error: IB_DET still moving at the end of the $ramp s ramp run
    let failed = failed + 1
  end
  if (dda_high - dda_low) > 0.005 * dda_final
    echo Error: IB_DDA still moving at the end of the $ramp s ramp run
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
    echo Error: IB_DET never entered its 2 percent band with a $ramp s ramp
    let failed = failed + 1
  end
  if dda_last < 0
    echo Error: IB_DDA never entered its 2 percent band with a $ramp s ramp
    let failed = failed + 1
  end
  if ref_last < 0
    echo Error: the DDA reference never entered its 2 percent band with a $ramp s ramp
    let failed = failed + 1
  end

  * time after the end of the ramp, zero if already settled by then
  let settled = det_last - $ramp
  if dda_last > det_last
    let settled = dda_last - $ramp
  end
  if settled < 0
    let settled = 0
  end
  let starts[index] = settled
  let reference_settled = ref_last - $ramp
  if reference_settled < 0
    let reference_settled = 0
  end
  let reference_starts[index] = reference_settled
  let index = index + 1
end

if failed > 0
  echo Error: start-up not measured, $&failed failed checks
  quit 1
end
let start_10ns_ns = starts[0] * 1e9
let start_1us_ns = starts[1] * 1e9
let start_100us_ns = starts[2] * 1e9
let start_ns = vecmax(starts) * 1e9
let reference_start_ns = vecmax(reference_starts) * 1e9
print start_ns start_10ns_ns start_1us_ns start_100us_ns reference_start_ns
.endc
.end
