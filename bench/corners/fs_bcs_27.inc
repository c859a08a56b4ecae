* corner fs_bcs_27: fast NMOS / slow PMOS, MIM -10 %, typical resistors, 27 C
* (the sections and the temperature are the lines below; bench/run_bench.py takes the quench's corner_temp from .temp)
.lib cornerMOSlv.lib mos_fs
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_typ
.temp 27
