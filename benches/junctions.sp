* junction areas that the kit wrapper gives the pair and a varactor finger group
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include tank_core.spice

vsup vdd 0 1.2
vtankp tankp 0 1.2
vtankn tankn 0 1.2
vtune_set vdd vtune 0.3
itail vdd itail 80u
x1 tankp tankn vtune itail vdd 0 tank_core

.control
set num_threads=1
op
echo "pair_as_m2 = $&@n.x1.xm1.nsg13_lv_nmos[as]"
echo "pair_ad_m2 = $&@n.x1.xm1.nsg13_lv_nmos[ad]"
echo "pair_ps_m = $&@n.x1.xm1.nsg13_lv_nmos[ps]"
echo "pair_pd_m = $&@n.x1.xm1.nsg13_lv_nmos[pd]"
echo "varactor_as_m2 = $&@n.x1.xmv1.nsg13_lv_nmos[as]"
echo "varactor_ad_m2 = $&@n.x1.xmv1.nsg13_lv_nmos[ad]"
.endc
.end
