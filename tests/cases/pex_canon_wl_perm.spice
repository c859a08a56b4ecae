* pex_canon_wl_perm: pex_canon_wl.spice with nets renamed, elements reordered and terminals
* swapped (same circuit).
.SUBCKT wl A
Cx9 k11 k2 0.1f
Cx1 k12 k1 0.1f
Rx2 k1 A 10
Cx3 k4 k10 0.1f
Rx4 k10 A 10
Cx5 k6 k11 0.1f
Rx6 k11 A 10
Cx7 k3 k12 0.1f
Rx8 k12 A 10
Rx10 k2 A 10
Cx11 k7 k3 0.1f
Rx12 k3 A 10
Cx13 k8 k4 0.1f
Rx14 k4 A 10
Cx15 k9 k5 0.1f
Rx16 k5 A 10
Cx17 k2 k6 0.1f
Rx18 k6 A 10
Cx19 k5 k7 0.1f
Rx20 k7 A 10
Cx21 k10 k8 0.1f
Rx22 k8 A 10
Cx23 k1 k9 0.1f
Rx24 k9 A 10
.ENDS wl
