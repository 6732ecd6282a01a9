* tt sample 7
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=7 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=1.2
