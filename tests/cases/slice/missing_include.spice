* include of a cells file that is not there
.include absent_cells.spice
.subckt flash_slice a b vdd vss
XR0 a b vss sky130_fd_pr__res_high_po W=8 L=2 mult=1 m=1
.ends
.end
