* witlev_ladder: eight res_high_po segments from VREFL to VREFH

* 2/6 strips of 1.17k, 9.4k in all: 51 uA of bench current, 2.3k at the middle tap
* End strips 5.905 and 6.095 long give 0.987 and 1.013 units with the head resistance.
.subckt witlev_ladder VSS VREFL VREFH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
XR1 VREFL TAP1 VSS sky130_fd_pr__res_high_po W=2 L=5.905
XR2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=2 L=6
XR3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po W=2 L=6
XR4 TAP3 TAP4 VSS sky130_fd_pr__res_high_po W=2 L=6
XR5 TAP4 TAP5 VSS sky130_fd_pr__res_high_po W=2 L=6
XR6 TAP5 TAP6 VSS sky130_fd_pr__res_high_po W=2 L=6
XR7 TAP6 TAP7 VSS sky130_fd_pr__res_high_po W=2 L=6
XR8 TAP7 VREFH VSS sky130_fd_pr__res_high_po W=2 L=6.095
.ends witlev_ladder
