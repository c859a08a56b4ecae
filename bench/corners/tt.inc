* corner tt: typical, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param corner_temp=27
