* RC step with measures and printed scalars
vin in 0 dc 0 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 1e-8 5e-6
meas tran vpeak max v(out)
meas tran trise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
let tau = 1k * 1n
echo tau = $&tau
print tau
.endc
.end
