# a small specification: one row of each kind that the results table shows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain"
figure = "ac60.gain_db"
min = 8
unit = "dB"
about = "voltage gain, input port to mixer load"

[[spec]]
name = "loss"
figure = "tank_loss.loss_ms"
max = 3
unit = "mS"
about = "loss of tank_core per half"

[[spec]]
name = "setting_bw"
figure = "ac60.bw_mhz"
min = 59
max = 61
unit = "MHz"
about = "-3 dB bandwidth at the 60 MHz setting"

[[spec]]
name = "setting_f0"
figure = "ac60.f0_ghz"
min = 3.598
max = 3.602
unit = "GHz"
about = "f0 at the 60 MHz setting"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 20
unit = "mW"
about = "supply power at the 60 MHz setting"
corners = ["tt"]
reason = "the specification states power at typical"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 12
unit = "dB"
about = "noise figure at the 60 MHz setting"
stretch = true

[[spec]]
name = "gain_mismatch"
figure = "ac60.gain_db"
min = 8
unit = "dB"
about = "gain in every mismatch sample"
samples = 4

[[spec]]
name = "decay_mismatch"
figure = "ring30.decay_ratio"
max = 0.5
about = "ringing decay in every mismatch sample"
samples = 4

[[spec]]
name = "startup_ratio"
figure = "startup.ratio_fast"
min = 0.95
max = 1.05
about = "bias current after the ramp over its forced-on value"
