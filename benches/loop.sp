Witlev difference amplifier loops
* Both loops are measured without cutting them. A test current into a node inside the loop sees Zc
* with the loop closed and Zo with the loop held open at another node, and T = Zo/Zc - 1.
* Main loop: the current goes into the feedback gate fb, and OUT is held at its operating point, so
* the real divider, the feedback gate and the flash on OUT are all in T.
* Reference loop: the current goes into the loop amplifier's output pg, and the reference diodes are
* held at their operating points.

.include circuits/witlev_core.spice
.include benches/trim_zero.inc

vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10

rsource rfin 0 50
rterm rfin 0 50

* clock low: the comparators sit in reset, which is how OUT sees them between decisions
vclk clk 0 0

xcore vdd 0 rfin clk vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_core

* main loop probes
ifb 0 xcore.xdda.fb dc 0 ac 0
vholdo holdo 0 0
rholdo holdo xcore.out 1e12

* reference loop probes
itest 0 xcore.xdda.pg dc 0 ac 0
vhold1 hold1 0 0
rhold1 hold1 xcore.xdda.g1 1e12
vhold2 hold2 0 0
rhold2 hold2 xcore.xdda.g2 1e12

.control
set num_threads=1

* main loop, closed
alter ifb acmag = 1
op
let out_op = v(xcore.out)
set out_level = "$&out_op"
ac dec 100 1k 10g
set closed = $curplot

* and opened at OUT
alter vholdo dc = $out_level
alter rholdo resistance = 1e-3
ac dec 100 1k 10g
set opened = $curplot

let loop_gain = {$opened}.v(xcore.xdda.fb) / {$closed}.v(xcore.xdda.fb) - 1
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=1k
meas ac dc_phase find phase_deg at=1k
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find phase_deg when gain_db=0 fall=1

* The phase is taken from its value at 1 kHz, where T is real and positive, and the margin is
* folded into -180 to 180 deg, so that a phase wrapped by a turn can't read as a margin.
let lag = crossover_phase - dc_phase
let folded = lag - 360*floor((lag + 180)/360)
let phase_margin_deg = 180 + folded
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover_hz"
echo "loop_dc_gain_db = $&dc_gain_db"

* main loop probes idle again
alter ifb acmag = 0
alter rholdo resistance = 1e12

* reference loop, closed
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
