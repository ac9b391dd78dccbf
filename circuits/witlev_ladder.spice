* Reference ladder, VREFL to VREFH
.subckt witlev_ladder VSS VREFL VREFH TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7

* four 4/5 strips of 509 ohm in parallel a segment, 127 ohm, 0.4% mismatch
* The low resistance lets the taps recover from the comparators' kick within
* a few ns despite their 1 pF decoupling. The bench current is 0.46 mA.
* End strips 4.92 and 5.08 long give 0.987 and 1.013 units.
XR1A VREFL TAP1 VSS sky130_fd_pr__res_high_po W=4 L=4.92
XR1B VREFL TAP1 VSS sky130_fd_pr__res_high_po W=4 L=4.92
XR1C VREFL TAP1 VSS sky130_fd_pr__res_high_po W=4 L=4.92
XR1D VREFL TAP1 VSS sky130_fd_pr__res_high_po W=4 L=4.92
XR2A TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=4 L=5
XR2B TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=4 L=5
XR2C TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=4 L=5
XR2D TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=4 L=5
XR3A TAP2 TAP3 VSS sky130_fd_pr__res_high_po W=4 L=5
XR3B TAP2 TAP3 VSS sky130_fd_pr__res_high_po W=4 L=5
XR3C TAP2 TAP3 VSS sky130_fd_pr__res_high_po W=4 L=5
XR3D TAP2 TAP3 VSS sky130_fd_pr__res_high_po W=4 L=5
XR4A TAP3 TAP4 VSS sky130_fd_pr__res_high_po W=4 L=5
XR4B TAP3 TAP4 VSS sky130_fd_pr__res_high_po W=4 L=5
XR4C TAP3 TAP4 VSS sky130_fd_pr__res_high_po W=4 L=5
XR4D TAP3 TAP4 VSS sky130_fd_pr__res_high_po W=4 L=5
XR5A TAP4 TAP5 VSS sky130_fd_pr__res_high_po W=4 L=5
XR5B TAP4 TAP5 VSS sky130_fd_pr__res_high_po W=4 L=5
XR5C TAP4 TAP5 VSS sky130_fd_pr__res_high_po W=4 L=5
XR5D TAP4 TAP5 VSS sky130_fd_pr__res_high_po W=4 L=5
XR6A TAP5 TAP6 VSS sky130_fd_pr__res_high_po W=4 L=5
XR6B TAP5 TAP6 VSS sky130_fd_pr__res_high_po W=4 L=5
XR6C TAP5 TAP6 VSS sky130_fd_pr__res_high_po W=4 L=5
XR6D TAP5 TAP6 VSS sky130_fd_pr__res_high_po W=4 L=5
XR7A TAP6 TAP7 VSS sky130_fd_pr__res_high_po W=4 L=5
XR7B TAP6 TAP7 VSS sky130_fd_pr__res_high_po W=4 L=5
XR7C TAP6 TAP7 VSS sky130_fd_pr__res_high_po W=4 L=5
XR7D TAP6 TAP7 VSS sky130_fd_pr__res_high_po W=4 L=5
XR8A TAP7 VREFH VSS sky130_fd_pr__res_high_po W=4 L=5.08
XR8B TAP7 VREFH VSS sky130_fd_pr__res_high_po W=4 L=5.08
XR8C TAP7 VREFH VSS sky130_fd_pr__res_high_po W=4 L=5.08
XR8D TAP7 VREFH VSS sky130_fd_pr__res_high_po W=4 L=5.08
.ends witlev_ladder
