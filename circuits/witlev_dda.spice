* witlev_dda: two-stage differential difference amplifier, OUT = REF + G (INP - INN)

.subckt witlev_dda VDD VSS INP INN REF OUT IB

* bias mirror
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA reference, L=4 against channel-length modulation
XMTA sa IB VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 40 uA, L=4 so both tails match though sa sits far above sb
XMTB sb IB VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 40 uA, Vdsat near 0.15 V under a 0.3 V source
XMT2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=192 L=4 nf=24 ad=27.8 as=30.2 pd=199 ps=215.5 $ 120 uA output sink

* signal pair, common mode 1.2 to 1.75 V
XMA1 y INP sa VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt for headroom under the mirror
XMA2 x INN sa VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* feedback pair, common mode 0.9 to 1.05 V
XMB1 y REF sb VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ equal to the signal pair so their curvature cancels
XMB2 x fb sb VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirror load
XMP1 x x VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low Vov keeps x near 0.85 V at ss -20 C, above the signal pair
XMP2 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* output stage
XMP3 OUT y VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ load density at 120 uA, so y sits at x

* Miller compensation
XRZ y z VSS sky130_fd_pr__res_high_po W=1 L=16 $ 5.6k: zero near the output pole, while Rz with the gate of XMP3 stays above 100 MHz
XCC z OUT sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 0.25 pF: loop crosses at 80 to 95 MHz with 64 degrees or more

* gain divider, G = 24/7 from unit strips; 1.8k units keep the pole at fb near 350 MHz
XRT1 OUT t1 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT7 t6 t7 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT8 t7 t8 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT9 t8 t9 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT10 t9 t10 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT11 t10 t11 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT12 t11 t12 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT13 t12 t13 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT14 t13 t14 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT15 t14 t15 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT16 t15 t16 VSS sky130_fd_pr__res_high_po W=1 L=5
XRT17 t16 fb VSS sky130_fd_pr__res_high_po W=1 L=5
XRB1 fb b1 VSS sky130_fd_pr__res_high_po W=1 L=5
XRB2 b1 b2 VSS sky130_fd_pr__res_high_po W=1 L=5
XRB3 b2 b3 VSS sky130_fd_pr__res_high_po W=1 L=5
XRB4 b3 b4 VSS sky130_fd_pr__res_high_po W=1 L=5
XRB5 b4 b5 VSS sky130_fd_pr__res_high_po W=1 L=5
XRB6 b5 b6 VSS sky130_fd_pr__res_high_po W=1 L=5
XRB7 b6 REF VSS sky130_fd_pr__res_high_po W=1 L=5

* estimated wire loads
CWX x VSS 5f
CWY y VSS 5f
CWO OUT VSS 20f
CWF fb VSS 5f

.ends witlev_dda
