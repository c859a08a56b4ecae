* sro_core -- hand-sized super-regenerative oscillator core, IHP SG13G2, 1.2 V sg13_lv_nmos
* Ports (fixed order): VDD VSS outp outn rfp rfn q
*   q   : quench CURRENT input (into the diode M4; tail M3 = 4 x M4)
*   rfp/rfn : gates of the input pair (DC common mode + RF from the bench / LNA)
* Tank: two single-ended spirals VDD->outp, VDD->outn, each a lumped series L-R with Csub/2 at
*   each port to VSS (Lind, Rind at 4.5 GHz and 27 C, Csub = total oxide cap per spiral; tcr =
*   optional linear temperature coefficient of Rind, 0 = lead's fixed model), plus a
*   differential MIM cap between outp and outn, split into two antiparallel halves (top plate
*   alternately on outp and outn, so each side sees the same bottom-plate parasitic).
* Defaults are the hand-sized design; every value is a subckt parameter so a bench can override
* it (e.g. the lead's geometry-derived Lind/Rind/Csub). Device card for LVS (CDL):
*   MN d g s b sg13_lv_nmos W=.. L=.. ng=.. m=1 ; C top bot cap_cmim w=.. l=.. m=1
.subckt sro_core VDD VSS outp outn rfp rfn q
+ Lind=5n Rind=13.5 Csub=65f tcr=0
+ w12=60u ng12=30 l12=0.13u
+ w3=16u l3=0.5u ng3=8 w4=4u l4=0.5u ng4=2
+ w56=2u l56=0.13u ng56=1
+ cmw=3.41u cml=3.41u
* spiral 1: VDD -> outp
L1 VDD n1 {Lind}
R1 n1 outp {Rind} tc1={tcr}
C1a VDD VSS {Csub/2}
C1b outp VSS {Csub/2}
* spiral 2: VDD -> outn
L2 VDD n2 {Lind}
R2 n2 outn {Rind} tc1={tcr}
C2a VDD VSS {Csub/2}
C2b outn VSS {Csub/2}
* differential tank MIM (2 x cmw x cml, antiparallel)
XC1 outp outn cap_cmim w={cmw} l={cml} m=1
XC2 outn outp cap_cmim w={cmw} l={cml} m=1
* cross-coupled pair
XM1 outp outn tail VSS sg13_lv_nmos w={w12} l={l12} ng={ng12} m=1
XM2 outn outp tail VSS sg13_lv_nmos w={w12} l={l12} ng={ng12} m=1
* tail and quench mirror (ratio w3/w4 = 4)
XM3 tail q VSS VSS sg13_lv_nmos w={w3} l={l3} ng={ng3} m=1
XM4 q q VSS VSS sg13_lv_nmos w={w4} l={l4} ng={ng4} m=1
* RF input pair (current injection into the tank)
XM5 outn rfp VSS VSS sg13_lv_nmos w={w56} l={l56} ng={ng56} m=1
XM6 outp rfn VSS VSS sg13_lv_nmos w={w56} l={l56} ng={ng56} m=1
.ends sro_core
