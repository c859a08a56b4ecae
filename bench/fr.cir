* SRO free-running frequency bench (DC tail current, tiny differential kick)
* placeholders filled by run_bench.py: @CORNER@ @DUT@ @XPARAMS@ @STIM@ (vdd, vcm from there; the quench is unused)
.include @CORNER@
.include @DUT@
@STIM@
* DC current into q (tail = mirror ratio x iq_dc)
.param iq_dc=40u
.param fr_tstop=40n
.param tskip=18n
.param nper=60
VDD vdd 0 {vdd}
Iq 0 q DC {iq_dc}
Vrp rfp 0 {vcm}
Vrn rfn 0 {vcm}
* differential kick: 20 uA triangle, 0.1 ns
Ikp 0 outp PWL(0 0 0.05n 20u 0.1n 0)
Ikn outn 0 PWL(0 0 0.05n 20u 0.1n 0)
X1 vdd 0 outp outn rfp rfn q sro_core @XPARAMS@
.csparam fr_tstop={fr_tstop}
.csparam tskip={tskip}
.csparam nper={nper}
.options method=trap
.control
set num_threads=1
* fixed step and max step 2 ps (5 ps under-reads f0 by about 0.1 %)
tran 2p $&fr_tstop 0 2p
let vd = v(outp)-v(outn)
let np1 = $&nper + 1
meas tran ta when vd=0 rise=1 td=$&tskip
meas tran tb when vd=0 rise=$&np1 td=$&tskip
let f0 = $&nper/(tb-ta)
meas tran vdmax max vd from=$&tskip to=$&fr_tstop
meas tran vdmin min vd from=$&tskip to=$&fr_tstop
let amp = (vdmax-vdmin)/2
meas tran itail avg i(VDD) from=$&tskip to=$&fr_tstop
let idd = -itail
echo MEAS f0_hz $&f0
echo MEAS amp_diff_v $&amp
echo MEAS idd_a $&idd
.endc
.end
