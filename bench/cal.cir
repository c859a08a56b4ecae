* SRO trim calibration predictor: the small-signal resonance for every trim code, in one run
* At the fr bench's DC bias (iq_dc into q), a differential AC current of 1 A (0.5 A into outp, 0.5 A out of outn)
* gives Z = v(outp)-v(outn); f of the |Z| peak (the zero of d|Z|/df, linear between the sweep's points) per
* code 0..31, the trim sources stepped by alter. The peak is a prediction only: the flow scales it by fr/AC
* measured at one code (scripts/run_benches.py --calibrate).
* placeholders filled by run_bench.py: @CORNER@ @DUT@ @XPARAMS@ @STIM@ (vdd, vcm, iq_dc, trim sources from there)
.include @CORNER@
.include @DUT@
.param nq=1
@STIM@
* sweep: cal_np points from cal_fstart to cal_fstop (linear)
.param cal_fstart=3.5g
.param cal_fstop=6g
.param cal_np=151
.csparam cal_fstart={cal_fstart}
.csparam cal_fstop={cal_fstop}
.csparam cal_np={cal_np}
VDD vdd 0 {vdd}
Iq 0 q DC {iq_dc}
Vrp rfp 0 {vcm}
Vrn rfn 0 {vcm}
Iacp 0 outp DC 0 AC 0.5
Iacn outn 0 DC 0 AC 0.5
X1 vdd 0 outp outn rfp rfn q trim0 trim1 trim2 trim3 trim4 sro_core @XPARAMS@
.options method=trap klu
.control
set num_threads=1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot const
  let vb0 = vdd_v*($k - 2*floor($k/2))
  let vb1 = vdd_v*(floor($k/2) - 2*floor($k/4))
  let vb2 = vdd_v*(floor($k/4) - 2*floor($k/8))
  let vb3 = vdd_v*(floor($k/8) - 2*floor($k/16))
  let vb4 = vdd_v*(floor($k/16) - 2*floor($k/32))
  alter @vtrim0[dc] = $&vb0
  alter @vtrim1[dc] = $&vb1
  alter @vtrim2[dc] = $&vb2
  alter @vtrim3[dc] = $&vb3
  alter @vtrim4[dc] = $&vb4
  ac lin $&cal_np $&cal_fstart $&cal_fstop
  let zm = mag(v(outp)-v(outn))
  let dz = deriv(zm)
  meas ac fpk when dz=0 fall=1
  echo MEAS fac_c$k $&fpk
  destroy $curplot
end
.endc
.end
