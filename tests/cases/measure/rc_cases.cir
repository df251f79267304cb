RC cases for the wrdata reader and the measurements
* STEP INTO RC, TAU 1 NS
vin in 0 dc 0 ac 1 pulse(0 1 1n 10p 10p 5n 20n)
r1 in out 1k
c1 out 0 1p

* PORT OF 100 OHM AND 1 PF, DRIVEN BY 1 A
iport 0 port dc 0 ac 1
rport port 0 100
cport port 0 1p

.control
set num_threads=1

* SHORT TABLES FOR HEADER FORMS
tran 0.1n 0.5n
set wr_vecnames
wrdata rc_tran_no_singlescale.txt v(in) v(out)
set wr_singlescale
wrdata rc_tran_expressions.txt v(in) - v(out) v(out)*1e3 v(in)-v(out)+0*v(out)
unset wr_vecnames
wrdata rc_tran_no_vecnames.txt v(in) v(out)

* CASES
set wr_vecnames
tran 20p 8n
wrdata rc_tran.txt v(in) v(out) i(vin)
ac dec 10 1e7 1e10
wrdata rc_ac.txt v(port) v(out) mag(v(out)) i(vin)
.endc
.end
