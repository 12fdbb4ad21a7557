* Q control operating points at the ends of the settable span, vq at 5 and 95 % of VDD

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

foreach percent 5 95
  let vq_point = $supply * $percent / 100
  alter vq_set dc = $&vq_point
  op
  let tail_ma = i(vcenter) * 1000
  echo "tail_vq{$percent}_ma = $&tail_ma"

  * pair, tail, mirror diode, then the Q control's own devices
  foreach device xcore.xm1 xcore.xm2 xcore.xmt xcore.xmd xqctl.xmf xqctl.xmh xqctl.xmr xqctl.xmb xqctl.xmbc
    let vds = @n.{$device}.nsg13_lv_nmos[vds]
    let vdsat = @n.{$device}.nsg13_lv_nmos[vdss]
    let margin = vds - vdsat
    echo "vds_vq{$percent}_{$device}_v = $&vds"
    echo "vdsat_vq{$percent}_{$device}_v = $&vdsat"
    echo "margin_vq{$percent}_{$device}_v = $&margin"
  end

  * the kit gives a PMOS its source to drain voltage as vds
  foreach device xqctl.xpo xqctl.xpto xqctl.xps xqctl.xpt xqctl.xpc
    let vds = @n.{$device}.nsg13_lv_pmos[vds]
    let vdsat = @n.{$device}.nsg13_lv_pmos[vdss]
    let margin = vds - vdsat
    echo "vds_vq{$percent}_{$device}_v = $&vds"
    echo "vdsat_vq{$percent}_{$device}_v = $&vdsat"
    echo "margin_vq{$percent}_{$device}_v = $&margin"
  end
end
.endc

.end
