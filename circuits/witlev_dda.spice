* witlev_dda: two-stage differential difference amplifier, OUT = REF + G (INP - INN)

.subckt witlev_dda VDD VSS INP INN REF OUT IB

* bias mirror
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* signal pair, common tail, degenerated
XMTA ta IB VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XRA1 ta sa1 VSS sky130_fd_pr__res_high_po W=1 L=76
XRA2 ta sa2 VSS sky130_fd_pr__res_high_po W=1 L=76
XMA1 y INP sa1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMA2 x INN sa2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* feedback pair, one tail
XMTB tb IB VSS VSS sky130_fd_pr__nfet_01v8 W=20.8 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMB1 y REF tb VSS sky130_fd_pr__nfet_01v8_lvt W=2.3 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 x fb tb VSS sky130_fd_pr__nfet_01v8_lvt W=2.3 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
XMP1 x x VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP2 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output stage
XMP3 OUT y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMT2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=4 nf=20 ad=23.2 as=25.5 pd=165 ps=181

* Miller compensation
XRZ y z VSS sky130_fd_pr__res_high_po W=1 L=16
XCC z OUT sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* divider, k = 1/7
XRT1 OUT t1 VSS sky130_fd_pr__res_high_po W=1 L=10
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po W=1 L=10
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po W=1 L=10
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po W=1 L=10
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po W=1 L=10
XRT6 t5 fb VSS sky130_fd_pr__res_high_po W=1 L=10
XRB1 fb REF VSS sky130_fd_pr__res_high_po W=1 L=10

* estimated wire loads
CWX x VSS 5f
CWY y VSS 5f
CWO OUT VSS 20f
CWF fb VSS 5f

.ends witlev_dda
