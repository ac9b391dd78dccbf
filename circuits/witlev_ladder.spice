* witlev_ladder: eight res_high_po segments from VREFL to VREFH

* 2/6 of res_high_po per segment, 1.17k, 9.4k in all: 51 uA of bench current, 2.3k at the middle tap
* Each segment is two strips in series, drawn at mirrored places in the row.
* Unit strips of 2.38 with their heads make 1.175k a pair, as one strip of 6 did.
.subckt witlev_ladder VSS VREFL VREFH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
XR1A VREFL link1 VSS sky130_fd_pr__res_high_po W=2 L=2.29 $ trim strip: 0.987 units with the unit strip
XR1B link1 TAP1 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR2A TAP1 link2 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR2B link2 TAP2 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR3A TAP2 link3 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR3B link3 TAP3 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR4A TAP3 link4 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR4B link4 TAP4 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR5A TAP4 link5 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR5B link5 TAP5 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR6A TAP5 link6 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR6B link6 TAP6 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR7A TAP6 link7 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR7B link7 TAP7 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR8A TAP7 link8 VSS sky130_fd_pr__res_high_po W=2 L=2.38
XR8B link8 VREFH VSS sky130_fd_pr__res_high_po W=2 L=2.48 $ trim strip: 1.013 units with the unit strip
.ends witlev_ladder
