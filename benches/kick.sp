* witlev_flash trip points with VIN from the difference amplifier against a stiff source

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

* VIN from the difference amplifier, as in the core, for the kick pass
* Its signal input INN is the driven one; rin and rdda are swapped for that pass.
xbias vdd 0 ib_det ib_dda witlev_bias
xdet_load ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
vinp dda_inp 0 {vdd-0.28}
vinn dda_inn 0 pwl(0 {vdd-0.28} 1n {vdd-0.28})
xdda vdd 0 dda_inp dda_inn vrefl dda_out ib_dda trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_dda
.include benches/trim_zero.inc
rdda dda_out vin 1e9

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

.save v(vdd) v(vin) v(vrefl) v(xflash.tap1) v(xflash.tap2) v(xflash.tap3) v(xflash.tap4)
+ v(xflash.tap5) v(xflash.tap6) v(xflash.tap7) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

.control
set num_threads=1
option reltol=1e-4
option klu

* Each transient gives one clock below the lowest trip, then one clock near
* every comparator in turn from comparator 0 up, and halves all eight trip
* brackets at once. Eight rounds take a 56 mV bracket to 0.22 mV, which leaves
* room for the DDA-driven pass to settle short of exact. Comparator 0 compares
* VIN with VREFL itself, so VREFL is its tap. The trip point is the midpoint of
* VIN minus the tap, both sampled 1 ns before the two edges that bracket the flip.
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
let edge = vector(8) + 1
let start = tap[0] - 2 * window

* Passes: stiff VIN from below, then VIN from the DDA from below. The kick is
* systematic, so this bench runs with nominal devices.
set passes = ( below kick )
set bad_below = 0
set bad_kick = 0

foreach pass $passes
  setplot $store
  set failure = "Error:"
  set driver = vin
  alter rin resistance = 1
  alter rdda resistance = 1e9
  let drive_gain = tap * 0 + 1
  let drive_offset = tap * 0

  strcmp differs $pass kick
  if $differs = 0
    set failure = "Kick pass failed:"
    * The map from INN to VIN is taken near each tap from two operating points,
    * twice over, so that the amplifier's own offset, gain and curvature do not
    * push the trips out of the window.
    alter rin resistance = 1e9
    alter rdda resistance = 1e-3
    set driver = vinn
    let inn_high = v(vdd) - 0.28
    let inn_low = inn_high - 0.05
    alter @vinn[pwl] = [ 0 $&inn_high 1n $&inn_high ]
    op
    let calibration = v(vin)
    set vin_at_high = $&calibration
    setplot $store
    alter @vinn[pwl] = [ 0 $&inn_low 1n $&inn_low ]
    op
    let calibration = v(vin)
    set vin_at_low = $&calibration
    setplot $store
    let drive_gain = tap * 0 + ($vin_at_low - $vin_at_high) / (inn_low - inn_high)
    let drive_offset = tap * 0 + inn_high - $vin_at_high / drive_gain[0]
    foreach refinement 1 2
      foreach i 0 1 2 3 4 5 6 7
        setplot $store
        let inn_a = drive_offset[$i] + (tap[$i] - 0.015) / drive_gain[$i]
        let inn_b = drive_offset[$i] + (tap[$i] + 0.015) / drive_gain[$i]
        alter @vinn[pwl] = [ 0 $&inn_a 1n $&inn_a ]
        op
        let calibration = v(vin)
        set vin_a = $&calibration
        setplot $store
        alter @vinn[pwl] = [ 0 $&inn_b 1n $&inn_b ]
        op
        let calibration = v(vin)
        set vin_b = $&calibration
        setplot $store
        let drive_gain[$i] = ($vin_b - $vin_a) / (inn_b - inn_a)
        let drive_offset[$i] = inn_a - $vin_a / drive_gain[$i]
      end
    end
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
    * A level uses the map of the tap that it visits, and the first level that
    * of comparator 0, decided next.
    let level = vector(clocks) * 0
    let map = vector(clocks) * 0
    let level[0] = start
    let c = 0
    while c < 8
      let k = edge[c]
      let level[k] = tap[c] + (low[c] + high[c]) / 2
      let map[k] = c
      let c = c + 1
    end
    let map[0] = map[1]
    let drive = level * 0
    let k = 0
    while k < clocks
      let drive[k] = drive_offset[map[k]] + level[k] / drive_gain[map[k]]
      let k = k + 1
    end
    let wave = vector(4 * clocks - 2) * 0
    let wave[1] = drive[0]
    let k = 1
    while k < clocks
      let change = 12.5n + 25n * (k - 1) + 3n
      let wave[4 * k - 2] = change
      let wave[4 * k - 1] = drive[k - 1]
      let wave[4 * k] = change + 1n
      let wave[4 * k + 1] = drive[k]
      let k = k + 1
    end
    alter @{$driver}[pwl] = wave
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
          echo "$failure comparator $i undecided in round $&round of pass $pass"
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
      echo "$failure comparator $i has no trip inside the window in pass $pass"
      set bad_{$pass} = 1
    else
      if sample_high[$i] - sample_low[$i] > 0.5m
        echo "$failure comparator $i trip bracket wider than 0.5 mV in pass $pass"
        set bad_{$pass} = 1
      end
    end
  end
  let trip_$pass = (sample_low + sample_high) / 2
end

if $bad_below = 1 | $bad_kick = 1
  quit 1
end

* the array's kick: trip points with VIN from the DDA against the stiff source
setplot $store
let kick_mv = vecmax(abs(trip_kick - trip_below)) * 1e3
let kick_mean_mv = mean(trip_kick - trip_below) * 1e3
print kick_mv kick_mean_mv
.endc

.end
