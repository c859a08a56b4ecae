* pex_canon_sym: a circuit with symmetries that colour refinement alone cannot break (no device
* locations): three identical branches A-m<i>-B coupled in a ring, two identical ladders A-u<i>-v<i>-B
* with crossed couplings, two identical devices in parallel.  Fixture for tests/test_pex_canonical.py.
.SUBCKT sym A B VSS
X$1 A g1 B VSS sg13_lv_nmos w=1e-06 l=1.3e-07
X$2 A g1 B VSS sg13_lv_nmos w=1e-06 l=1.3e-07
R1 A m1 10
R2 m1 B 10
R3 A m2 10
R4 m2 B 10
R5 A m3 10
R6 m3 B 10
C1 m1 m2 0.1f
C2 m2 m3 0.1f
C3 m3 m1 0.1f
R7 A u1 5
R8 u1 v1 7
R9 v1 B 5
R10 A u2 5
R11 u2 v2 7
R12 v2 B 5
C4 u1 v2 0.3f
C5 u2 v1 0.3f
C6 u1 VSS 0.2f
C7 u2 VSS 0.2f
R13 g1 A 100
C8 g1 VSS 1f
.ENDS sym
