* corner ff_bcs_m40 (test case of scripts/corner_map.py: a corner file of the 45-corner naming)
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp -40
