Witlev supply current
* whole core at -4 dBm with the clock running, and witlev_logic as the kit's
* cells from its routed netlist; the ladder is fed from VREFH and VREFL, not
* from VDD, and the logic has a supply of its own so that its share is read

.include circuits/witlev_core.spice
.include circuits/witlev_logic_cells.spice
.include benches/core_bench.inc
.include benches/mode_pins.inc

bsource src 0 v = 2*0.19953*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50

* witlev_logic driven by the comparators, reset released at 20 ns, no
* calibration request; its TRIM and HALF drive the core
vlogic vdd_logic 0 {vdd}
vrst rst_s 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_s rst_n 1k
rcal cal 0 1k
xlogic vdd_logic 0 clk rst_n t7 t6 t5 t4 t3 t2 t1 t0 cal bnd_mpm2 bnd_mpm1 bnd_mpm0
+ bnd_hpm2 bnd_hpm1 bnd_hpm0 hold3 hold2 hold1 hold0 code2 code1 code0 mode1 mode0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half busy fault witlev_logic

* the logic's outputs that leave the IP see a pin each
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cmode1 mode1 0 5f
cmode0 mode0 0 5f
cbusy busy 0 5f
cfault fault 0 5f

.control
set num_threads=1
option klu
save i(vsupply) i(vlogic) v(vdd) v(xcore.out) v(code2) v(code1) v(code0)
* The path settles within 50 ns of the carrier's start, as in conversion.sp,
* and two whole clock periods after 100 ns are averaged.
tran 25p 150n 0 25p
meas tran supply_avg avg i(vsupply) from=100n to=150n
meas tran logic_avg avg i(vlogic) from=100n to=150n
meas tran supply_level avg v(vdd) from=100n to=150n
meas tran code2_level find v(code2) at=140n
meas tran code1_level find v(code1) at=140n
meas tran code0_level find v(code0) at=140n
let idd_ma = -1000*(supply_avg + logic_avg)
let core_ma = -1000*supply_avg
let logic_ua = -1e6*logic_avg
let half_supply = supply_level / 2
let code = (code2_level gt half_supply) * 4 + (code1_level gt half_supply) * 2 + (code0_level gt half_supply)
echo "idd_ma = $&idd_ma"
echo "core_ma = $&core_ma"
echo "logic_ua = $&logic_ua"
echo "code = $&code"

* -4 dBm lies 0.06 dB below threshold 4, so code 3 or 4: a logic that does
* not run reads otherwise
if code < 3 | code > 4
  echo "Error: the logic's cells give code $&code at -4 dBm, not 3 or 4"
  quit 1
end
.endc
.end
