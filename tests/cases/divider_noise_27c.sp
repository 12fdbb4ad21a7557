* matched 50 ohm source and load at 27 C
.temp 27
vsrc emf 0 dc 0 ac 1
rs emf out 50
rl out 0 50
.control
set num_threads=1
ac lin 3 1e9 3e9
wrdata divider_gain_27c.txt v(out)
noise v(out) vsrc lin 3 1e9 3e9
setplot noise1
wrdata divider_onoise_27c.txt onoise_spectrum
.endc
.end
