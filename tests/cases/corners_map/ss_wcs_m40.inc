* corner ss_wcs_m40 (test case of scripts/corner_map.py: a corner file of the 45-corner naming)
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp -40
