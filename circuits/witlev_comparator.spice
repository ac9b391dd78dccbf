* witlev_comparator: preamplifier, StrongARM latch and SR output latch

.subckt witlev_comparator VDD VSS INP INN CLK NB Q

* preamplifier
* The latch's kick lands on the preamplifier's 26k loads instead of on the input
* networks, so the shared DDA output is not pulled during a decision.
XP1 an INP ps VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10/1: sigma of the pair near 2.4 mV, and little gate load on the DDA
XP2 ap INN ps VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPT ps NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=16.58 ps=24.87 $ twice the flash's 8 uA reference, Vdsat under 0.15 V
XRL1 VDD an VSS sky130_fd_pr__res_high_po W=0.5 L=38 $ 26k: 0.2 V drop, gain near 5, recovers from a 0.4 V overload in a few ns
XRL2 VDD ap VSS sky130_fd_pr__res_high_po W=0.5 L=38

* StrongARM
XM0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small: the preamplifier's gain carries the overdrive
XM1 dp ap tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5: its offset is divided by the preamplifier's gain
XM2 dn an tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 op on dp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.15: a longer channel left both outputs hanging at ss -20 C
XM4 on op dn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 op on VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 on op VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
XM7 op CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, smallest: resets well inside the 12.5 ns low phase
XM8 on CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 dp CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* Latch gates hung on op and on gave 7 mV of hysteresis, so inverters isolate them.
XM11 sp op VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 sp op VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 sn on VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 sn on VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch, NOR pair
XM15 a1 QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS 2/0.15: Q rises within 0.1 ns of its fall
XM16 Q sn a1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 Q sn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 a2 Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 QB sp a2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 QB sp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends witlev_comparator
