* Tail current of the Q control against vq, with the bias cell and the tank_core schematic

* one line naming the corner's section of qctl_corners.lib, written by make qctl
.include qctl_corner.spice
.include bias.spice
.include qctl.spice
.include tank_core.spice
.include ../../spice/inductor.sp

vsupply vdd 0 {supply}
vtune_set vdd vtune 0.3
vq_set vq 0 0

* bias outputs held near the LNA's and follower's input levels
vlna ilna 0 0.6
vfollower ifol 0 0.6

* stand-in tank, center tap through a 0 V source that reads the tail
vcenter vdd center 0
xtank tankp tankn center inductor_ct l=0.5n

xbias ilna ifol iq vdd 0 bias
xqctl vq iq itail vdd 0 qctl
xcore tankp tankn vtune itail vdd 0 tank_core

* the corner's band of 3.6 GHz settings in mA of tail, read back after the operating point
vsettings_low settings_low 0 {settings_low}
vsettings_high settings_high 0 {settings_high}

.control
set num_threads=1
op
let supply = v(vdd)
let bottom = 0.05 * supply
let high = 0.8 * supply
let top = 0.95 * supply
set supply = "$&supply"
set bottom = "$&bottom"
set high = "$&high"
set top = "$&top"
set settings_low = "$&v(settings_low)"
set settings_high = "$&v(settings_high)"
dc vq_set 0 $supply 0.005
let tail_ma = i(vcenter) * 1000
let slope = deriv(tail_ma)

* table every 50 mV
let index = 0
while index < length(tail_ma)
  let row_vq = v(vq)[index]
  let row_tail = tail_ma[index]
  let row_slope = slope[index]
  echo "vq $&row_vq V: tail $&row_tail mA, slope $&row_slope mA/V"
  let index = index + 10
end

* floor, highest setting and ceiling, at 5, 80 and 95 % of VDD
meas dc tail_vq5_ma find tail_ma at=$bottom
meas dc tail_vq80_ma find tail_ma at=$high
meas dc tail_vq95_ma find tail_ma at=$top

meas dc vq_1p2ma_v find v(vq) when tail_ma=1.2
meas dc vq_1p6ma_v find v(vq) when tail_ma=1.6
meas dc vq_2ma_v find v(vq) when tail_ma=2
meas dc slope_1p2ma_ma_per_v find slope when tail_ma=1.2
meas dc slope_1p6ma_ma_per_v find slope when tail_ma=1.6
meas dc slope_2ma_ma_per_v find slope when tail_ma=2

* steepest and shallowest slope over the band of settings, which tells a knee inside it
meas dc vq_settings_low_v find v(vq) when tail_ma=$settings_low
meas dc vq_settings_high_v find v(vq) when tail_ma=$settings_high
set from = "$&vq_settings_low_v"
set to = "$&vq_settings_high_v"
meas dc slope_settings_max_ma_per_v max slope from=$from to=$to
meas dc slope_settings_min_ma_per_v min slope from=$from to=$to
.endc

.end
