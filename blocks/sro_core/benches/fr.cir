* SRO free-running frequency bench (DC tail current, tiny differential kick)
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@ (vdd, vcm, iq_dc, tstep, the trim code from
* there; the quench is unused: nq=1 only defines the quench timing that stimulus.inc computes)
.include @CORNER@
.include @DUT@
.param nq=1
@STIM@
* run length as counts: skip tskip, then f0 over nper periods (even); the run stops nper+2 periods of the lowest
* frequency it must measure (fr_fmin) after the skip. tskip 14n / nper 30 read f0 within 15 ppm of a 40 ns skip /
* 150 periods at the slowest start-up seen (mos_ss/cap_wcs/res_wcs 85 C, the lossiest tank; the table's corners are
* all res_typ), within 1 ppm at tt_typ_typ_27; f0_settle_ppm (the second half of the window against the first) shows it.
* At the 80 uA bias the oscillation builds faster: tskip 8n reads f0 within 5 ppm of 14n (tt_typ_typ_27 and ss_wcs_typ_85, code 16),
* and nper 20 within 2 ppm of 30 (ss_wcs_typ_85, code 13).
.param tskip=4n
.param nper=20
.param fr_fmin=3.5g
.param fr_tstop={tskip+(nper+2)/fr_fmin}
VDD vdd 0 {vdd}
Iq 0 q DC {iq_dc}
Vrp rfp 0 {vcm}
Vrn rfn 0 {vcm}
* differential kick: a fr_kick triangle, 0.1 ns. 2 mA (20 uA before the trim bank) starts the oscillation near its final
* amplitude, so a 4 ns skip reads f0 within 14 ppm of the 20 uA kick with an 8 ns skip (tt_typ_typ_27, ss_wcs_typ_85, ff_bcs_typ_m40).
.param fr_kick=2m
Ikp 0 outp PWL(0 0 0.05n {fr_kick} 0.1n 0)
Ikn outn 0 PWL(0 0 0.05n {fr_kick} 0.1n 0)
X1 @DUT VDD=vdd VSS=0 outp=outp outn=outn rfp=rfp rfn=rfn q=q trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
.csparam fr_tstop={fr_tstop}
.csparam tskip={tskip}
.csparam nper={nper}
.options method=trap klu
.control
set num_threads=1
* fixed step and max step tstep (2 ps; 5 ps under-reads f0 by about 0.16 %)
tran $&tstep $&fr_tstop 0 $&tstep
let vd = v(outp)-v(outn)
let np1 = $&nper + 1
meas tran ta when vd=0 rise=1 td=$&tskip
meas tran tb when vd=0 rise=$&np1 td=$&tskip
let f0 = $&nper/(tb-ta)
let nh1 = $&nper/2 + 1
meas tran tm when vd=0 rise=$&nh1 td=$&tskip
let settle = 1e6*((tm-ta)/(tb-tm) - 1)
meas tran vdmax max vd from=$&tskip to=$&fr_tstop
meas tran vdmin min vd from=$&tskip to=$&fr_tstop
let amp = (vdmax-vdmin)/2
meas tran itail avg i(VDD) from=$&tskip to=$&fr_tstop
let idd = -itail
echo MEAS f0_hz $&f0
echo MEAS amp_diff_v $&amp
echo MEAS idd_a $&idd
echo MEAS f0_settle_ppm $&settle
echo MEAS code $&code
.endc
.end
