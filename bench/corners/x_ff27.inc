* corner x_ff27: diagnostic: the ff sections at room temperature (process apart from temperature)
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp 27
