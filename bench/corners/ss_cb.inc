* corner ss_cb: f0 worst high-f cross: mos_ss, cap_bcs, 85 C
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_typ
.temp 85
.param corner_temp=85
