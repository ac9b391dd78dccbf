* Flash quantizer: ladder, seven comparators, clock buffer
.include witlev_ladder.spice
.include witlev_comparator.spice

.subckt witlev_flash VDD VSS VIN VREFH VREFL CLK T1 T2 T3 T4 T5 T6 T7

* ladder
XL VSS VREFL VREFH tap1 tap2 tap3 tap4 tap5 tap6 tap7 witlev_ladder

* tap decoupling
* 22x22 MIM, 1 pF a tap. Without it the seven kicks, summed in the ladder,
* pulled the taps 55 mV down during a decision at ff 85 C while VIN held,
* which gave up to 2.5 mV of offset. With it the offset stays under 0.5 mV.
XCD1 tap1 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD2 tap2 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD3 tap3 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD4 tap4 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD5 tap5 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD6 tap6 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD7 tap7 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* clock buffer
* 2/4 then 8/16: a steep edge on the seven tails shortens the kick before
* the decision, which cut the offset from the ladder by a third
XB1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB4 clki clkb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input networks
* 1/8 res_high_po, 3 kohm, and 10x10 MIM, 0.2 pF: 0.7 to 0.9 ns with the gate
* Both inputs of each comparator get the same network, so its kick is
* common mode and the local capacitor takes most of it off the VIN wire.
XRV1 VIN in1 VSS sky130_fd_pr__res_high_po W=1 L=8
XCV1 in1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRT1 tap1 ref1 VSS sky130_fd_pr__res_high_po W=1 L=8
XCT1 ref1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRV2 VIN in2 VSS sky130_fd_pr__res_high_po W=1 L=8
XCV2 in2 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRT2 tap2 ref2 VSS sky130_fd_pr__res_high_po W=1 L=8
XCT2 ref2 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRV3 VIN in3 VSS sky130_fd_pr__res_high_po W=1 L=8
XCV3 in3 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRT3 tap3 ref3 VSS sky130_fd_pr__res_high_po W=1 L=8
XCT3 ref3 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRV4 VIN in4 VSS sky130_fd_pr__res_high_po W=1 L=8
XCV4 in4 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRT4 tap4 ref4 VSS sky130_fd_pr__res_high_po W=1 L=8
XCT4 ref4 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRV5 VIN in5 VSS sky130_fd_pr__res_high_po W=1 L=8
XCV5 in5 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRT5 tap5 ref5 VSS sky130_fd_pr__res_high_po W=1 L=8
XCT5 ref5 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRV6 VIN in6 VSS sky130_fd_pr__res_high_po W=1 L=8
XCV6 in6 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRT6 tap6 ref6 VSS sky130_fd_pr__res_high_po W=1 L=8
XCT6 ref6 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRV7 VIN in7 VSS sky130_fd_pr__res_high_po W=1 L=8
XCV7 in7 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRT7 tap7 ref7 VSS sky130_fd_pr__res_high_po W=1 L=8
XCT7 ref7 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* comparators
X1 VDD VSS in1 ref1 clki T1 witlev_comparator
X2 VDD VSS in2 ref2 clki T2 witlev_comparator
X3 VDD VSS in3 ref3 clki T3 witlev_comparator
X4 VDD VSS in4 ref4 clki T4 witlev_comparator
X5 VDD VSS in5 ref5 clki T5 witlev_comparator
X6 VDD VSS in6 ref6 clki T6 witlev_comparator
X7 VDD VSS in7 ref7 clki T7 witlev_comparator

* estimated wire loads
* VIN and the clock run 150 um along the row of seven, the taps a few um
CWV VIN VSS 20f
CWC clki VSS 20f
CWT1 tap1 VSS 3f
CWT2 tap2 VSS 3f
CWT3 tap3 VSS 3f
CWT4 tap4 VSS 3f
CWT5 tap5 VSS 3f
CWT6 tap6 VSS 3f
CWT7 tap7 VSS 3f
.ends witlev_flash
