* TEST FIXTURE, NOT A DESIGN VIEW (issue 7, bench development only; never used by the flow).
* A stand-in for the 12-port sro_core with its 5-bit trim, made before the generator delivers it:
* the current extracted core (build/pex/sro_pex.spice, cell sro_core_pex, 7 ports) plus
*   - a switched-capacitor bank: bit k puts an ideal capacitor of 2^k * cs_trim from outp and one from outn to
*     the drain of a kit sg13_lv_nmos switch (W = 2^k * ws_trim, L 0.13 um) to VSS, gate trim<k> (so 2^k * cs_trim / 2
*     between outp and outn when on); f0 falls as the code rises. (ngspice's ideal S switch stays open in .ac and
*     a behavioural switch made the transient's Newton steps 2.5x dearer, so the switches are kit devices);
*   - an ideal shunt inductor lsh_trim between outp and outn that lifts the tank so that mid code (16) sits
*     near 4.5 GHz at tt, as the real bank is to do.
* Ideal parts: this file is a bench fixture, not a signed-off block. Run it as
*   --dut tests/cases/trim_fixture_pex.spice --wrap sro_core_trimfix
* The include below is relative to this file (ngspice resolves it so): build `make views pex` first.
.include ../../build/pex/sro_pex.spice
.subckt sro_core_trimfix VDD VSS outp outn rfp rfn q trim0 trim1 trim2 trim3 trim4 cs_trim=4f ws_trim=1.5u lsh_trim=29n
Xcore VDD VSS outp outn rfp rfn q sro_core_pex
Lsh outp outn {lsh_trim}
Cp0 outp ap0 {1*cs_trim}
Cn0 outn an0 {1*cs_trim}
Xp0 ap0 trim0 VSS VSS sg13_lv_nmos w={1*ws_trim} l=0.13u ng=1
Xn0 an0 trim0 VSS VSS sg13_lv_nmos w={1*ws_trim} l=0.13u ng=1
Cp1 outp ap1 {2*cs_trim}
Cn1 outn an1 {2*cs_trim}
Xp1 ap1 trim1 VSS VSS sg13_lv_nmos w={2*ws_trim} l=0.13u ng=1
Xn1 an1 trim1 VSS VSS sg13_lv_nmos w={2*ws_trim} l=0.13u ng=1
Cp2 outp ap2 {4*cs_trim}
Cn2 outn an2 {4*cs_trim}
Xp2 ap2 trim2 VSS VSS sg13_lv_nmos w={4*ws_trim} l=0.13u ng=2
Xn2 an2 trim2 VSS VSS sg13_lv_nmos w={4*ws_trim} l=0.13u ng=2
Cp3 outp ap3 {8*cs_trim}
Cn3 outn an3 {8*cs_trim}
Xp3 ap3 trim3 VSS VSS sg13_lv_nmos w={8*ws_trim} l=0.13u ng=4
Xn3 an3 trim3 VSS VSS sg13_lv_nmos w={8*ws_trim} l=0.13u ng=4
Cp4 outp ap4 {16*cs_trim}
Cn4 outn an4 {16*cs_trim}
Xp4 ap4 trim4 VSS VSS sg13_lv_nmos w={16*ws_trim} l=0.13u ng=8
Xn4 an4 trim4 VSS VSS sg13_lv_nmos w={16*ws_trim} l=0.13u ng=8
.ends sro_core_trimfix
