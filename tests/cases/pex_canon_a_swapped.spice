* pex_canon_a_swapped: pex_canon_a.spice with the two fingers' locations swapped: the finger with
* 0.126f gate-drain C is now the left one.  Must give a different canonical text (order by location).
* Two fingers X$1/X$2 of one transistor with the same nets and sizes but different R/C, a third
* device, a MIM cap, the unlabelled net $3 whose node X$1's source carries the bare name, two C
* cards in parallel.
* Device locations (x y in nm) as kpex's LVS database would give them:
* loc X$1 2000 0
* loc X$2 1000 0
* loc X$3 5000 0
* loc X$4 0 9000
.SUBCKT cell rfn VSS outp q
X$1 outp.P0.nSD q.P0.GatPoly \$3 VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 outp.P1.nSD q.P1.GatPoly \$3.P1.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$3 outp.P2.nSD rfn.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13
+ ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
X$4 outp.P3.MIM VSS.P1.Metal5 cap_cmim w=3.7e-06 l=3.7e-06 m=1
Rred_1 outp outp.$1.Metal1 1.25
Rred_2 outp.$1.Metal1 outp.P0.nSD 10.5
Rred_3 outp.$1.Metal1 outp.P1.nSD 10.5
Rred_4 outp.$1.Metal1 outp.P2.nSD 12.75
Rred_5 outp outp.P3.MIM 0.75
Rred_6 q q.P0.GatPoly 40.1
Rred_7 q q.P1.GatPoly 40.1
Rred_8 rfn rfn.P0.GatPoly 55.5
Rred_9 VSS VSS.P0.nSD 12.25
Rred_10 VSS VSS.P1.Metal5 0.3
Rred_11 \$3 \$3.P1.nSD 3.5
Cred_1 outp VSS 1.5f
Cred_10 outp VSS 0.7f
Cred_2 outp.$1.Metal1 VSS 0.25f
Cred_3 q.P0.GatPoly outp.P0.nSD 0.125f
Cred_4 q.P1.GatPoly outp.P1.nSD 0.126f
Cred_5 \$3 VSS 0.5f
Cred_6 \$3.P1.nSD VSS 0.5f
Cred_7 rfn.P0.GatPoly outp.P2.nSD 0.03125f
Cred_8 q VSS 2.25f
Cred_9 outp.P3.MIM VSS 8.75072e-06f
.ENDS cell
