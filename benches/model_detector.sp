Witlev detector conversion for the model
* witlev_det with its bias, loaded by a biased witlev_dda, at zero signal and
* at nine powers from -16 dBm to +2 dBm, none of them a threshold power

xbias vdd 0 ib_det ib_dda witlev_bias
xdet vdd 0 rfin ib_det det rep witlev_det
xdda vdd 0 rep det vrefl out ib_dda trim6 trim5 trim4 trim3 trim2 trim1 trim0 half witlev_dda
.include benches/trim_zero.inc

* supply and the DDA's reference as in the core
vsupply vdd 0 {vdd}
vrefl_src vrefl_s 0 0.90
rrefl vrefl_s vrefl 10

* wire loads as in the core
cwdet det 0 10f
cwrep rep 0 10f
cwib1 ib_det 0 10f
cwib2 ib_dda 0 10f
cwout out 0 30f
cflash out 0 0.3p $ about the flash's seven input networks

* envelope: peak volts at a matched load, 10*env^2 mW, 50 ns a level
* -16, -12, -8.5, -6, -4.5, -3.4, -2.5, -0.5 and +2 dBm
venv env 0 pwl(
+ 0 0
+ 30n 0 30.2n 0.050119
+ 80n 0.050119 80.2n 0.079433
+ 130n 0.079433 130.2n 0.11885
+ 180n 0.11885 180.2n 0.15849
+ 230n 0.15849 230.2n 0.18836
+ 280n 0.18836 280.2n 0.21380
+ 330n 0.21380 330.2n 0.23714
+ 380n 0.23714 380.2n 0.29854
+ 430n 0.29854 430.2n 0.39811
+ 480n 0.39811)
bsource src 0 v = 2*v(env)*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50

.control
set num_threads=1
option klu
save v(env) v(det) v(rep)
tran 25p 480n 0 50p
write model_detector.raw v(env) v(det) v(rep)
.endc
.end
