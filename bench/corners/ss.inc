* corner ss: slow: mos_ss, cap_wcs (MIM +10%), res_wcs, 85 C
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85
.param corner_temp=85
