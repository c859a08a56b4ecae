* corner tt_cw: f0 check: mos_tt, cap_wcs, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_typ
.temp 27
.param corner_temp=27
