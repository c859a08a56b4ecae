* pex_canon_a_perm: the circuit of pex_canon_a.spice as another kpex run could write it: other port
* order, other device ids and order, the unlabelled net called $7 with the bare name on the other
* finger's node, other .P<k>/.$<k> numbers, R/C cards in another order with other names, some
* terminals swapped, the same values in other notations.  Must give the same canonical text.
* loc X$9 2000 0
* loc X$2 1000 0
* loc X$5 0 9000
* loc X$11 5000 0
.SUBCKT cell q outp VSS rfn
X$5 outp.P7.MIM VSS.P4.Metal5 cap_cmim w=3.7u l=3.7u m=1
X$11 outp.P5.nSD rfn.P2.GatPoly VSS.P3.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13
+ ps=4.68e-06 pd=4.68e-06
X$9 outp.P9.nSD q.P4.GatPoly \$7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u
X$2 outp.P8.nSD q.P6.GatPoly \$7.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
Cx_1 VSS q 2.25e-15
Cx_2 outp.P8.nSD q.P6.GatPoly 0.125f
Cx_3 VSS \$7 0.5f
Cx_4 VSS outp.$4.Metal1 250a
Cx_5 outp.P5.nSD rfn.P2.GatPoly 0.03125f
Cx_6 outp.P9.nSD q.P4.GatPoly 0.126f
Cx_10 VSS outp 0.7f
Cx_7 VSS outp 1.5f
Cx_8 outp.P7.MIM VSS 0.00000875072f
Cx_9 \$7.P0.nSD VSS 0.5f
Rx_1 \$7.P0.nSD \$7 3.5
Rx_2 VSS.P3.nSD VSS 12.25
Rx_3 VSS.P4.Metal5 VSS 0.3
Rx_4 rfn rfn.P2.GatPoly 55.5
Rx_5 q.P4.GatPoly q 40.1
Rx_6 q q.P6.GatPoly 40.1
Rx_7 outp.P7.MIM outp 0.75
Rx_8 outp.$4.Metal1 outp.P5.nSD 12.75
Rx_9 outp.P9.nSD outp.$4.Metal1 10.5
Rx_10 outp.P8.nSD outp.$4.Metal1 10.5
Rx_11 outp.$4.Metal1 outp 1.25
.ENDS cell
