* corner x_ss27: diagnostic: the ss sections at room temperature (process apart from temperature)
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 27
