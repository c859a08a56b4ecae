* primitives: DC bench. Every drawn device at its own bias, one operating point.
* NMOS: gate and drain at v_bias, source and substrate (VSS) at 0. PMOS: source and n-well at vdd, gate and drain
* at vdd - v_bias, so |Vgs| = |Vds| = v_bias. rppd and the two-level cell: v_r across, terminal b and the substrate
* at 0. The n-well tap rings at vdd.
* MEAS nmos_id_<size> / pmos_id_<size>: drain current (A; into the NMOS drain, out of the PMOS drain);
* MEAS rppd_r_<size>, rpair_r: resistance (Ohm) = v_r over the current; MEAS ig_sum: the sum of |gate current| (A).
* placeholders filled by flow/bench.py: @CORNER@ @DUT@ @STIM@
.include @CORNER@
.include @DUT@
@STIM@
.csparam f_cg={f_cg}
VDD vdd 0 {vdd}
Vnd_min nmos_min_d 0 {v_bias}
Vng_min nmos_min_g 0 {v_bias}
Vns_min nmos_min_s 0 0
Vnd_typ nmos_typ_d 0 {v_bias}
Vng_typ nmos_typ_g 0 {v_bias}
Vns_typ nmos_typ_s 0 0
Vnd_max nmos_max_d 0 {v_bias}
Vng_max nmos_max_g 0 {v_bias}
Vns_max nmos_max_s 0 0
Vpd_min pmos_min_d 0 {vdd-v_bias}
Vpg_min pmos_min_g 0 {vdd-v_bias}
Vps_min pmos_min_s 0 {vdd}
Vpb_min pmos_min_b 0 {vdd}
Vpd_typ pmos_typ_d 0 {vdd-v_bias}
Vpg_typ pmos_typ_g 0 {vdd-v_bias}
Vps_typ pmos_typ_s 0 {vdd}
Vpb_typ pmos_typ_b 0 {vdd}
Vpd_max pmos_max_d 0 {vdd-v_bias}
Vpg_max pmos_max_g 0 {vdd-v_bias}
Vps_max pmos_max_s 0 {vdd}
Vpb_max pmos_max_b 0 {vdd}
Vra_min rppd_min_a 0 {v_r}
Vrb_min rppd_min_b 0 0
Vra_typ rppd_typ_a 0 {v_r}
Vrb_typ rppd_typ_b 0 0
Vra_max rppd_max_a 0 {v_r}
Vrb_max rppd_max_b 0 0
Vrpa rpair_a 0 {v_r}
Vrpb rpair_b 0 0
Vnt_min ntap_min 0 {vdd}
Vnt_typ ntap_typ 0 {vdd}
Vnt_max ntap_max 0 {vdd}
X1 @DUT VSS=0 nmos_min_d=nmos_min_d nmos_min_g=nmos_min_g nmos_min_s=nmos_min_s nmos_typ_d=nmos_typ_d nmos_typ_g=nmos_typ_g nmos_typ_s=nmos_typ_s nmos_max_d=nmos_max_d nmos_max_g=nmos_max_g nmos_max_s=nmos_max_s pmos_min_d=pmos_min_d pmos_min_g=pmos_min_g pmos_min_s=pmos_min_s pmos_min_b=pmos_min_b pmos_typ_d=pmos_typ_d pmos_typ_g=pmos_typ_g pmos_typ_s=pmos_typ_s pmos_typ_b=pmos_typ_b pmos_max_d=pmos_max_d pmos_max_g=pmos_max_g pmos_max_s=pmos_max_s pmos_max_b=pmos_max_b rppd_min_a=rppd_min_a rppd_min_b=rppd_min_b rppd_typ_a=rppd_typ_a rppd_typ_b=rppd_typ_b rppd_max_a=rppd_max_a rppd_max_b=rppd_max_b rpair_a=rpair_a rpair_b=rpair_b ntap_min=ntap_min ntap_typ=ntap_typ ntap_max=ntap_max
.control
set num_threads=1
op
let x = -i(vnd_min)
echo MEAS nmos_id_min $&x
let x = -i(vnd_typ)
echo MEAS nmos_id_typ $&x
let x = -i(vnd_max)
echo MEAS nmos_id_max $&x
let x = i(vpd_min)
echo MEAS pmos_id_min $&x
let x = i(vpd_typ)
echo MEAS pmos_id_typ $&x
let x = i(vpd_max)
echo MEAS pmos_id_max $&x
let x = v(rppd_min_a)/(-i(vra_min))
echo MEAS rppd_r_min $&x
let x = v(rppd_typ_a)/(-i(vra_typ))
echo MEAS rppd_r_typ $&x
let x = v(rppd_max_a)/(-i(vra_max))
echo MEAS rppd_r_max $&x
let x = v(rpair_a)/(-i(vrpa))
echo MEAS rpair_r $&x
let x = abs(i(vng_min)) + abs(i(vpg_min)) + abs(i(vng_typ)) + abs(i(vpg_typ)) + abs(i(vng_max)) + abs(i(vpg_max))
echo MEAS ig_sum $&x
.endc
.end
