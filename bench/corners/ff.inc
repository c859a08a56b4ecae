* corner ff: fast: mos_ff, cap_bcs (MIM -10%), res_bcs, -40 C
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp -40
.param corner_temp=-40
