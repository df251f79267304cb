RC figures with one measure that fails
vin in 0 dc 0 pulse(0 1 1n 10p 10p 5n 20n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 20p 8n
meas tran t_rise when v(out)=0.5 rise=1
meas tran t_never when v(out)=2 rise=1
let stored_pj = 0.5 * 1e-12 * 1e12
print stored_pj
echo "eye_mv = 123.4"
.endc
.end
