Witlev difference amplifier loops
* Main loop: the gain divider lives inside witlev_dda, so the loop is not cut. VREFL drives both the
* feedback pair and the divider's foot, and OUT/VREFL = T/(1+T) there, which gives T with the real
* divider and the flash on OUT.
* Reference loop: a test current into the loop amplifier's output pg sees Zc with the loop closed and
* Zo with the reference diodes held at their operating points, and T = Zo/Zc - 1 there.

.include circuits/witlev_core.spice

vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90 ac 1
rrefl vrefl_s vrefl 10

rsource rfin 0 50
rterm rfin 0 50

* clock low: the comparators sit in reset, which is how OUT sees them between decisions
vclk clk 0 0

xcore vdd 0 rfin clk vrefh vrefl t1 t2 t3 t4 t5 t6 t7 witlev_core

* reference loop probes, idle in the main loop run
itest 0 xcore.xdda.pg dc 0 ac 0
vhold1 hold1 0 0
rhold1 hold1 xcore.xdda.g1 1e12
vhold2 hold2 0 0
rhold2 hold2 xcore.xdda.g2 1e12

.control
set num_threads=1

* main loop
ac dec 100 1k 10g
let follow = v(xcore.out)/v(vrefl)
let loop_gain = follow/(1 - follow)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=1k
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find phase_deg when gain_db=0 fall=1
let phase_margin_deg = 180 + crossover_phase
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover_hz"
echo "loop_dc_gain_db = $&dc_gain_db"

* reference loop, closed
alter vrefl_src acmag = 0
alter itest acmag = 1
op
let g1_op = v(xcore.xdda.g1)
let g2_op = v(xcore.xdda.g2)
set g1_level = "$&g1_op"
set g2_level = "$&g2_op"
ac dec 50 1k 1g
set closed = $curplot

* and opened at the diodes, held at their operating points
alter vhold1 dc = $g1_level
alter vhold2 dc = $g2_level
alter rhold1 resistance = 1e-3
alter rhold2 resistance = 1e-3
ac dec 50 1k 1g
set opened = $curplot

let reference_loop = {$opened}.v(xcore.xdda.pg) / {$closed}.v(xcore.xdda.pg) - 1
let reference_db = db(reference_loop)
let reference_phase = 180/pi*cph(reference_loop)
meas ac reference_dc_db find reference_db at=1k
meas ac reference_crossover_hz when reference_db=0 fall=1
meas ac reference_crossover_phase find reference_phase when reference_db=0 fall=1
let reference_margin_deg = 180 + reference_crossover_phase
echo "reference_margin_deg = $&reference_margin_deg"
echo "reference_crossover_hz = $&reference_crossover_hz"
echo "reference_dc_gain_db = $&reference_dc_db"
.endc
.end
