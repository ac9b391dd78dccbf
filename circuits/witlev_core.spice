* witlev_core: detector, difference amplifier and flash quantizer

.subckt witlev_core VDD VSS RFIN CLK VREFH VREFL T1 T2 T3 T4 T5 T6 T7 T0
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF
xbias VDD VSS ib_det ib_dda witlev_bias
xdet VDD VSS RFIN ib_det det rep witlev_det
xdda VDD VSS rep det VREFL out ib_dda TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF witlev_dda
xflash VDD VSS out VREFH VREFL CLK T1 T2 T3 T4 T5 T6 T7 T0 witlev_flash

* estimated wire loads between blocks
CWDET det VSS 10f
CWREP rep VSS 10f
CWOUT out VSS 30f
CWIB1 ib_det VSS 10f
CWIB2 ib_dda VSS 10f
.ends witlev_core
