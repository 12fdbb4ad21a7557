* Tail and pair gm of the Q control from -40 to 85 C, then the tail from 1.08 to 1.32 V, with vq held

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

.control
set num_threads=1
op
set supply = "$&v(vdd)"

* two tails inside the range of the 60 MHz settings at tt
foreach target 1400 1800
  option temp=27
  dc vq_set 0 $supply 0.002
  let tail_ma = i(vcenter) * 1000
  let target_ma = $target / 1000
  meas dc vq_{$target}ua_v find v(vq) when tail_ma=$&target_ma
  let held = vq_{$target}ua_v
  alter vq_set dc = $&held

  * vectors live in their own plot, so each value is kept in a variable
  option temp=-40
  op
  set tail_cold = "$&i(vcenter)"
  set gm_cold = "$&@n.xcore.xm1.nsg13_lv_nmos[gm]"
  option temp=27
  op
  set tail_room = "$&i(vcenter)"
  set gm_room = "$&@n.xcore.xm1.nsg13_lv_nmos[gm]"
  option temp=85
  op
  set tail_hot = "$&i(vcenter)"
  set gm_hot = "$&@n.xcore.xm1.nsg13_lv_nmos[gm]"

  let tail_cold_ma = $tail_cold * 1000
  let tail_room_ma = $tail_room * 1000
  let tail_hot_ma = $tail_hot * 1000
  let gm_cold_ms = $gm_cold * 1000
  let gm_room_ms = $gm_room * 1000
  let gm_hot_ms = $gm_hot * 1000
  let tail_ratio_cold = $tail_cold / $tail_room
  let tail_ratio_hot = $tail_hot / $tail_room
  let gm_ratio_cold = $gm_cold / $gm_room
  let gm_ratio_hot = $gm_hot / $gm_room
  echo "tail_{$target}ua_m40c_ma = $&tail_cold_ma"
  echo "tail_{$target}ua_27c_ma = $&tail_room_ma"
  echo "tail_{$target}ua_85c_ma = $&tail_hot_ma"
  echo "tail_ratio_{$target}ua_m40c = $&tail_ratio_cold"
  echo "tail_ratio_{$target}ua_85c = $&tail_ratio_hot"
  echo "gm_{$target}ua_m40c_ms = $&gm_cold_ms"
  echo "gm_{$target}ua_27c_ms = $&gm_room_ms"
  echo "gm_{$target}ua_85c_ms = $&gm_hot_ms"
  echo "gm_ratio_{$target}ua_m40c = $&gm_ratio_cold"
  echo "gm_ratio_{$target}ua_85c = $&gm_ratio_hot"

  * supply with the same vq, at 27 C
  option temp=27
  alter vsupply dc = 1.08
  op
  set tail_low = "$&i(vcenter)"
  alter vsupply dc = 1.32
  op
  set tail_high = "$&i(vcenter)"
  alter vsupply dc = $supply
  let tail_ratio_low = $tail_low / $tail_room
  let tail_ratio_high = $tail_high / $tail_room
  echo "tail_ratio_{$target}ua_1p08v = $&tail_ratio_low"
  echo "tail_ratio_{$target}ua_1p32v = $&tail_ratio_high"
end
.endc

.end
