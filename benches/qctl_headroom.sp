* Q control headroom: each device's least margin over Vdsat as vq sweeps 5 to 95 % of VDD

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
let bottom = 0.05 * v(vdd)
let top = 0.95 * v(vdd)
let step = (top - bottom) / 180
set bottom = "$&bottom"
set top = "$&top"
set step = "$&step"

* pair, tail, mirror diode, then the Q control's own devices
set nmos = ( xcore.xm1 xcore.xm2 xcore.xmt xcore.xmd xqctl.xmf xqctl.xmf2 xqctl.xmh xqctl.xmr xqctl.xmq xqctl.xmb xqctl.xmbc )
set pmos = ( xqctl.xpo xqctl.xps xqctl.xpc xqctl.xpt xqctl.xpto xqctl.xpq xqctl.xpkt xqctl.xpkq )
save v(vq) i(vcenter)
foreach device $nmos
  save @n.{$device}.nsg13_lv_nmos[vds] @n.{$device}.nsg13_lv_nmos[vdss]
end
foreach device $pmos
  save @n.{$device}.nsg13_lv_pmos[vds] @n.{$device}.nsg13_lv_pmos[vdss]
end
dc vq_set $bottom $top $step

let tail_ma = i(vcenter) * 1000
let tail_bottom = tail_ma[0]
let tail_top = tail_ma[length(tail_ma) - 1]
echo "tail_vq5_ma = $&tail_bottom"
echo "tail_vq95_ma = $&tail_top"

* the least margin, and vq, vds and Vdsat where it falls (the highest vq of a tie)
foreach device $nmos
  let vds = @n.{$device}.nsg13_lv_nmos[vds]
  let vdsat = @n.{$device}.nsg13_lv_nmos[vdss]
  let margin = vds - vdsat
  let least = vecmin(margin)
  let worst_vq = vecmax((margin eq least) * v(vq))
  let worst = (margin eq least) * (v(vq) eq worst_vq)
  let worst_vds = vecmax(worst * vds)
  let worst_vdsat = vecmax(worst * vdsat)
  echo "margin_{$device}_v = $&least"
  echo "margin_vq_{$device}_v = $&worst_vq"
  echo "vds_{$device}_v = $&worst_vds"
  echo "vdsat_{$device}_v = $&worst_vdsat"
end

* the kit gives a PMOS its source to drain voltage as vds
foreach device $pmos
  let vds = @n.{$device}.nsg13_lv_pmos[vds]
  let vdsat = @n.{$device}.nsg13_lv_pmos[vdss]
  let margin = vds - vdsat
  let least = vecmin(margin)
  let worst_vq = vecmax((margin eq least) * v(vq))
  let worst = (margin eq least) * (v(vq) eq worst_vq)
  let worst_vds = vecmax(worst * vds)
  let worst_vdsat = vecmax(worst * vdsat)
  echo "margin_{$device}_v = $&least"
  echo "margin_vq_{$device}_v = $&worst_vq"
  echo "vds_{$device}_v = $&worst_vds"
  echo "vdsat_{$device}_v = $&worst_vdsat"
end
.endc

.end
