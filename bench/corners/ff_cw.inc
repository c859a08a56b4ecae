* corner ff_cw: f0 worst low-f cross: mos_ff, cap_wcs, -40 C
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_typ
.temp -40
.param corner_temp=-40
