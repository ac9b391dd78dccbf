Witlev difference amplifier loop gain
* The gain divider lives inside witlev_dda, so the loop is not cut. VREFL drives both the feedback
* pair and the divider's foot, and OUT/VREFL = T/(1+T) there, which gives T with the real divider
* and the flash on OUT.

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

.control
set num_threads=1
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
.endc
.end
