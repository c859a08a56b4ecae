* SRO average supply-current bench
* One DUT with the same quench and 4.5 GHz input as env.cir; averages the VDD current and the
* quench-source current over the last nav whole quench periods.
* placeholders filled by run_bench.py: @CORNER@ @DUT@ @XPARAMS@ @STIM@
.include @CORNER@
.include @DUT@
@STIM@

VDDA vdda 0 {vdd}
IqA 0 qsa PULSE({kq*iq_min} {kq*iq_pk} {tq_hold} {tq_rise} {tq_fall} 1p {tq})
* 0 V ammeter in series with the quench source
VqA qsa qa 0
VrpA rfpa 0 SIN({vcm} {vin/2} {fin_c} 0 0 0)
VrnA rfna 0 SIN({vcm} {vin/2} {fin_c} 0 0 180)
XA vdda 0 outpa outna rfpa rfna qa sro_core @XPARAMS@
.options method=trap
.control
set num_threads=1
tran 5p $&tstop 0 5p
* averages over the last nav whole quench periods
meas tran idda avg i(VDDA) from=$&ta0 to=$&tstop
meas tran iqa avg i(VqA) from=$&ta0 to=$&tstop
* VDD current during the hold (tail nearly off: input pair + leakage)
let th1 = tc0 + 1n
let th2 = tm0 - 1n
meas tran iddh avg i(VDDA) from=$&th1 to=$&th2
meas tran iddpk min i(VDDA) from=$&tc0 to=$&tstop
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
.endc
.end
