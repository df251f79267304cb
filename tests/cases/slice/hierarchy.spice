* run at tt, 1.8 V, 27 C
.include /opt/nokit/models.spice
.include hierarchy_cells.spice
.subckt flash_slice a b vdd vss
XR0 a b vss sky130_fd_pr__res_high_po W=8 L=2 mult=1 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
xc0 a b o1 vdd vss pair
xc1 b a o2 vdd vss pair
Cwire a vss 10f m=1
.ends
Xslice in1 in2 vdd 0 flash_slice
.end
