Witlev input capacitance at RFIN
* whole core at zero signal with the clock held low; RFIN driven by an ideal AC source

.include circuits/witlev_core.spice
.include benches/trim_zero.inc

vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10
rclk clk 0 50

xcore vdd 0 rfin clk vrefh vrefl t1 t2 t3 t4 t5 t6 t7 t0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_core

vin rfin 0 dc 0 ac 1

.control
set num_threads=1
save i(vin) v(rfin)
ac lin 1 850e6 850e6
let admittance = -i(vin) / v(rfin)
let cin_ff = imag(admittance) / (2 * 3.141592653589793 * 850e6) * 1e15
let rin_kohm = 1 / real(admittance) / 1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc
.end
