* varactor bank C-V at 1.08 and 1.32 V with V_tune held against VDD
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include tank_core.spice
.param setting=0.3

* one bank at each supply, tank nodes held at that supply as the center tap holds them
vlow vddlow 0 1.08
vlowp lowp 0 dc 1.08 ac 0.5
vlown lown 0 dc 1.08 ac 0.5 180
vlowtune vddlow tunelow {setting}
ilowtail vddlow taillow 80u
xlow lowp lown tunelow taillow vddlow 0 tank_core

vhigh vddhigh 0 1.32
vhighp highp 0 dc 1.32 ac 0.5
vhighn highn 0 dc 1.32 ac 0.5 180
vhightune vddhigh tunehigh {setting}
ihightail vddhigh tailhigh 80u
xhigh highp highn tunehigh tailhigh vddhigh 0 tank_core

.control
set num_threads=1
set worst = 0
foreach setting 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam setting = $setting
  reset
  ac lin 1 3.6e9 3.6e9
  let clow = imag(-i(vlowp)) / (2 * pi * 3.6e9 * 0.5)
  let chigh = imag(-i(vhighp)) / (2 * pi * 3.6e9 * 0.5)
  let shift = 100 * abs(chigh - clow) / clow
  echo "setting $setting V: $&clow F at 1.08 V, $&chigh F at 1.32 V, differ by $&shift %"
  if shift > $worst
    set worst = "$&shift"
  end
end
echo "cv_shift_pct = $worst"
.endc
.end
