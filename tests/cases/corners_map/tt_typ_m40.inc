* corner tt_typ_m40 (test case of scripts/corner_map.py: a corner file of the 45-corner naming)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp -40
