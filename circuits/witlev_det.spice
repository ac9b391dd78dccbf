* witlev_det: square-law envelope detector with matched replica

.subckt witlev_det VDD VSS RFIN IB DET REP

* gate bias copy
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter width: 5 uA in, about 24 uA in each of XMD and XMR
XCB IB VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF: the carrier leaking back through XRGD would be rectified by XMB

* gate networks, equal on both sides
XRGD IB gdet VSS sky130_fd_pr__res_high_po W=0.69 L=5 $ 2.5k: the gate settles in 5 ns after a step of the rectified gate current
XRGR IB grep VSS sky130_fd_pr__res_high_po W=0.69 L=5
XCC RFIN gdet sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF: 6% loss against Cgs, 60 MHz corner with XRGD
XCR grep VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ replica gate sees the same capacitance

* detector and replica
XMD ndet gdet VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/2 at 4 uA/sq: square law within 1% up to -1.5 dBm
XMR nrep grep VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* drain loads and first pole
XRLD VDD ndet VSS sky130_fd_pr__res_high_po W=1 L=34.5 $ 11.6k: 0.28 V drop at typical
XRLR VDD nrep VSS sky130_fd_pr__res_high_po W=1 L=34.5
XCDD ndet VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.1 pF: 1.2 ns with the load, first pole on the 850 MHz ripple
XCDR nrep VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* smoothing
XRSD ndet DET VSS sky130_fd_pr__res_high_po W=1 L=45 $ 15k: 1.8 ns with XCSD and the amplifier gate
XRSR nrep REP VSS sky130_fd_pr__res_high_po W=1 L=45
XCSD DET VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF
XCSR REP VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* estimated wire loads
CWD ndet VSS 5f
CWR nrep VSS 5f
CWG IB VSS 5f
CWO DET VSS 10f
CWP REP VSS 10f

.ends witlev_det
