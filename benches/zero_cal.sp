Witlev zero calibration on transistors
* whole core and witlev_logic, clock running, no RF; CAL raised once
* OUT - VREFL is read over four clocks at trim 0 before the request and over
* four clocks after busy falls.

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/logic_block.inc

* RF port terminated, source idle
rsource rfin 0 50
rterm rfin 0 50

* The core starts from its operating point, as after a supply that has long
* been up. Reset is released between the edges at 10 and 35 ns; CAL rises
* between the edges at 135 and 160 ns, after the read at trim 0.
vrst rst_s 0 pwl(0 0 22n 0 22.2n {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 pwl(0 0 147n 0 147.2n {vdd})
rcal cal_s cal 1k

.control
set num_threads=1
option klu
save v(vdd) v(xcore.out) v(vrefl) v(busy) v(fault) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1)
+ v(trim0) v(half) v(t0) v(t2)
tran 100p 760n 0 200p

* trim 0, before the request
meas tran out_before avg v(xcore.out) from=40n to=140n
meas tran ref_before avg v(vrefl) from=40n to=140n

* logic levels switch at half the supply
meas tran supply avg v(vdd) from=0 to=10n
let threshold = supply / 2

* end of the search
let busy_rise = -1
let busy_fall = -1
meas tran busy_rise when v(busy)=$&threshold rise=1
meas tran busy_fall when v(busy)=$&threshold fall=1
if busy_rise < 0 | busy_fall < busy_rise
  echo "Error: busy did not rise and fall"
  quit 1
end
let read_from = busy_fall + 25n
let read_to = read_from + 100n
if read_to > 760n
  echo "Error: the search ended too late to read four clocks after it"
  quit 1
end
meas tran out_after avg v(xcore.out) from=$&read_from to=$&read_to
meas tran ref_after avg v(vrefl) from=$&read_from to=$&read_to
meas tran fault_level avg v(fault) from=$&read_from to=$&read_to

* trim code held, from its pins
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level find v(trim$bit) at=$&read_from
  if level > threshold
    let code = code + weight
  end
  let weight = weight / 2
end
meas tran sign find v(trim6) at=$&read_from
if sign > threshold
  let code = -code
end
meas tran half_level find v(half) at=$&read_from

let error_mv = 1000*abs(out_after - ref_after)
let signed_mv = 1000*(out_after - ref_after)
let untrimmed_mv = 1000*abs(out_before - ref_before)
let signed_untrimmed_mv = 1000*(out_before - ref_before)
let search_ns = 1e9*(busy_fall - busy_rise)
let fault_raised = fault_level > threshold
let half_raised = half_level > threshold
echo "error_mv = $&error_mv"
echo "signed_error_mv = $&signed_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "signed_untrimmed_mv = $&signed_untrimmed_mv"
echo "trim_code = $&code"
echo "half_after = $&half_raised"
echo "fault_raised = $&fault_raised"
echo "search_ns = $&search_ns"
.endc
.end
