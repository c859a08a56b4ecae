* pex_canon_wl: nets that colour refinement cannot tell apart although they are NOT symmetric:
* a ring of six nets and two rings of three, every net tied to A by 10 ohm and to its two ring
* neighbours by 0.1f (all twelve nets look alike to refinement).  Only the search over all of them
* gives an order-independent text.  Fixture for tests/test_pex_canonical.py.
.SUBCKT wl A
R1 A h1 10
R2 A h2 10
R3 A h3 10
R4 A h4 10
R5 A h5 10
R6 A h6 10
R7 A s1 10
R8 A s2 10
R9 A s3 10
R10 A t1 10
R11 A t2 10
R12 A t3 10
C1 h1 h2 0.1f
C2 h2 h3 0.1f
C3 h3 h4 0.1f
C4 h4 h5 0.1f
C5 h5 h6 0.1f
C6 h6 h1 0.1f
C7 s1 s2 0.1f
C8 s2 s3 0.1f
C9 s3 s1 0.1f
C10 t1 t2 0.1f
C11 t2 t3 0.1f
C12 t3 t1 0.1f
.ENDS wl
