* StrongARM comparator with SR output latch
.subckt witlev_comparator VDD VSS INP INN CLK Q

* tail switch
* 6/0.15 lvt: full tail current at 1.6 V, decision 0.74 ns from the pin at ss -20 C
XM0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair
* 20/0.75 lvt: sigma of the pair's Vth difference 2.0 mV
XM1 dp INP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.75 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 dn INN tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.75 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cross-coupled pairs
* NMOS 8/0.15 lvt: 0.21 of its Vth difference reaches the input, 1.5 mV sigma
* A 0.5 um channel here left both outputs hanging near 0.75 V at ss -20 C.
XM3 op on dp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 on op dn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS 2/0.5 lvt: conducts only once the outputs have split, no offset seen from it
XM5 op on VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 on op VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* 1/0.35 lvt: smallest lvt PMOS, resets well within the 12.5 ns low phase
XM7 op CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 on CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 dp CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* The latch hangs behind inverters so that op and on carry the same load
* whatever the latch holds. Latch gates on op and on gave 7 mV of hysteresis.
XM11 sp op VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 sp op VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 sn on VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 sn on VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch
* NOR pair, series PMOS 2/0.15: a rising Q lags a falling one by 0.1 ns at ss -20 C
XM15 a1 QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 Q sn a1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 Q sn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 a2 Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 QB sp a2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 QB sp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
CW1 op VSS 1f
CW2 on VSS 1f
CW3 dp VSS 1f
CW4 dn VSS 1f
.ends witlev_comparator
