* SRO envelope gain and FM-to-AM bench
* Three identical DUT instances run in one transient, each driven by its own
* 100 uV-peak differential CW tone: XA at fin_c (4.5 GHz), XL at fin_lo (4.25 GHz),
* XH at fin_hi (4.75 GHz). Each has its own ideal sawtooth quench current into q.
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@
.include @CORNER@
.include @DUT@
* quench periods simulated (from the DC point at the top, see stimulus.inc); the last is measured: one period
* gives the figures of a later one within 0.04 dB (gain), 0.07 dB (FM-to-AM) and 0.04 % (current), see stimulus.inc
.param nq=1
@STIM@

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd}
VDDH vddh 0 {vdd}
XIqA qsa bench_quench
XIqL qsl bench_quench
XIqH qsh bench_quench
* 0 V ammeters in series with the quench sources
VqA qsa qa 0
VqL qsl ql 0
VqH qsh qh 0
VrpA rfpa 0 SIN({vcm} {vin/2} {fin_c} 0 0 0)
VrnA rfna 0 SIN({vcm} {vin/2} {fin_c} 0 0 180)
VrpL rfpl 0 SIN({vcm} {vin/2} {fin_lo} 0 0 0)
VrnL rfnl 0 SIN({vcm} {vin/2} {fin_lo} 0 0 180)
VrpH rfph 0 SIN({vcm} {vin/2} {fin_hi} 0 0 0)
VrnH rfnh 0 SIN({vcm} {vin/2} {fin_hi} 0 0 180)
XA @DUT VDD=vdda VSS=0 outp=outpa outn=outna rfp=rfpa rfn=rfna q=qa trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
XL @DUT VDD=vddl VSS=0 outp=outpl outn=outnl rfp=rfpl rfn=rfnl q=ql trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
XH @DUT VDD=vddh VSS=0 outp=outph outn=outnh rfp=rfph rfn=rfnh q=qh trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
.options method=trap klu
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let vda = v(outpa)-v(outna)
let vdl = v(outpl)-v(outnl)
let vdh = v(outph)-v(outnh)
* envelope peak = max |vd| in the last quench period (it peaks at the end of the ramp)
meas tran amx max vda from=$&tm0 to=$&tstop
meas tran amn min vda from=$&tm0 to=$&tstop
meas tran lmx max vdl from=$&tm0 to=$&tstop
meas tran lmn min vdl from=$&tm0 to=$&tstop
meas tran hmx max vdh from=$&tm0 to=$&tstop
meas tran hmn min vdh from=$&tm0 to=$&tstop
* hang-over: residual |vd| in the last 1 ns of the hold (just before the ramp starts)
let tm2 = tm0 - 1n
meas tran rmx_end max vda from=$&tm2 to=$&tm0
meas tran rmn_end min vda from=$&tm2 to=$&tm0
let env_c = max(amx, -amn)
let env_lo = max(lmx, -lmn)
let env_hi = max(hmx, -hmn)
let env_mid = max(rmx_end, -rmn_end)
let gain_db = db(env_c/vin)
let gain_lo_db = db(env_lo/vin)
let gain_hi_db = db(env_hi/vin)
let fmam_db = db(env_c/max(env_lo, env_hi))
* supply current of instance A over the whole measured period (incl. quench source)
meas tran ida avg i(VDDA) from=$&tc0 to=$&tpe
meas tran iqa avg i(VqA) from=$&tc0 to=$&tpe
let itot = -ida + iqa
* oscillation frequency of A around its envelope peak (10 cycles ending near the drop)
let tf0 = tstop - 4n
meas tran tza when vda=0 rise=1 td=$&tf0
meas tran tzb when vda=0 rise=11 td=$&tf0
let fosc = 10/(tzb-tza)
echo MEAS env_c_v $&env_c
echo MEAS env_lo_v $&env_lo
echo MEAS env_hi_v $&env_hi
echo MEAS env_resid_v $&env_mid
let resid_db = db(env_mid/env_c)
echo MEAS resid_rel_db $&resid_db
echo MEAS f_osc_hz $&fosc
echo MEAS gain_db $&gain_db
echo MEAS gain_lo_db $&gain_lo_db
echo MEAS gain_hi_db $&gain_hi_db
echo MEAS fmam_db $&fmam_db
echo MEAS itot_a $&itot
* the tones of instances A, L, H as the deck set them (the cross-check ties each envelope to its tone)
echo MEAS fin_c_hz $&fin_c_hz
echo MEAS fin_lo_hz $&fin_lo_hz
echo MEAS fin_hi_hz $&fin_hi_hz
echo MEAS code $&code
.endc
.end
