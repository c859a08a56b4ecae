* SRO linear-mode check
* Three DUT instances at fin_c with the quench of stimulus.inc:
*   XA: vin (100 uV), XB: vin*lin_k (default 2x = 200 uV), XS: vin_sat (default 20 mV, drives
*   the SRO into its saturated (non-linear) mode; its envelope is the saturated amplitude).
* Linear mode: env(XB)/env(XA) ~ lin_k (compression_db ~ 0) and env(XA) well below env(XS).
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@
.include @CORNER@
.include @DUT@
* quench periods simulated (from the DC point at the top, see stimulus.inc); the last is measured
.param nq=1
@STIM@
.param lin_k=2
.param vin_sat=20m
.csparam lin_k={lin_k}

VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDS vdds 0 {vdd}
XIqA qa bench_quench
XIqB qb bench_quench
XIqS qs bench_quench
VrpA rfpa 0 SIN({vcm} {vin/2} {fin_c} 0 0 0)
VrnA rfna 0 SIN({vcm} {vin/2} {fin_c} 0 0 180)
VrpB rfpb 0 SIN({vcm} {lin_k*vin/2} {fin_c} 0 0 0)
VrnB rfnb 0 SIN({vcm} {lin_k*vin/2} {fin_c} 0 0 180)
VrpS rfps 0 SIN({vcm} {vin_sat/2} {fin_c} 0 0 0)
VrnS rfns 0 SIN({vcm} {vin_sat/2} {fin_c} 0 0 180)
XA @DUT VDD=vdda VSS=0 outp=outpa outn=outna rfp=rfpa rfn=rfna q=qa trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
XB @DUT VDD=vddb VSS=0 outp=outpb outn=outnb rfp=rfpb rfn=rfnb q=qb trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
XS @DUT VDD=vdds VSS=0 outp=outps outn=outns rfp=rfps rfn=rfns q=qs trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
.options method=trap klu
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let vda = v(outpa)-v(outna)
let vdb = v(outpb)-v(outnb)
let vds = v(outps)-v(outns)
meas tran amx max vda from=$&tm0 to=$&tstop
meas tran amn min vda from=$&tm0 to=$&tstop
meas tran bmx max vdb from=$&tm0 to=$&tstop
meas tran bmn min vdb from=$&tm0 to=$&tstop
meas tran smx max vds from=$&tm0 to=$&tstop
meas tran smn min vds from=$&tm0 to=$&tstop
let env_a = max(amx, -amn)
let env_b = max(bmx, -bmn)
let env_s = max(smx, -smn)
let compr = db(lin_k) - db(env_b/env_a)
let headroom = db(env_s/env_a)
echo MEAS env_vin_v $&env_a
echo MEAS env_linkvin_v $&env_b
echo MEAS env_sat_v $&env_s
echo MEAS compression_db $&compr
echo MEAS headroom_db $&headroom
echo MEAS code $&code
.endc
.end
