* Common stimulus / quench parameters for the SRO benches (inlined by run_bench.py at @STIM@).
* Override any line with run_bench.py --set name=value.
* run_bench.py writes the spec's conditions (spec/spec.tsv cond rows: vdd, fin_c, fin_lo, fin_hi, vin) and the
* corner's temperature (corner_temp, from the corner file's .temp) as .param lines just above this text.
* Input: rfp = vcm + vin/2 sin, rfn = vcm - vin/2 sin (vin = peak differential).
.param vcm=0.5
* quench sawtooth into q (one period): hold iq_min for tq_hold (quench/damping),
* linear rise iq_min -> iq_pk over tq_rise (regeneration), sharp drop in tq_fall.
* period tq = tq_hold + tq_rise + tq_fall + 1 ps (1 ps flat top: ngspice PULSE reads PW=0 as 'as long
* as possible'); the first period starts from the DC point at iq_min
.param iq_min=0.5u
.param iq_pk=52u
* q_ptat=1: iq_min and iq_pk scale with absolute temperature (PTAT, x T/300.15 K), as the
* quench generator is to deliver; q_ptat=0: constant quench currents.
.param q_ptat=1
.param kq={1 + q_ptat*((corner_temp+273.15)/300.15 - 1)}
.param tq_hold=9n
.param tq_rise=10n
.param tq_fall=1n
* number of quench periods simulated; the last one is measured
.param nq=3
.param tq={tq_hold+tq_rise+tq_fall+1p}
.param tstop={nq*tq}
.param tc0={(nq-1)*tq}
* current bench: average over the last nav whole periods
.param nav=2
.param ta0={(nq-nav)*tq}
.param tm0={(nq-1)*tq+tq_hold}
.csparam tstop={tstop}
.csparam tm0={tm0}
.csparam tc0={tc0}
.csparam ta0={ta0}
.csparam vin={vin}
.csparam fin_c_hz={fin_c}
.csparam fin_lo_hz={fin_lo}
.csparam fin_hi_hz={fin_hi}
.csparam vdd_v={vdd}
.csparam tq={tq}

