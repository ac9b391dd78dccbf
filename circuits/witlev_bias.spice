* witlev_bias: self-biased PTAT/R current reference

.subckt witlev_bias VDD VSS IB_DET IB_DDA

* beta multiplier, NMOS in weak inversion
* 24/1 at 2.5 uA: about 0.1 uA a square, gm/Id near 24 /V
XM1 a a VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* eight copies of M1: I R1 = n Vt ln 8, about 68 mV at 27 C
XM2U1 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2U2 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2U3 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2U4 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2U5 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2U6 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2U7 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2U8 d2 a r VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 27 kohm sets 2.5 uA at tt; wide strip so the heads matter little
XR1 r VSS VSS sky130_fd_pr__res_high_po W=1 L=83

* drain equaliser
* M1D and M2C are equal and carry equal currents, so M2's drain sits at
* M1's gate. This keeps DIBL of the lvt pair out of the PTAT voltage and
* out of the supply dependence. At 6/1 they put a2 near 1.0 to 1.1 V, which
* leaves M3C 0.34 V at 1.6 V, ss, -20 C.
XM1D a2 a2 a VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2C pg a2 d2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS mirror
* lvt 4/4 mains: Vsg near 0.89 V at ss -20 C, fits 1.6 V
* Long, so that they run in moderate inversion and their ratio error moves the
* PTAT current little. At 8/2 they were the largest share of the conversion
* spread over mismatch, through the PTAT share of the DDA's reference.
XM3 s3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 s4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16/2 cascodes: the mains keep 30 mV over Vdsat at 1.6 V, ss, -20 C
XM3C a2 pc s3 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4C pg pc s4 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias
* pc sits a main's Vsg plus the drop on R2 below VDD. R2 is 2.1 times R1,
* so the drop is a PTAT voltage near 0.2 V at 27 C.
* same unit as the mains, so pc follows their Vsg
XM6 n6 n6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 n6 pc VSS sky130_fd_pr__res_high_po W=1 L=178
* copy of M1
XM7 pc a VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* outputs, two and four unit mains
* Ratios are built from separate unit instances. With m the copies share one
* mismatch draw, and a wider device falls in another model bin, which moved
* the outputs by 1 to 3 percent.
XM8U1 s8 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8U2 s8 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes scale with their mains
XM8C IB_DET pc s8 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM9U1 s9 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9U2 s9 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9U3 s9 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9U4 s9 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes scale with their mains
XM9C IB_DDA pc s9 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* start-up
* Long pull-up, 0.35 to 1.1 uA over the corners. The 0.42 um width has no
* usable ss model at L=20 (negative Pclm), so it is 0.55 um.
XS1 x VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
* twice M1, so it holds x low against XS1 at every corner once the core runs
XS2 x a VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* standard-threshold kickers: little leakage with x near 0
XS3 pg x VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 pc x VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
C1 a VSS 5f
C2 a2 VSS 5f
C3 pg VSS 10f
C4 pc VSS 10f
C5 IB_DET VSS 10f
C6 IB_DDA VSS 10f

.ends witlev_bias
