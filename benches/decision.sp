* witlev_flash decision time at 10 mV overdrive

.param vdd=1.8
.param vinlevel=1.1 overdrive=10m

* supplies and references
vdd vdd 0 {vdd}
vrefl refl_source 0 0.9
rrefl refl_source vrefl 10
vrefh refh_source 0 1.38
rrefh refh_source vrefh 10

* 40 MHz clock, rising at the pin near 12.5 ns plus multiples of 25 ns
vclk clk_source 0 pwl(0 0 0.15n {vdd} 0.20n {vdd} 0.25n {vdd}
+ 0.30n {vdd} 0.35n {vdd} 0.40n {vdd} 0.45n {vdd} 0.50n {vdd} 0.55n {vdd} 0.60n {vdd} 0.65n {vdd}
+ 0.70n {vdd} 0.75n {vdd} 0.80n {vdd} 0.85n {vdd} 0.90n {vdd} 0.95n {vdd} 1.00n {vdd} 1.05n {vdd}
+ 1.10n {vdd} 1.15n {vdd} 1.20n {vdd} 1.25n {vdd} 1.30n {vdd} 1.35n {vdd} 1.40n {vdd} 1.45n {vdd}
+ 1.50n {vdd} 12.5n {vdd} 12.65n 0 25n 0) r=0 td=12.4n
rclk clk_source clk 50

* VIN below, above, below, above, below its reference on clocks 1 to 5
* It moves 3 ns after each rising edge, once the comparators have decided.
vin vin_source 0 pwl(0 {vinlevel-overdrive} 15.5n {vinlevel-overdrive} 16.5n {vinlevel+overdrive}
+ 40.5n {vinlevel+overdrive} 41.5n {vinlevel-overdrive} 65.5n {vinlevel-overdrive} 66.5n {vinlevel+overdrive}
+ 90.5n {vinlevel+overdrive} 91.5n {vinlevel-overdrive})
rin vin_source vin 10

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

.save v(vdd) v(clk) v(vin) v(vrefl) v(xflash.tap1) v(xflash.tap2) v(xflash.tap3) v(xflash.tap4)
+ v(xflash.tap5) v(xflash.tap6) v(xflash.tap7) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t0)

.control
set num_threads=1
option klu
option reltol=1e-4

* VREFL for comparator 0 and the taps, with the clock low
op
let tap = v(vrefl)
set taps = ( "$&tap" )
foreach i 1 2 3 4 5 6 7
  let tap = v(xflash.tap$i)
  set taps = ( $taps "$&tap" )
end

* Worst delays are kept in variables, since every reset starts new plots.
set worst_rise = 0
set worst_fall = 0
set missing = 0
set i = -1

foreach tap $taps
  let next = $i + 1
  set i = "$&next"
  alterparam vinlevel = $tap
  reset
  tran 0.1n 125n 0 0.2n
  let half = v(vdd)[0] / 2

  * rises on clocks 2 and 4, falls on clocks 3 and 5
  foreach edge 2 3 4 5
    let start = 12.5n + 25n * ($edge - 1) - 2n
    let delay = -1
    if $edge = 2 | $edge = 4
      meas tran delay trig v(clk) val=$&half td=$&start rise=1 targ v(t$i) val=$&half td=$&start rise=1
      set rising = 1
    else
      meas tran delay trig v(clk) val=$&half td=$&start rise=1 targ v(t$i) val=$&half td=$&start fall=1
      set rising = 0
    end

    * A failed meas leaves delay at -1, and one beyond a period belongs to a later clock.
    if delay < 0 | delay > 25n
      echo "Error: comparator $i did not decide on clock $edge"
      let count = $missing + 1
      set missing = "$&count"
    else
      if $rising = 1 & delay > $worst_rise
        set worst_rise = "$&delay"
      end
      if $rising = 0 & delay > $worst_fall
        set worst_fall = "$&delay"
      end
    end
  end
end

if $missing > 0
  quit 1
end

let decision_rise_ns = $worst_rise * 1e9
let decision_fall_ns = $worst_fall * 1e9
let decision_ns = decision_rise_ns
if decision_fall_ns > decision_rise_ns
  let decision_ns = decision_fall_ns
end
print decision_ns decision_rise_ns decision_fall_ns
.endc

.end
