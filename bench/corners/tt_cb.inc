* corner tt_cb: f0 check: mos_tt, cap_bcs, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_typ
.temp 27
.param corner_temp=27
