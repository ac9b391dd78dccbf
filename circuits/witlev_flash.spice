* witlev_flash: ladder, seven comparators on the taps and comparator 0 on VREFL, with
* matched input networks, clock buffer
.include witlev_ladder.spice
.include witlev_comparator.spice

.subckt witlev_flash VDD VSS VIN VREFH VREFL CLK T1 T2 T3 T4 T5 T6 T7 T0

XL VSS VREFL VREFH tap1 tap2 tap3 tap4 tap5 tap6 tap7 witlev_ladder

* preamplifier bias, about 8 uA at tt 1.8 V
* The tails follow VDD through 140k, 13 uA at 1.6 V and 18 uA at 1.98 V (tt, 27 C).
* The preamplifier's gain then rises from 3.2 to 4.1 and its loads' drop from 0.17 to 0.24 V,
* so the StrongARM's inputs stay near VDD and the offset and decision rows, held at 1.6 V,
* see the least gain and current.
* 140k in five strips: the current goes as 1/R, so the 26k loads keep a 0.2 V drop
XRB1 VDD rb1 VSS sky130_fd_pr__res_high_po W=0.35 L=27.225 $ 27.225: five strips with their heads equal one L=140 strip
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po W=0.35 L=27.225
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po W=0.35 L=27.225
XRB4 rb3 rb4 VSS sky130_fd_pr__res_high_po W=0.35 L=27.225
XRB5 rb4 nb VSS sky130_fd_pr__res_high_po W=0.35 L=27.225
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCB nb VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF holds the tails' gates against the clock's coupling

* clock buffer
XB1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/4 then 8/16: 0.23 ns rising and 0.15 ns falling edges (10 to 90%) into eight latches at ss -20 C
XB2 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB4 clki clkb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input networks, equal on the VIN and tap sides
* comparator 0 compares VIN with VREFL itself, for the zero calibration
XRV0 VIN in0 VSS sky130_fd_pr__res_high_po W=1 L=15
XCV0 in0 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT0 VREFL ref0 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT0 ref0 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRV1 VIN in1 VSS sky130_fd_pr__res_high_po W=1 L=15 $ 5k with 34 fF and the preamplifier gate: 0.4 ns, so the tap side is not dragged by the preamplifier's source
XCV1 in1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT1 tap1 ref1 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT1 ref1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRV2 VIN in2 VSS sky130_fd_pr__res_high_po W=1 L=15
XCV2 in2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT2 tap2 ref2 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT2 ref2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRV3 VIN in3 VSS sky130_fd_pr__res_high_po W=1 L=15
XCV3 in3 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT3 tap3 ref3 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT3 ref3 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRV4 VIN in4 VSS sky130_fd_pr__res_high_po W=1 L=15
XCV4 in4 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT4 tap4 ref4 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT4 ref4 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRV5 VIN in5 VSS sky130_fd_pr__res_high_po W=1 L=15
XCV5 in5 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT5 tap5 ref5 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT5 ref5 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRV6 VIN in6 VSS sky130_fd_pr__res_high_po W=1 L=15
XCV6 in6 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT6 tap6 ref6 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT6 ref6 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRV7 VIN in7 VSS sky130_fd_pr__res_high_po W=1 L=15
XCV7 in7 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XRT7 tap7 ref7 VSS sky130_fd_pr__res_high_po W=1 L=15
XCT7 ref7 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* comparators
X0 VDD VSS in0 ref0 clki nb T0 witlev_comparator
X1 VDD VSS in1 ref1 clki nb T1 witlev_comparator
X2 VDD VSS in2 ref2 clki nb T2 witlev_comparator
X3 VDD VSS in3 ref3 clki nb T3 witlev_comparator
X4 VDD VSS in4 ref4 clki nb T4 witlev_comparator
X5 VDD VSS in5 ref5 clki nb T5 witlev_comparator
X6 VDD VSS in6 ref6 clki nb T6 witlev_comparator
X7 VDD VSS in7 ref7 clki nb T7 witlev_comparator

.ends witlev_flash
