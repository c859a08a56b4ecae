* SRO trim calibration predictor: the small-signal resonance for every trim code, in one run
* At the fr bench's DC bias (iq_dc into q), a differential AC current of 1 A (0.5 A into outp, 0.5 A out of outn)
* gives Z = v(outp)-v(outn); f of the |Z| peak (the zero of d|Z|/df, linear between the sweep's points) per
* code 0..31, the trim sources stepped by alter. The peak is a prediction only: the flow scales it by fr/AC
* measured at one code (calibrate.py).
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@ (vdd, vcm, iq_dc, trim sources from there)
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
X1 @DUT VDD=vdd VSS=0 outp=outp outn=outn rfp=rfp rfn=rfn q=q trim0=trim0 trim1=trim1 trim2=trim2 trim3=trim3 trim4=trim4
.options method=trap klu
.control
set num_threads=1
foreach k @CODES@
  setplot const
@SETCODE@
  ac lin $&cal_np $&cal_fstart $&cal_fstop
  let zm = mag(v(outp)-v(outn))
  let dz = deriv(zm)
  meas ac fpk when dz=0 fall=1
  echo MEAS fac_c$k $&fpk
  destroy $curplot
end
.endc
.end
