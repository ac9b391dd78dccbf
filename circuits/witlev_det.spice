* witlev_det: square-law envelope detector with matched replica

.subckt witlev_det VDD VSS RFIN IB DET REP

* gate bias copy
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a tenth of each side's width: 5 uA in, about 60 uA in each side
XCB IB VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 $ 0.35 pF: the carrier leaking back through XRGD would be rectified by XMB

* gate networks
* The replica's gate gets a small capacitor and a large resistor with the same
* time constant as the detector's gate. Every gate capacitor charges from the
* 5 uA of IB at power-up, so a full copy of XCC would only slow start-up.
XRGD IB gdet VSS sky130_fd_pr__res_high_po W=0.69 L=2.3 $ 1.5k: 4 ns with XCC; at 2.5k the square law sagged by 3% at -1.5 dBm
XRGR IB grep VSS sky130_fd_pr__res_high_po W=0.69 L=14 $ 7k: 4 ns with XCR
XCC RFIN gdet sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3 $ 2.5 pF: 6% loss against the gates, 40 MHz corner with XRGD
XCR grep VSS sky130_fd_pr__cap_mim_m3_1 W=14.1 L=14.1 $ 0.4 pF

* detector and replica
* Three 5/2 units a side give 30 um2 against the threshold mismatch and stay in
* the model bin of the 6/2 device that the conversion was first set with.
XMD1 ndet gdet VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 8 uA/sq: square law within 1% up to -1.5 dBm
XMD2 ndet gdet VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 ndet gdet VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR1 nrep grep VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 nrep grep VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3 nrep grep VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain loads and first pole
XRLD VDD ndet VSS sky130_fd_pr__res_high_po W=6 L=84.4 $ 4.64k: 0.28 V drop at typical, 6 um wide for 0.09% matching
XRLR VDD nrep VSS sky130_fd_pr__res_high_po W=6 L=84.4
XCDD ndet VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF: 1.1 ns with the load, first pole on the 850 MHz ripple
XCDR nrep VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* smoothing
XRSD ndet DET VSS sky130_fd_pr__res_high_po W=1 L=15 $ 5k: 0.6 ns with XCSD and the amplifier gate; at 15k the drop from +2 dBm came back late
XRSR nrep REP VSS sky130_fd_pr__res_high_po W=1 L=15
XCSD DET VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF
XCSR REP VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* estimated wire loads
CWD ndet VSS 5f
CWR nrep VSS 5f
CWG IB VSS 5f
CWO DET VSS 10f
CWP REP VSS 10f

.ends witlev_det
