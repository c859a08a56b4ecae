* corner ff_wcs_85: fast MOS, MIM +10 %, typical resistors, 85 C
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_typ
.temp 85
