* corner sf_bcs_m40: slow NMOS / fast PMOS, MIM -10 %, typical resistors, -40 C
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_sf
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_typ
.temp -40
