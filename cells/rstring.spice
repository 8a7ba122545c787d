*================================================================
* rstring.spice    nineteen-unit 9-1-9 divider of res_high_po
*================================================================
.subckt rstring top mid_hi mid_lo bot vss

* upper nine
XR1   top  n1     vss  sky130_fd_pr__res_high_po  w=2  l=4.92   $ 1 kOhm unit, w=2 keeps the head and body mismatch near 1%
XR2   n1   n2     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR3   n2   n3     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR4   n3   n4     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR5   n4   n5     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR6   n5   n6     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR7   n6   n7     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR8   n7   n8     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR9   n8   mid_hi vss  sky130_fd_pr__res_high_po  w=2  l=4.92

* middle unit
XR10  mid_hi mid_lo vss  sky130_fd_pr__res_high_po  w=2  l=4.92   $ same unit, its drop is one nineteenth

* lower nine
XR11  mid_lo m1   vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR12  m1   m2     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR13  m2   m3     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR14  m3   m4     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR15  m4   m5     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR16  m5   m6     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR17  m6   m7     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR18  m7   m8     vss  sky130_fd_pr__res_high_po  w=2  l=4.92
XR19  m8   bot    vss  sky130_fd_pr__res_high_po  w=2  l=4.92

.ends
