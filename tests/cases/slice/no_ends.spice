* subcircuit left open
.subckt flash_slice a b vdd vss
XR0 a b vss sky130_fd_pr__res_high_po W=8 L=2 mult=1 m=1
Xslice in1 in2 vdd 0 flash_slice
.end
