* witlev_logic (witlev_mode and witlev_cal) in Icarus through d_cosim, with the
* mode pins as bench levels; it drives the core's TRIM and HALF
* Bridges switch at vdd/2 with 100 ps of delay; the outputs come back as analog
* nodes, so TRIM and HALF reach the trim DAC with 100 ps edges.

.include benches/mode_pins.inc

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model logic_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/witlev_logic.vvp"])

alogic_in [clk rst_n t7 t6 t5 t4 t3 t2 t1 t0 cal bnd_mpm2 bnd_mpm1 bnd_mpm0 bnd_hpm2 bnd_hpm1 bnd_hpm0
+ hold3 hold2 hold1 hold0]
+ [dclk drst_n dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcal dmpm2 dmpm1 dmpm0 dhpm2 dhpm1 dhpm0
+ dhold3 dhold2 dhold1 dhold0] logic_in
alogic [dclk drst_n dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcal dmpm2 dmpm1 dmpm0 dhpm2 dhpm1 dhpm0
+ dhold3 dhold2 dhold1 dhold0]
+ [dcode2 dcode1 dcode0 dmode1 dmode0 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dbusy dfault]
+ logic_cosim
alogic_out [dcode2 dcode1 dcode0 dmode1 dmode0 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dbusy dfault]
+ [code2 code1 code0 mode1 mode0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half busy fault] logic_out
