* corner ss: slow MOS, MIM +10 %, hot
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85
