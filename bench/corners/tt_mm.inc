* corner tt_mm: typical with the kit's LOCAL MISMATCH models (Monte Carlo, bench/mc.cir)
* mos_tt_mismatch: every sg13_lv_nmos/pmos instance draws agauss() delvto, factuo (sigma / sqrt(W L)),
*   w (4 nm) and l (2 nm) with its default mm_ok=1; cap_typ_mismatch: every cap_cmim draws its
*   area factor (1 % / sqrt(W L in um^2)). Draws are made per instance when the netlist is parsed, in netlist
*   order (signoff/pex.py writes the extracted netlist in a canonical order); they are reproducible only with
*   '.option seed=N' in the deck (run_bench.py --seed N); 'set rndseed' in .spiceinit is not (checked).
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ
.temp 27
