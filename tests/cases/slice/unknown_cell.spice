* instance of a cell that is not in the netlist
.subckt flash_slice a b vdd vss
XR0 a b vss sky130_fd_pr__res_high_po W=8 L=2 mult=1 m=1
xc0 a b o1 vdd vss strongarm
.ends
.end
