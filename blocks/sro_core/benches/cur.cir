* SRO average supply-current bench
* One DUT with the same quench and 4.5 GHz input as env.cir; averages the VDD current and the
* quench-source current over the last nav whole quench periods.
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@
.include @CORNER@
.include @DUT@
* quench periods simulated (from the DC point at the top, see stimulus.inc), and the last nav whole periods
* averaged: the first period's average is within 0.04 % of a later one's (fixture at tt_typ_typ_27)
.param nq=2
.param nav=2
@STIM@
.param ta0={(nq-nav)*tq}
.csparam ta0={ta0}

VDDA vdda 0 {vdd}
XIqA qsa bench_quench
* 0 V ammeter in series with the quench source
VqA qsa qa 0
VrpA rfpa 0 SIN({vcm} {vin/2} {fin_c} 0 0 0)
VrnA rfna 0 SIN({vcm} {vin/2} {fin_c} 0 0 180)
XA @DUT VDD=vdda VSS=0 outp=outpa outn=outna rfp=rfpa rfn=rfna q=qa trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
.options method=trap klu
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
* averages over the last nav whole quench periods
meas tran idda avg i(VDDA) from=$&ta0 to=$&tpe
meas tran iqa avg i(VqA) from=$&ta0 to=$&tpe
* VDD current during the hold (tail nearly off: input pair + leakage)
let th1 = tc0 + tq_fall_s + 1n
let th2 = tm0 - 1n
meas tran iddh avg i(VDDA) from=$&th1 to=$&th2
meas tran iddpk min i(VDDA) from=$&tc0 to=$&tpe
let idd = -idda
let itot = idd + iqa
let iddhold = -iddh
let iddpeak = -iddpk
let ptot = itot*vdd_v
echo MEAS idd_avg_a $&idd
echo MEAS iq_avg_a $&iqa
echo MEAS itot_avg_a $&itot
echo MEAS idd_hold_a $&iddhold
echo MEAS idd_peak_a $&iddpeak
echo MEAS ptot_w $&ptot
echo MEAS code $&code
.endc
.end
