Witlev flash taps and trip offsets for the model
* witlev_flash alone, clock running, VIN from a stiff source; comparator 0 against
* VREFL and the seven taps

* supply, references and clock as in the core
vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10
vclk clk_s 0 pulse(0 {vdd} 10n 150p 150p 12.35n 25n)
rclk clk_s clk 50

* Corners every 50 ps for 1.5 ns after each rising edge keep the time step
* fine while the latches decide, and the rest of the clock runs at 0.2 ns.
vmark mark 0 pwl(
+ 0 0 0.05n 1m 0.10n 0 0.15n 1m 0.20n 0 0.25n 1m 0.30n 0 0.35n 1m 0.40n 0 0.45n 1m
+ 0.50n 0 0.55n 1m 0.60n 0 0.65n 1m 0.70n 0 0.75n 1m 0.80n 0 0.85n 1m 0.90n 0 0.95n 1m
+ 1.00n 0 1.05n 1m 1.10n 0 1.15n 1m 1.20n 0 1.25n 1m 1.30n 0 1.35n 1m 1.40n 0 1.45n 1m
+ 1.50n 0 25n 0) r=0 td=10n
rmark mark 0 1k

* VIN, rewritten for each round
vin vin_s 0 pwl(0 0.9 1n 0.9)
rin vin_s vin 10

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

.control
set num_threads=1
option klu
option reltol=1e-4
save v(vdd) v(vin) v(vrefl) v(xflash.tap1) v(xflash.tap2) v(xflash.tap3) v(xflash.tap4)
+ v(xflash.tap5) v(xflash.tap6) v(xflash.tap7) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

* Every round decides once below VREFL, then once near VREFL for comparator 0
* and near each tap in turn on rising edges 1 to 8 (10.075 ns + 25 ns k), and
* halves all eight brackets. Four rounds take a 16 mV bracket to 1 mV. Slot 0
* is comparator 0 against VREFL, slots 1 to 7 the taps.
let window = 8m
let rounds = 4

* bracket centres from the operating point
op
set store = $curplot
let tap = vector(8)
let tap[0] = v(vrefl)
foreach k 1 2 3 4 5 6 7
  let tap[$k] = v(xflash.tap$k)
end
let low = tap * 0 - window
let high = tap * 0 + window
let below = tap * 0
let above = tap * 0
let found_below = tap * 0
let found_above = tap * 0
let half = v(vdd) / 2
set failed = 0

let round = 0
while round < rounds
  setplot $store

  * VIN steps 3 ns after each edge, to the middle of the next bracket
  let wave = vector(34) * 0
  let wave[1] = tap[0] - 30m
  let k = 0
  while k <= 7
    let wave[4 * k + 2] = 25n * k + 13.075n
    let wave[4 * k + 3] = wave[4 * k + 1]
    let wave[4 * k + 4] = 25n * k + 13.275n
    let wave[4 * k + 5] = tap[k] + (low[k] + high[k]) / 2
    let k = k + 1
  end
  alter @vin[pwl] = wave
  tran 0.2n 222n
  set run = $curplot

  * VIN against its reference 1 ns before edge k + 1, the decision 10 ns after it
  foreach k 0 1 2 3 4 5 6 7
    setplot $run
    let edge = 35.075n + 25n * $k
    let before = edge - 1n
    let after = edge + 10n
    * -1 stays where a measure finds nothing
    let vin_before = -1
    let tap_before = -1
    let decision = -1
    meas tran vin_before find v(vin) at=$&before
    if $k = 0
      meas tran tap_before find v(vrefl) at=$&before
    else
      meas tran tap_before find v(xflash.tap$k) at=$&before
    end
    meas tran decision find v(t$k) at=$&after
    if vin_before < 0 | tap_before < 0
      echo "Error: VIN or reference $k not read in round $&round"
      set failed = 1
    end
    let sample = vin_before - tap_before
    set sample = $&sample
    set tap_read = $&tap_before
    set decision = $&decision
    setplot $store
    let tap_read$k = $tap_read
    if $decision > 1.6 * half
      let high[$k] = (low[$k] + high[$k]) / 2
      let above[$k] = $sample
      let found_above[$k] = 1
    else
      if $decision < 0.4 * half & $decision > -0.5
        let low[$k] = (low[$k] + high[$k]) / 2
        let below[$k] = $sample
        let found_below[$k] = 1
      else
        echo "Error: comparator $k undecided in round $&round"
        set failed = 1
      end
    end
  end
  destroy $run
  let round = round + 1
end

* A trip outside the window, or a bracket that does not close, voids the run.
setplot $store
foreach k 0 1 2 3 4 5 6 7
  if found_below[$k] = 0 | found_above[$k] = 0
    echo "Error: comparator $k has no trip inside the window"
    set failed = 1
  else
    let width = above[$k] - below[$k]
    if width <= 0 | width > 1.5m
      echo "Error: comparator $k bracket does not close"
      set failed = 1
    end
  end
end
if $failed = 1
  quit 1
end

let offset = (below + above) / 2
let tap1_v = tap_read1
let tap2_v = tap_read2
let tap3_v = tap_read3
let tap4_v = tap_read4
let tap5_v = tap_read5
let tap6_v = tap_read6
let tap7_v = tap_read7
let offset0_v = offset[0]
let offset1_v = offset[1]
let offset2_v = offset[2]
let offset3_v = offset[3]
let offset4_v = offset[4]
let offset5_v = offset[5]
let offset6_v = offset[6]
let offset7_v = offset[7]
print tap1_v tap2_v tap3_v tap4_v tap5_v tap6_v tap7_v
print offset0_v offset1_v offset2_v offset3_v offset4_v offset5_v offset6_v offset7_v
.endc
.end
