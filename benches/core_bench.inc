* supply, ladder references, clock and the core with its output loads

vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10

* 40 MHz clock through 50 ohm, rising edges at 10.075 ns + k 25 ns
vclk clk_s 0 pulse(0 {vdd} 10n 150p 150p 12.35n 25n)
rclk clk_s clk 50

xcore vdd 0 rfin clk vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_core

* comparator outputs see the mode block's input pins
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f
ct4 t4 0 5f
ct5 t5 0 5f
ct6 t6 0 5f
ct7 t7 0 5f
ct0 t0 0 5f
