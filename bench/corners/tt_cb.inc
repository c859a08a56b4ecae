* corner tt_cb: f0 against the MIM corner alone (MIM -10 %)
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_typ
.temp 27
