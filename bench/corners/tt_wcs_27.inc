* corner tt_wcs_27: typical MOS, MIM +10 %, typical resistors, 27 C
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_typ
.temp 27
