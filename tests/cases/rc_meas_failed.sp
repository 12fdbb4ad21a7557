* RC step with a measure that cannot succeed
vin in 0 dc 0 pulse(0 1 0 1n 1n 10u 20u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 1e-8 5e-6
meas tran vhigh when v(out)=5
.endc
.end
