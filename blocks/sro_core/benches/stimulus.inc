* Common stimulus / quench parameters of the sro_core benches (inlined by flow/bench.py at @STIM@).
* Override any .param line with --set name=value.
* flow/bench.py writes the conditions (the corner's supply as vdd; spec.tsv cond rows fin_c, fin_lo, fin_hi, vin)
* and the corner's temperature (corner_temp) as .param lines just above this text.
* Input: rfp = vcm + vin/2 sin, rfn = vcm - vin/2 sin (vin = peak differential).
.param vcm=0.5
* Time step of every transient (fixed step = max step; trap). 5 ps is not converged: trap's frequency warping,
* about (w h)^2/12, shifts f0 by 0.16 % at 5 ps (env gain +0.46 dB, FM-to-AM +1.25 dB from 5 ps to 2 ps).
.param tstep=2p
* Trim code c = sum trim_k 2^k (the declaration's [code]: bits, mid code): trim_k at vdd switches bit k's
* capacitance on, so f0 falls as the code rises. Bench-only ideal DC sources on the nets trim0.. (every DUT instance
* of a deck shares them), written at the next line from the declaration (flow/bench.py). --set code=N; cal.cir
* and qtank.cir step the code themselves (@CODES@, @SETCODE@).
@CODE@
* DC current into q of the free-running benches (fr, cal): tail = mirror ratio x iq_dc
.param iq_dc=80u
* Quench: a sawtooth current into q, per period tq = tq_fall + tq_hold + tq_rise + 1 ps: a sharp drop from iq_pk
* to iq_min in tq_fall, a hold at iq_min for tq_hold (the oscillation of the previous period dies: about 87 dB),
* a linear rise back to iq_pk in tq_rise (regeneration), a 1 ps top (ngspice PULSE reads PW=0 as 'as long as
* possible'): 20 ns, 50 MHz. The one definition is the subcircuit bench_quench below (an ideal source: bench only).
* The run starts at the DC point at the top (iq_pk), so the first period begins with a drop like every later
* one: its hold starts from the quench node's state after a drop, not from the DC point at iq_min (which left
* the first period's average current 2.7 % below the steady periods'); the envelope peaks during the next drop,
* so every run ends tq_fall after its last whole period.
.param iq_min=0.5u
.param iq_pk=80u
* q_ptat=1: iq_min and iq_pk scale with absolute temperature (PTAT, x T/300.15 K), as the
* quench generator is to deliver; q_ptat=0: constant quench currents.
.param q_ptat=1
.param kq={1 + q_ptat*((corner_temp+273.15)/300.15 - 1)}
.param tq_hold=9n
.param tq_rise=10n
.param tq_fall=1n
* The number of quench periods simulated (nq) is set by each deck on a '.param nq=' line above @STIM@; the
* last whole period is measured. The 9 ns hold damps the previous period by about 87 dB, so the first period
* gives the envelope of a later one: env with nq=1 against nq=3, fixture at tt_typ_typ_27: gain -0.04 dB, FM-to-AM -0.07 dB,
* average current +0.04 %.
.param tq={tq_fall+tq_hold+tq_rise+1p}
* The bench quench: the sawtooth current from ground into its node (a deck writes `XIq<x> <node> bench_quench`).
.subckt bench_quench q
I1 0 q PULSE({kq*iq_pk} {kq*iq_min} 0 {tq_fall} {tq_rise} {tq_hold} {tq})
.ends bench_quench
* tc0: start of the last whole period; tm0: start of its ramp; tpe: its end; tstop: end of the run (after the drop)
.param tc0={(nq-1)*tq}
.param tm0={tc0+tq_fall+tq_hold}
.param tpe={nq*tq}
.param tstop={tpe+tq_fall}
.csparam tstop={tstop}
.csparam tm0={tm0}
.csparam tc0={tc0}
.csparam tpe={tpe}
.csparam vin={vin}
.csparam fin_c_hz={fin_c}
.csparam fin_lo_hz={fin_lo}
.csparam fin_hi_hz={fin_hi}
.csparam vdd_v={vdd}
.csparam tq={tq}
.csparam tq_fall_s={tq_fall}
.csparam tstep={tstep}
.csparam code={code}

