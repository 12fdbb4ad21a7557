* matched 50 ohm source and load at 290 K
.temp 16.85
vsrc emf 0 dc 0 ac 1
rs emf out 50
rl out 0 50
.control
set num_threads=1
ac lin 3 1e9 3e9
wrdata divider_gain.txt v(out)
noise v(out) vsrc lin 3 1e9 3e9
setplot noise1
wrdata divider_onoise.txt onoise_spectrum
.endc
.end
