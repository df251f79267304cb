Long vector names for the wrdata reader, at numdgt 10
.subckt load top
vsupply_interpolators top inner 0
r1 inner 0 1k
.ends load

vin in 0 pulse(0 1 0.1n 10p 10p 1n 2n)
xblock in load
rb in b 2k
xbottom_of_the_stack b load

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 0.1n 1n
wrdata wide_long_names.txt v(in) i(v.xblock.vsupply_interpolators) v(b) i(v.xbottom_of_the_stack.vsupply_interpolators) i(vin)
.endc
.end
