* SRO tank Q at every trim code (AC), in one run
* The pair off (no current into q): the tank is the spirals, the trim bank and the devices' capacitance and
* loss. A differential AC current of 1 A (0.5 A into outp, 0.5 A out of outn) gives Z = v(outp)-v(outn); per
* code 0..31: f of the |Z| peak, the peak |Z| (Ohm, differential) and Q = f_peak / (-3 dB bandwidth), the two
* -3 dB points found on either side of the peak (linear between the sweep's points).
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@ (vdd, vcm, trim sources from there)
.include @CORNER@
.include @DUT@
.param nq=1
@STIM@
.param qt_fstart=2.5g
.param qt_fstop=7g
.param qt_np=901
.csparam qt_fstart={qt_fstart}
.csparam qt_fstop={qt_fstop}
.csparam qt_np={qt_np}
VDD vdd 0 {vdd}
Iq 0 q DC 0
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
  ac lin $&qt_np $&qt_fstart $&qt_fstop
  let zm = mag(v(outp)-v(outn))
  meas ac zpk max zm
  meas ac fpk max_at zm
  let z3 = zpk/sqrt(2)
  meas ac f1 when zm=$&z3 rise=1
  meas ac f2 when zm=$&z3 fall=1
  let q = fpk/(f2-f1)
  echo MEAS qt_f_c$k $&fpk
  echo MEAS qt_z_c$k $&zpk
  echo MEAS qt_q_c$k $&q
  destroy $curplot
end
.endc
.end
