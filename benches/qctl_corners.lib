* Corners of the Q control's block decks, each with its band of 3.6 GHz settings in mA of tail

.lib tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param supply=1.2
.param settings_low=1.4 settings_high=1.6
.endl tt

.lib slow_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerDIO.lib dio_ss
.temp -40
.param supply=1.08
.param settings_low=1.0 settings_high=1.3
.endl slow_cold

.lib fast_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff
.temp 85
.param supply=1.32
.param settings_low=1.6 settings_high=1.9
.endl fast_hot
