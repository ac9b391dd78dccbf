* witlev_core: detector, difference amplifier and flash quantizer

.subckt witlev_core VDD VSS RFIN CLK VREFH VREFL T1 T2 T3 T4 T5 T6 T7
xbias VDD VSS ib_det ib_dda witlev_bias
xdet VDD VSS RFIN ib_det det rep witlev_det
xdda VDD VSS rep det VREFL out ib_dda witlev_dda
xflash VDD VSS out VREFH VREFL CLK T1 T2 T3 T4 T5 T6 T7 witlev_flash

* estimated wire loads between blocks
CWDET det VSS 10f
CWREP rep VSS 10f
CWOUT out VSS 30f
CWIB1 ib_det VSS 10f
CWIB2 ib_dda VSS 10f
.ends witlev_core
