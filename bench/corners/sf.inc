* corner sf: cross: mos_sf, cap_typ, res_typ, 27 C
.lib cornerMOSlv.lib mos_sf
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param corner_temp=27
