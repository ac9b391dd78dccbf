* witlev_flash comparator trip points at VREFL and the taps

.param vdd=1.8

* supplies and references
vdd vdd 0 {vdd}
vrefl refl_source 0 0.9
rrefl refl_source vrefl 10
vrefh refh_source 0 1.38
rrefh refh_source vrefh 10

* 40 MHz clock, rising at the pin near 12.5 ns plus multiples of 25 ns
* The extra corners in the first 1.5 ns after each rising edge hold the time
* step at 50 ps while the comparators decide, so the rest of the period can
* run at 0.2 ns. A plain 0.1 ns limit gave wrong decisions at tap 5.
vclk clk_source 0 pwl(0 0 0.15n {vdd} 0.20n {vdd} 0.25n {vdd}
+ 0.30n {vdd} 0.35n {vdd} 0.40n {vdd} 0.45n {vdd} 0.50n {vdd} 0.55n {vdd} 0.60n {vdd} 0.65n {vdd}
+ 0.70n {vdd} 0.75n {vdd} 0.80n {vdd} 0.85n {vdd} 0.90n {vdd} 0.95n {vdd} 1.00n {vdd} 1.05n {vdd}
+ 1.10n {vdd} 1.15n {vdd} 1.20n {vdd} 1.25n {vdd} 1.30n {vdd} 1.35n {vdd} 1.40n {vdd} 1.45n {vdd}
+ 1.50n {vdd} 12.5n {vdd} 12.65n 0 25n 0) r=0 td=12.4n
rclk clk_source clk 50

* stiff VIN, levels written by the control section
vin vin_source 0 pwl(0 0.9 1n 0.9)
rin vin_source vin 1

xflash vdd 0 vin vrefh vrefl clk t1 t2 t3 t4 t5 t6 t7 t0 witlev_flash

* mode block inputs
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f
ct4 t4 0 5f
ct5 t5 0 5f
ct6 t6 0 5f
ct7 t7 0 5f
ct0 t0 0 5f

* 1 in a mismatch sample, 0 with nominal devices
.csparam mismatch_sample = {MC_MM_SWITCH}

.save v(vdd) v(vin) v(vrefl) v(xflash.tap1) v(xflash.tap2) v(xflash.tap3) v(xflash.tap4)
+ v(xflash.tap5) v(xflash.tap6) v(xflash.tap7) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

.control
set num_threads=1
option reltol=1e-4

* KLU runs a mismatch sample about a tenth faster here, with the same trip points.
option klu

* Each transient gives one clock beyond the outermost trip, then one clock near
* every comparator in turn, and halves all eight trip brackets at once. Eight
* rounds take a 56 mV bracket to 0.22 mV. Comparator 0 compares VIN with VREFL
* itself, so VREFL is its tap. The trip point is the midpoint of VIN minus the
* tap, both sampled 1 ns before the two edges that bracket the flip.
let window = 28m
let rounds = 8
let clocks = 9

* bookkeeping plot, kept across transients and resets
op
set store = $curplot
let tap = vector(8)
let tap[0] = v(vrefl)
foreach i 1 2 3 4 5 6 7
  let tap[$i] = v(xflash.tap$i)
end
let half = v(vdd) / 2

* Passes: from below, and from above with nominal devices only. Hysteresis is
* systematic, so a mismatch sample judges its offsets from below alone.
if mismatch_sample
  set passes = ( below )
else
  set passes = ( below above )
end
set bad_below = 0
set bad_above = 0

