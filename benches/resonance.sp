top of the tuning range: tank_core with the lumped tank inductor, V_tune at 5 % of VDD

vsupply vdd 0 {vdd}
vtune vdd vtune {0.05 * vdd}

* tail near 1.4 mA through the 16:1 mirror, as at the 60 MHz setting
itail vdd itail 80u

* center tap through a 0 V source, so the tail current can be read
vcenter vdd center 0
xtank tankp tankn center inductor_ct l=0.5n
xcore tankp tankn vtune itail vdd 0 tank_core

* 1 A across the tank: v(tankp, tankn) is its differential impedance
iprobe tankn tankp dc 0 ac 1

.control
op
let tail_ma = i(vcenter) * 1000
echo "tail_ma = $&tail_ma"
ac lin 4001 2g 6g
let y_im = imag(1 / v(tankp, tankn))
let f0 = 0
meas ac f0 when y_im = 0 cross = 1
if f0 > 0
  let f0_top_ghz = f0 / 1e9
  echo "f0_top_ghz = $&f0_top_ghz"
else
  echo "no zero crossing of the tank susceptance between 2 and 6 GHz"
end
.endc

.end
