bias start-up after a 1 us and a 100 us supply ramp

* supplies
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 100u {vdd})
vhold vdd_hold 0 {vdd}

* cells
xfast lna_fast fol_fast q_fast vdd_fast 0 bias
xslow lna_slow fol_slow q_slow vdd_slow 0 bias
xhold lna_hold fol_hold q_hold vdd_hold 0 bias

* receiving diodes, near 0.6 V at 100 uA
xlna_fast lna_fast lna_fast 0 0 sg13_lv_nmos w=5u l=1u ng=2
xfol_fast fol_fast fol_fast 0 0 sg13_lv_nmos w=5u l=1u ng=2
vq_fast q_fast q_fast_diode 0
xq_fast q_fast_diode q_fast_diode 0 0 sg13_lv_nmos w=5u l=1u ng=2

xlna_slow lna_slow lna_slow 0 0 sg13_lv_nmos w=5u l=1u ng=2
xfol_slow fol_slow fol_slow 0 0 sg13_lv_nmos w=5u l=1u ng=2
vq_slow q_slow q_slow_diode 0
xq_slow q_slow_diode q_slow_diode 0 0 sg13_lv_nmos w=5u l=1u ng=2

xlna_hold lna_hold lna_hold 0 0 sg13_lv_nmos w=5u l=1u ng=2
xfol_hold fol_hold fol_hold 0 0 sg13_lv_nmos w=5u l=1u ng=2
vq_hold q_hold q_hold_diode 0
xq_hold q_hold_diode q_hold_diode 0 0 sg13_lv_nmos w=5u l=1u ng=2

* The reference instance is forced near its operating point, so it gives
* the on value even when the start-up circuit is broken.
.ic v(xhold.nbias)=0.3 v(xhold.ncasc)=0.6 v(xhold.pbias)={vdd-0.6}

.tran 10n 120u 0 20n

.save i(vq_fast) i(vq_slow) i(vq_hold)
.save @n.xfast.xmnstart.nsg13_lv_nmos[ids]
.save @n.xfast.xmppull.nsg13_lv_pmos[ids] @n.xfast.xmndiode.nsg13_lv_nmos[ids]
.save @n.xslow.xmnstart.nsg13_lv_nmos[ids]
.save @n.xslow.xmppull.nsg13_lv_pmos[ids] @n.xslow.xmndiode.nsg13_lv_nmos[ids]
.save @n.xhold.xmnstart.nsg13_lv_nmos[ids]
.save @n.xhold.xmppull.nsg13_lv_pmos[ids] @n.xhold.xmndiode.nsg13_lv_nmos[ids]

.control
run
let last = length(time) - 1

* iq at the end against the forced-on instance
let q_fast = i(vq_fast)
let q_slow = i(vq_slow)
let q_hold = i(vq_hold)
let ratio_fast = q_fast[last] / q_hold[last]
let ratio_slow = q_slow[last] / q_hold[last]
echo ratio_fast = $&ratio_fast
echo ratio_slow = $&ratio_slow

* settling after the fast ramp
* A settling time means nothing if the loop never started, so then we print
* no figure and let the row fail as missing.
if ratio_fast gt 0.5
  let error = abs(q_fast / q_fast[last] - 1)
  let outside = error gt 0.05
  let last_outside = vecmax(outside * time)
  let later = time gt last_outside
  let settled = vecmin(later * time + (1 - later) * time[last])
  let time_us = settled * 1e6
  echo time_us = $&time_us
else
  echo time_us not measured, the fast-ramp instance did not start
end

* start-up current against one loop branch
* Every start-up device counts here, the sense inverter's pull-up too,
* although only MNSTART touches the loop.
let startup_fast = abs(@n.xfast.xmnstart.nsg13_lv_nmos[ids]) + abs(@n.xfast.xmppull.nsg13_lv_pmos[ids])
let startup_slow = abs(@n.xslow.xmnstart.nsg13_lv_nmos[ids]) + abs(@n.xslow.xmppull.nsg13_lv_pmos[ids])
let startup_hold = abs(@n.xhold.xmnstart.nsg13_lv_nmos[ids]) + abs(@n.xhold.xmppull.nsg13_lv_pmos[ids])
let loop_fast = @n.xfast.xmndiode.nsg13_lv_nmos[ids]
let loop_slow = @n.xslow.xmndiode.nsg13_lv_nmos[ids]
let loop_hold = @n.xhold.xmndiode.nsg13_lv_nmos[ids]
let residual_ratio = startup_fast[last] / loop_fast[last]
let residual_slow = startup_slow[last] / loop_slow[last]
let residual_hold = startup_hold[last] / loop_hold[last]
if residual_slow gt residual_ratio
  let residual_ratio = residual_slow
end
if residual_hold gt residual_ratio
  let residual_ratio = residual_hold
end
echo residual_ratio = $&residual_ratio
.endc

.end
