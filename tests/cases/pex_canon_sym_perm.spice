* pex_canon_sym_perm: pex_canon_sym.spice with nets renamed and elements reordered (same circuit).
.SUBCKT sym VSS B A
C8 u2 v2 0.3f
R1 v1 B 5
R2 x A 100
R3 B t3 10
R4 A t2 10
X$7 A x B VSS sg13_lv_nmos w=1e-06 l=1.3e-07
C1 t1 t3 0.1f
R5 A t3 10
R6 t1 B 10
R7 u2 v1 7
C2 t2 t1 0.1f
R8 A u1 5
R9 t2 B 10
R10 A t1 10
C3 t3 t2 0.1f
R11 B v2 5
R12 v2 u1 7
R13 u2 A 5
C4 u1 VSS 0.2f
C5 u1 v1 0.3f
C6 VSS u2 0.2f
C7 VSS x 1f
X$3 A x B VSS sg13_lv_nmos w=1e-06 l=1.3e-07
.ENDS sym