foreach pass $passes
  setplot $store

  * clock that decides each comparator, and the level before the first
  strcmp differs $pass above
  if $differs = 0
    let edge = 8 - vector(8)
    let start = tap[7] + 2 * window
  else
    let edge = vector(8) + 1
    let start = tap[0] - 2 * window
  end

  let low = tap * 0 - window
  let high = tap * 0 + window
  let sample_low = tap * 0
  let sample_high = tap * 0
  let found_low = tap * 0
  let found_high = tap * 0

  let round = 0
  while round < rounds
    setplot $store

    * VIN levels, each change 3 ns after a rising edge
    let level = vector(clocks) * 0
    let level[0] = start
    let c = 0
    while c < 8
      let k = edge[c]
      let level[k] = tap[c] + (low[c] + high[c]) / 2
      let c = c + 1
    end
    let wave = vector(4 * clocks - 2) * 0
    let wave[1] = level[0]
    let k = 1
    while k < clocks
      let change = 12.5n + 25n * (k - 1) + 3n
      let wave[4 * k - 2] = change
      let wave[4 * k - 1] = level[k - 1]
      let wave[4 * k] = change + 1n
      let wave[4 * k + 1] = level[k]
      let k = k + 1
    end
    alter @vin[pwl] = wave
    let stop = 25n * clocks + 12.5n
    tran 0.5n $&stop 0 0.2n

    * samples 1 ns before the deciding edge and 12 ns after it, on a 0.5 ns grid
    linearize v(vin) v(vrefl) v(xflash.tap1) v(xflash.tap2) v(xflash.tap3) v(xflash.tap4) v(xflash.tap5) v(xflash.tap6) v(xflash.tap7) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
    set grid = $curplot
    setplot $store
    foreach i 0 1 2 3 4 5 6 7
      set reference = xflash.tap$i
      if $i = 0
        set reference = vrefl
      end
      let before = 23 + 50 * edge[$i]
      let after = 49 + 50 * edge[$i]
      let sample = {$grid}.v(vin)[before] - {$grid}.v($reference)[before]
      let out = {$grid}.v(t$i)[after]
      if out > 1.8 * half
        let high[$i] = (low[$i] + high[$i]) / 2
        let sample_high[$i] = sample
        let found_high[$i] = 1
      else
        if out < 0.2 * half
          let low[$i] = (low[$i] + high[$i]) / 2
          let sample_low[$i] = sample
          let found_low[$i] = 1
        else
          echo "Error: comparator $i undecided in round $&round of pass $pass"
          set bad_{$pass} = 1
        end
      end
    end
    destroy $grid
    let round = round + 1
  end

  * A comparator that never flipped has its trip outside the window.
  foreach i 0 1 2 3 4 5 6 7
    if found_low[$i] = 0 | found_high[$i] = 0
      echo "Error: comparator $i has no trip inside the window in pass $pass"
      set bad_{$pass} = 1
    else
      if sample_high[$i] - sample_low[$i] > 0.5m
        echo "Error: comparator $i trip bracket wider than 0.5 mV in pass $pass"
        set bad_{$pass} = 1
      end
    end
  end
  let trip_$pass = (sample_low + sample_high) / 2
end

if $bad_below = 1
  quit 1
end

* offsets from below
setplot $store
let offset0_mv = trip_below[0] * 1e3
let offset1_mv = trip_below[1] * 1e3
let offset2_mv = trip_below[2] * 1e3
let offset3_mv = trip_below[3] * 1e3
let offset4_mv = trip_below[4] * 1e3
let offset5_mv = trip_below[5] * 1e3
let offset6_mv = trip_below[6] * 1e3
let offset7_mv = trip_below[7] * 1e3
let offset_mid_mv = offset4_mv
let worst_offset_mv = vecmax(abs(trip_below)) * 1e3
let offset_mean_mv = mean(trip_below) * 1e3
let offset_sigma_mv = sqrt(mean((trip_below - mean(trip_below)) ^ 2) * 8 / 7) * 1e3

print worst_offset_mv offset_mid_mv offset_mean_mv offset_sigma_mv
print offset0_mv offset1_mv offset2_mv offset3_mv offset4_mv offset5_mv offset6_mv offset7_mv

* hysteresis, trip point from below minus from above
if mismatch_sample = 0 & $bad_above = 0
  let hysteresis = trip_below - trip_above
  let hysteresis0_mv = hysteresis[0] * 1e3
  let hysteresis1_mv = hysteresis[1] * 1e3
  let hysteresis2_mv = hysteresis[2] * 1e3
  let hysteresis3_mv = hysteresis[3] * 1e3
  let hysteresis4_mv = hysteresis[4] * 1e3
  let hysteresis5_mv = hysteresis[5] * 1e3
  let hysteresis6_mv = hysteresis[6] * 1e3
  let hysteresis7_mv = hysteresis[7] * 1e3
  let hysteresis_mv = vecmax(abs(hysteresis)) * 1e3
  print hysteresis_mv
  print hysteresis0_mv hysteresis1_mv hysteresis2_mv hysteresis3_mv hysteresis4_mv hysteresis5_mv hysteresis6_mv hysteresis7_mv
end

* With nominal devices a failed pass from above fails the run, after its figures.
if $bad_above = 1
  quit 1
end
.endc

.end
