* SRO mismatch Monte-Carlo bench (one DUT, one mismatch draw per run)
* One DUT instance XA with the env.cir quench and the 100 uV tone at fin_c. Two transients of the
* SAME circuit (same mismatch draw) in one ngspice run: 1) with the input tone (gain_db),
* 2) with the tone switched off by 'alter' (vin = 0: the envelope the mismatch alone builds from the
* common-mode quench kick, the self-start floor). Two instances would get two DIFFERENT draws.
* Use a mismatch corner (tt_typ_typ_27_mm); the draw is fixed by '.option seed' (@SEED@, flow/bench.py --seed).
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@ @SEED@
.include @CORNER@
.include @DUT@
* quench periods simulated (from the DC point at the top, see stimulus.inc); the last is measured. One period gives
* what three do (screen view, tt_typ_typ_27_mm seed 2, code 16: gain 51.276 / 51.265 dB, signal over the self-start floor
* 58.65 / 58.64 dB) in a third of the time: the 9 ns hold damps the previous period by about 87 dB.
.param nq=1
@STIM@
@SEED@
.csparam vcm_v={vcm}
.csparam fin_v={fin_c}

VDDA vdda 0 {vdd}
XIqA qsa bench_quench
VqA qsa qa 0
VrpA rfpa 0 SIN({vcm} {vin/2} {fin_c} 0 0 0)
VrnA rfna 0 SIN({vcm} {vin/2} {fin_c} 0 0 180)
XA @DUT VDD=vdda VSS=0 outp=outpa outn=outna rfp=rfpa rfn=rfna q=qa trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
.options method=trap klu
.control
set num_threads=1
* --- run 1: 100 uV tone ---
tran $&tstep $&tstop 0 $&tstep
let vda = v(outpa)-v(outna)
meas tran amx max vda from=$&tm0 to=$&tstop
meas tran amn min vda from=$&tm0 to=$&tstop
let tm2 = tm0 - 1n
meas tran rmx_end max vda from=$&tm2 to=$&tm0
meas tran rmn_end min vda from=$&tm2 to=$&tm0
let env_s = max(amx, -amn)
let env_r = max(rmx_end, -rmn_end)
let gain_db = db(env_s/vin)
let resid_db = db(env_r/env_s)
echo MEAS env_sig_v $&env_s
echo MEAS gain_db $&gain_db
echo MEAS resid_rel_db $&resid_db
* keep the run-1 envelope across the next tran (vectors belong to the tran1 plot)
set env_s_keep = "$&env_s"
* --- run 2: same circuit (same draw), tone off ---
alter @VrpA[sin] = [ $&vcm_v 0 $&fin_v 0 0 0 ]
alter @VrnA[sin] = [ $&vcm_v 0 $&fin_v 0 0 180 ]
tran $&tstep $&tstop 0 $&tstep
let vd0 = v(outpa)-v(outna)
meas tran zmx max vd0 from=$&tm0 to=$&tstop
meas tran zmn min vd0 from=$&tm0 to=$&tstop
let env_0 = max(zmx, -zmn)
* input-amplitude check of run 2 (must be 0)
meas tran vinz pp v(rfpa) from=$&tm0 to=$&tstop
let env_s2 = $env_s_keep
let selfstart_db = db(env_0/vin)
let sos_db = db(env_s2/env_0)
echo MEAS env_noin_v $&env_0
echo MEAS selfstart_db $&selfstart_db
echo MEAS sig_over_selfstart_db $&sos_db
echo MEAS vin_pp_run2_v $&vinz
echo MEAS code $&code
.endc
.end
