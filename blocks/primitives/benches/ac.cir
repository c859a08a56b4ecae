* primitives: gate-capacitance bench. The DC bias of benches/dc.cir; one MOSFET's gate at a time gets an AC volt
* at f_cg, every other terminal at AC ground: its gate capacitance is -imag(i_gate) / (2 pi f_cg) (F).
* MEAS nmos_cg_<size> / pmos_cg_<size>: that capacitance (F).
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
alter @vng_min[acmag] = 1
ac lin 1 $&f_cg $&f_cg
let x = -imag(i(vng_min))/(2*pi*$&f_cg)
echo MEAS nmos_cg_min $&x
alter @vng_min[acmag] = 0
destroy $curplot
alter @vng_typ[acmag] = 1
ac lin 1 $&f_cg $&f_cg
let x = -imag(i(vng_typ))/(2*pi*$&f_cg)
echo MEAS nmos_cg_typ $&x
alter @vng_typ[acmag] = 0
destroy $curplot
alter @vng_max[acmag] = 1
ac lin 1 $&f_cg $&f_cg
let x = -imag(i(vng_max))/(2*pi*$&f_cg)
echo MEAS nmos_cg_max $&x
alter @vng_max[acmag] = 0
destroy $curplot
alter @vpg_min[acmag] = 1
ac lin 1 $&f_cg $&f_cg
let x = -imag(i(vpg_min))/(2*pi*$&f_cg)
echo MEAS pmos_cg_min $&x
alter @vpg_min[acmag] = 0
destroy $curplot
alter @vpg_typ[acmag] = 1
ac lin 1 $&f_cg $&f_cg
let x = -imag(i(vpg_typ))/(2*pi*$&f_cg)
echo MEAS pmos_cg_typ $&x
alter @vpg_typ[acmag] = 0
destroy $curplot
alter @vpg_max[acmag] = 1
ac lin 1 $&f_cg $&f_cg
let x = -imag(i(vpg_max))/(2*pi*$&f_cg)
echo MEAS pmos_cg_max $&x
alter @vpg_max[acmag] = 0
destroy $curplot
.endc
.end
