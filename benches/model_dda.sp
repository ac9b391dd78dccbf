Witlev difference amplifier transfer for the model
* witlev_dda with its bias, loaded by witlev_flash with the clock running, driven
* through copies of the detector's output network, two clocks a level, then
* the trim DAC at +32 and -32 with the drive back at zero

xbias vdd 0 ib_det ib_dda witlev_bias
xdda vdd 0 inp inn vrefl out ib_dda trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_dda
xflash vdd 0 out vrefh vrefl clk t1 t2 t3 t4 t5 t6 t7 t0 witlev_flash

* the detector's gate bias copy loads IB_DET
xdetbias ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMB

* supply, references and clock as in the core
vsupply vdd 0 {vdd}
vrefh_src vrefh_s 0 1.38
rrefh vrefh_s vrefh 10
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10
vclk clk_s 0 pulse(0 {vdd} 10n 150p 150p 12.35n 25n)
rclk clk_s clk 50

* INP held at the detector's zero-signal REP (common, from the detector deck)
vinp inp_s 0 {common}
xrlp inp_s np 0 sky130_fd_pr__res_high_po W=6 L=84.4 $ as XRLD
xcdp np 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ as XCDD
xrsp np inp 0 sky130_fd_pr__res_high_po W=1 L=15 $ as XRSD
xcsp inp 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ as XCSD

* INN stepped 1 ns after rising edges 2, 4, ... 16 by fractions of the
* difference that +2 dBm gives at the detector (drive), up to 0.56, past tap 7
vinn inn_s 0 pwl(
+ 0 {common}
+ 61.1n {common} 61.3n {common - 0.10*drive}
+ 111.1n {common - 0.10*drive} 111.3n {common - 0.20*drive}
+ 161.1n {common - 0.20*drive} 161.3n {common - 0.30*drive}
+ 211.1n {common - 0.30*drive} 211.3n {common - 0.38*drive}
+ 261.1n {common - 0.38*drive} 261.3n {common - 0.44*drive}
+ 311.1n {common - 0.44*drive} 311.3n {common - 0.50*drive}
+ 361.1n {common - 0.50*drive} 361.3n {common - 0.56*drive}
+ 411.1n {common - 0.56*drive} 411.3n {common - drive}
+ 461.1n {common - drive} 461.3n {common})
xrln inn_s nn 0 sky130_fd_pr__res_high_po W=6 L=84.4 $ as XRLD
xcdn nn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ as XCDD
xrsn nn inn 0 sky130_fd_pr__res_high_po W=1 L=15 $ as XRSD
xcsn inn 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ as XCSD

* trim DAC: 0 through the drive levels, then +32 from 461.1 ns and -32 from
* 1061.1 ns to the end. A change of sign takes the reference loop and the
* DAC's diode up to a microsecond (trim.sp), so -32 is held longest.
vtrim6 trim6_s 0 pwl(0 0 1061.1n 0 1061.2n {vdd})
vtrim5 trim5_s 0 pwl(0 0 461.1n 0 461.2n {vdd})
vtrim4 trim4_s 0 0
vtrim3 trim3_s 0 0
vtrim2 trim2_s 0 0
vtrim1 trim1_s 0 0
vtrim0 trim0_s 0 0
vhalf half_s 0 0

* about a small logic cell's drive
rtrim6 trim6_s trim6 1k
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
rhalf half_s half 1k

* wire loads as in the core
cwinp inp 0 10f
cwinn inn 0 10f
cwib1 ib_det 0 10f
cwib2 ib_dda 0 10f
cwout out 0 30f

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
save v(clk) v(vdd) v(inp) v(inn) v(out) v(vrefl) v(trim6) v(trim5)
* no carrier here, so the step follows the clock's edges alone
tran 0.5n 1861.1n
write model_dda.raw v(clk) v(vdd) v(inp) v(inn) v(out) v(vrefl) v(trim6) v(trim5)
.endc
.end
