* ss
.lib models/cornerMOSlv.lib mos_ss
.lib models/cornerMOShv.lib mos_ss
.lib models/cornerRES.lib res_wcs
.lib models/cornerCAP.lib cap_wcs
.lib models/cornerHBT.lib hbt_typ
.lib models/cornerDIO.lib dio_ss
.include models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
