* RC low-pass for wrdata layout
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
ac dec 10 1e3 1e7
wrdata rc_ac.txt v(out) v(in)
tran 1e-8 2e-6
wrdata rc_tran.txt v(out) v(in)
.endc
.end
