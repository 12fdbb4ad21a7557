* tank loss at 3.6 GHz with and without the kit's RF variant (rfmode=1) on MV1 and MV2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include tank_core.spice
.include tank_core_rf.spice
.include ../../spice/inductor.sp

* V_tune near the 60 MHz setting; tail off, so the pair adds no negative conductance
vsupply vdd 0 1.2
vtune vdd vtune 0.3

xtank tankp tankn vdd inductor_ct l=0.5n
xcore tankp tankn vtune 0 vdd 0 tank_core
iprobe tankn tankp dc 0 ac 1

xtank_rf tankp_rf tankn_rf vdd inductor_ct l=0.5n
xcore_rf tankp_rf tankn_rf vtune 0 vdd 0 tank_core_rf
iprobe_rf tankn_rf tankp_rf dc 0 ac 1

.control
set num_threads=1
ac lin 1 3.6e9 3.6e9
* each half sees twice the differential admittance
let g_half_ms = 2 * real(1 / v(tankp, tankn)) * 1000
let g_half_rf_ms = 2 * real(1 / v(tankp_rf, tankn_rf)) * 1000
let rfmode_loss_ms = g_half_rf_ms - g_half_ms
echo "g_half_ms = $&g_half_ms"
echo "g_half_rf_ms = $&g_half_rf_ms"
echo "rfmode_loss_ms = $&rfmode_loss_ms"
.endc
.end
