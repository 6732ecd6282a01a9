* tt sample 7
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.include /kit/models/sg13g2_moslv_mod_mismatch.lib
.option seed=7 method=gear
.temp 27
