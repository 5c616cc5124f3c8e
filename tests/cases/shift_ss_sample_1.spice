* ss sample 1
.lib models/cornerMOSlv.lib mos_ss_mismatch
.lib models/cornerMOShv.lib mos_ss_mismatch
.lib models/cornerRES.lib res_wcs_mismatch
.lib models/cornerCAP.lib cap_wcs_mismatch
.lib models/cornerHBT.lib hbt_typ_mismatch
.lib models/cornerDIO.lib dio_ss
.include models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
