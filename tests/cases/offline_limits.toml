# rows that the crossing and mismatch tables judge, with the bounds of the locked file
[[spec]]
name = "f0_low"
figure = "tune.f0_low_ghz"
max = 3.45
unit = "GHz"

[[spec]]
name = "f0_high"
figure = "tune.f0_high_ghz"
min = 3.75
unit = "GHz"

# a row of the project's own, beside the locked ones
[[spec]]
name = "q_margin"
figure = "tune.q_margin"
min = 0.15

[[spec]]
name = "setting_f0"
figure = "ac60.f0_ghz"
min = 3.598
max = 3.602
unit = "GHz"

[[spec]]
name = "setting_bw"
figure = "ac60.bw_mhz"
min = 59
max = 61
unit = "MHz"

[[spec]]
name = "gain"
figure = "ac60.gain_db"
min = 8
unit = "dB"

[[spec]]
name = "reject_3g1"
figure = "ac60.reject_db"
min = 22
unit = "dB"

[[spec]]
name = "gain_mismatch"
figure = "ac60.gain_db"
min = 8
unit = "dB"
samples = 8

[[spec]]
name = "reject_mismatch"
figure = "ac60.reject_db"
min = 22
unit = "dB"
samples = 8

[[spec]]
name = "startup_fast"
figure = "startup.ratio_fast"
min = 0.95
max = 1.05

[[spec]]
name = "startup_slow"
figure = "startup.ratio_slow"
min = 0.95
max = 1.05

[[spec]]
name = "startup_time"
figure = "startup.time_us"
max = 3
unit = "us"

[[spec]]
name = "startup_off"
figure = "startup.residual_ratio"
max = 0.02

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 12
unit = "dB"
stretch = true
