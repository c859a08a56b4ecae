# SRO core benches (ngspice 45, IHP SG13G2)

Benches for the super-regenerative oscillator core `sro_core`
(ports, in this order: `VDD VSS outp outn rfp rfn q trim0 trim1 trim2 trim3 trim4`; issue 7 added the 5-bit trim:
code c = sum trim_k 2^k, 0..31, trim_k at vdd switches bit k's capacitance on, so f0 falls as the code rises; mid
code 16). The same decks run on

* the hand-sized netlist `bench/sro_core_handsized.spice` (default; it predates the trim and has 7 ports, so the
  12-port decks no longer run on it: a record of the hand sizing),
* the generator output (`--dut build/sro/sro.spice`, same subckt and ports),
* an extracted netlist whose cell has other port order and a `sub!` port
  (`--dut X.spice --wrap CELL`: a wrapper `sro_core` is generated that connects by port name,
  `sub!`/`sub`/`gnd!`/`vsub` -> VSS).

All runs: `.options method=trap klu` (no gear; KLU gives the identical result 1.8x faster than the default
solver), fixed step and max step `tstep` = 2 ps in every transient (`tran $&tstep ... 0 $&tstep`; 5 ps is not
converged: trap's frequency warping, about (w h)^2/12, puts f0 0.16 % off and moves gain +0.46 dB and FM-to-AM
+1.25 dB from 5 to 2 ps), `set num_threads=1`, no random sources, run length fixed by a count of quench periods
(or of oscillation periods after a fixed skip). Every result is printed by ngspice itself as a line
`MEAS <name> <value>` (SI units); `run_bench.py` adds `MEAS bench`, `MEAS corner`, `MEAS runtime_s`.

## Files

| file | what |
|---|---|
| `run_bench.py BENCH CORNER [--dut F] [--wrap CELL] [--xparams "k=v .."] [--set name=value ..] [--workdir D] [--seed N] [--dry-run]` (`--set code=N` runs at trim code N) | one run: fills the placeholders, writes the spec's conditions and the corner's temperature into the deck, copies the kit `.spiceinit` into the run folder (default `/tmp/sro_bench/<bench>_<corner>_<pid>`), sets `PDK=ihp-sg13g2`, runs `ngspice -b`, prints the MEAS lines; exit 1 on an ngspice error or a missing/NaN value, exit 3 with a `nokit:` line when the kit or ngspice is missing. The log is `<workdir>/ngspice.log`. |
| `../scripts/run_benches.py --view NAME=NETLIST[:CELL] [--view-corners NAME=c1,..] --corners .. --benches .. [--calibrate] [--trim-from RESULTS:VIEW:CORNER] [--seeds 1-20] [--rerun 1] [--xparams ..]` | the one bench runner of the flow: views x corners x benches (x seeds), one run folder and one ngspice thread each, `--jobs` at once; writes the spec rows and every MEAS line (`meas.tsv`). `--calibrate`: the trim calibration per view and corner (below). `--trim-from`: run at the code a calibration chose (the `trim_code` row). Limits are never held here: `scripts/spec_table.py` holds the figures against `spec/spec.tsv`. |
| `mc.cir` + `corners/tt_mm.inc` | mismatch Monte-Carlo bench (below); `run_bench.py ... --seed N` |
| `fr.cir`, `env.cir`, `cur.cir`, `lin.cir`, `cal.cir` | the benches (below) |
| `stimulus.inc` | shared stimulus, time step, trim code and sources, and quench parameters, pasted in at `@STIM@` (so every bench uses the same input common mode, step, trim and quench) |
| `corners/*.inc` | one file per corner: one `.lib` line each for MOS/CAP/RES and one `.temp`, nothing else (`run_bench.py` derives the PTAT quench's `corner_temp` from `.temp`) |
| `sro_core_handsized.spice` | hand-sized `sro_core`; every size and the spiral model (`Lind`, `Rind`, `Csub`, `tcr`) are subckt parameters with the design values as defaults |
| `results/` | records of the hand-sizing runs quoted in the design report, made on the hand-sized netlist with an earlier matrix runner (since folded into `scripts/run_benches.py`): `main.txt/json` (binding corners), `cross.txt/json` (MIM x MOS crossed corners), `sensitivity.txt` (constant quench, spiral-R temperature coefficient, Rind +-10 %, input common mode), `response_tt.txt` (gain vs input frequency), `lsweep_explore.txt` (L = 3/4/5 nH variants), `mc_pex.txt` (the first Monte Carlo on the extracted view). They are not read by the flow. |

Placeholders in the decks: `@CORNER@` (absolute path of `corners/<c>.inc`), `@DUT@` (netlist or
generated wrapper), `@XPARAMS@` (text appended to each `sro_core` instance line; empty by default;
only for the parameterised hand netlist), `@STIM@` (a line of its own; replaced by the conditions below and
`stimulus.inc`). `--set name=value` rewrites the one line `.param name=...` of the deck, of the conditions or
of `stimulus.inc`.

Conditions: `run_bench.py` writes `.param vdd`, `fin_c`, `fin_lo`, `fin_hi` and `vin` from the cond rows of
`spec/spec.tsv` (1.2 V; 4.5 / 4.25 / 4.75 GHz; 100 uV peak differential) and `.param corner_temp` from the corner
file's `.temp`, so no deck or include file restates a spec figure or a corner (`tests/test_conditions.py`).

### Corners (`corners/`)

| corner | MOS | MIM | RES | T |
|---|---|---|---|---|
| `tt` | mos_tt | cap_typ | res_typ | 27 C |
| `tt_typ_m40` | mos_tt | cap_typ | res_typ | -40 C |
| `tt_typ_85` | mos_tt | cap_typ | res_typ | 85 C |
| `tt_wcs_m40` | mos_tt | cap_wcs (MIM +10 %) | res_typ | -40 C |
| `tt_wcs_27` | mos_tt | cap_wcs (MIM +10 %) | res_typ | 27 C |
| `tt_wcs_85` | mos_tt | cap_wcs (MIM +10 %) | res_typ | 85 C |
| `tt_bcs_m40` | mos_tt | cap_bcs (MIM -10 %) | res_typ | -40 C |
| `tt_bcs_27` | mos_tt | cap_bcs (MIM -10 %) | res_typ | 27 C |
| `tt_bcs_85` | mos_tt | cap_bcs (MIM -10 %) | res_typ | 85 C |
| `ss_typ_m40` | mos_ss | cap_typ | res_typ | -40 C |
| `ss_typ_27` | mos_ss | cap_typ | res_typ | 27 C |
| `ss_typ_85` | mos_ss | cap_typ | res_typ | 85 C |
| `ss_wcs_m40` | mos_ss | cap_wcs (MIM +10 %) | res_typ | -40 C |
| `ss_wcs_27` | mos_ss | cap_wcs (MIM +10 %) | res_typ | 27 C |
| `ss_wcs_85` | mos_ss | cap_wcs (MIM +10 %) | res_typ | 85 C |
| `ss_bcs_m40` | mos_ss | cap_bcs (MIM -10 %) | res_typ | -40 C |
| `ss_bcs_27` | mos_ss | cap_bcs (MIM -10 %) | res_typ | 27 C |
| `ss_bcs_85` | mos_ss | cap_bcs (MIM -10 %) | res_typ | 85 C |
| `ff_typ_m40` | mos_ff | cap_typ | res_typ | -40 C |
| `ff_typ_27` | mos_ff | cap_typ | res_typ | 27 C |
| `ff_typ_85` | mos_ff | cap_typ | res_typ | 85 C |
| `ff_wcs_m40` | mos_ff | cap_wcs (MIM +10 %) | res_typ | -40 C |
| `ff_wcs_27` | mos_ff | cap_wcs (MIM +10 %) | res_typ | 27 C |
| `ff_wcs_85` | mos_ff | cap_wcs (MIM +10 %) | res_typ | 85 C |
| `ff_bcs_m40` | mos_ff | cap_bcs (MIM -10 %) | res_typ | -40 C |
| `ff_bcs_27` | mos_ff | cap_bcs (MIM -10 %) | res_typ | 27 C |
| `ff_bcs_85` | mos_ff | cap_bcs (MIM -10 %) | res_typ | 85 C |
| `sf_typ_m40` | mos_sf | cap_typ | res_typ | -40 C |
| `sf_typ_27` | mos_sf | cap_typ | res_typ | 27 C |
| `sf_typ_85` | mos_sf | cap_typ | res_typ | 85 C |
| `sf_wcs_m40` | mos_sf | cap_wcs (MIM +10 %) | res_typ | -40 C |
| `sf_wcs_27` | mos_sf | cap_wcs (MIM +10 %) | res_typ | 27 C |
| `sf_wcs_85` | mos_sf | cap_wcs (MIM +10 %) | res_typ | 85 C |
| `sf_bcs_m40` | mos_sf | cap_bcs (MIM -10 %) | res_typ | -40 C |
| `sf_bcs_27` | mos_sf | cap_bcs (MIM -10 %) | res_typ | 27 C |
| `sf_bcs_85` | mos_sf | cap_bcs (MIM -10 %) | res_typ | 85 C |
| `fs_typ_m40` | mos_fs | cap_typ | res_typ | -40 C |
| `fs_typ_27` | mos_fs | cap_typ | res_typ | 27 C |
| `fs_typ_85` | mos_fs | cap_typ | res_typ | 85 C |
| `fs_wcs_m40` | mos_fs | cap_wcs (MIM +10 %) | res_typ | -40 C |
| `fs_wcs_27` | mos_fs | cap_wcs (MIM +10 %) | res_typ | 27 C |
| `fs_wcs_85` | mos_fs | cap_wcs (MIM +10 %) | res_typ | 85 C |
| `fs_bcs_m40` | mos_fs | cap_bcs (MIM -10 %) | res_typ | -40 C |
| `fs_bcs_27` | mos_fs | cap_bcs (MIM -10 %) | res_typ | 27 C |
| `fs_bcs_85` | mos_fs | cap_bcs (MIM -10 %) | res_typ | 85 C |
| `tt_mm` | mos_tt_mismatch | cap_typ_mismatch | res_typ | 27 C |

The table's binding corners are the spec's `corners` row: the 45 corners MOS {tt, ss, ff, sf, fs} x MIM {typ, wcs,
bcs} x T {-40, 27, 85} C, all at `res_typ` and 1.2 V, named `<mos>_<mim>_<temp>` after their content (`m40` for
-40 C; `tt` is the nominal `tt_typ_27`). `sf` is slow NMOS / fast PMOS, `fs` the reverse (the core has NMOS only).
`spec/spec.tsv` row `pvt_cover` counts them against the brief's 135-corner PVT set (x 3 RES corners): 45 of 135,
so it stays in `UNMET` until the RES corners run too. `tt_mm` draws local mismatch (for `mc.cir` only). The
paired and crossed corners of issues 4-6 (`ss`, `ff`, `sf`, `fs`, `tt_cw`, ..., `x_*`) are gone: every MOS x MIM
x T point is now in the set, each under its systematic name (the records in `results/` still use the old names).

The RES corner also sets the spirals' metal: the kit's corner libraries carry no metal corner, so the spiral
model (`cells/spiral_model`, written into every netlist) follows `cornerRES.lib`: `res_typ` -> target,
`res_wcs` -> maximum, `res_bcs` -> minimum sheet resistance of the process spec (TopMetal2 7.5 / 11 / 14.5
mOhm/sq, TopMetal1 15 / 18 / 21, TopVia2 0.5 / 1.1 / 2.2 Ohm), keyed on the `rsh_rppd` each section sets; the
temperature enters through `tc1` (process spec TC1, 3800 / 3700 ppm/K). With every table corner at `res_typ`, the
85 C corners have the lossiest tank (x1.22 the spiral resistance at 27 C) and the -40 C ones the least lossy; the
maximum-metal case (`res_wcs`, x1.41 more) waits for the RES corners (`tests/test_spiral_corner.py` checks the
netlist at all three RES sections and temperatures already).

## Stimulus and quench (`stimulus.inc`)

* `vdd`, `fin_*` and `vin` from the spec (above); input common mode `vcm=0.5` on rfp/rfn (ideal sources);
  input `rfp = vcm + vin/2 sin(2 pi f t)`, `rfn = vcm - vin/2 sin` (vin = peak differential).
* `iq_pk` is 80 uA since issue 7 (52 uA before): the 4-turn spiral (3.85 nH against 4.85) and the trim bank lower
  the tank's parallel resistance, which raises the start-up threshold; at tt and code 16 the gain is 29.6 / 40.5 /
  51.4 dB at 60 / 70 / 80 uA (about 1.1 dB per uA). One value for every corner, PTAT as before; it is the bench's
  stand-in for the quench generator (issue 8), not tuned per corner.
* Quench: ideal current source into `q` (the diode M4; tail M3 = about 4-4.8 x the q current), a sawtooth with a
  dead time, per period `tq = tq_fall + tq_hold + tq_rise + 1 ps`: drop from `iq_pk=80u` to `iq_min=0.5u` in
  `tq_fall=1n`, hold for `tq_hold=9n` (the oscillation of the previous period dies, about 87 dB), linear rise back to
  `iq_pk` in `tq_rise=10n` (regeneration): 20 ns, 50 MHz quench, `PULSE({kq*iq_pk} {kq*iq_min} 0 {tq_fall}
  {tq_rise} {tq_hold} {tq})`. **The run starts at the DC point at the top (`iq_pk`)**, so the first period begins
  with a drop like every later one; the envelope peaks during the next drop, so a run ends `tq_fall` after its last
  whole period (`tstop = nq*tq + tq_fall`; `tc0`, `tm0`, `tpe`: start, ramp start and end of the last whole period).
  Before issue 7 the run started at the DC point at `iq_min`: the first hold then began from the quench node's DC
  state instead of its state after a drop, and the first period's average current was 2.7 % below a later one's.
* `q_ptat=1` (default): `iq_min` and `iq_pk` are multiplied by `kq = (T/300.15 K)` of the corner
  (PTAT, as the quench generator is to deliver); `q_ptat=0` gives constant currents.
* `nq`, the quench periods simulated, is set by each deck on a `.param nq=` line above `@STIM@`; the last whole
  period is measured. `env`, `lin`, `mc`: nq=1; `cur`: nq=2 (its two whole periods). One period from the top gives
  the figures of a later one (measured against nq=3 on a trim test fixture at tt, the issue-6 extracted core with an
  ideal-capacitor trim: env gain -0.04 dB, FM-to-AM -0.07 dB, current +0.04 %; lin compression -0.01 dB, headroom
  +0.04 dB; mc seed 1 gain -0.05 dB, self-start +0.17 dB, signal over self-start -0.22 dB; before, with the quench
  starting at `iq_min` on the extracted view: gain within 0.03 dB, FM-to-AM within 0.11 dB).
* `tstep=2p`: the fixed step of every transient.
* Trim: `.param code=16` (mid code) and the bits `b_k = floor(code/2^k) - 2 floor(code/2^(k+1))`; ideal DC sources
  `Vtrim_k trim_k 0 {vdd*b_k}` on the nets `trim0..trim4`, which every `sro_core` instance of a deck shares.
  `run_bench.py ... --set code=N`; every bench echoes `MEAS code`. `cal.cir` steps the code itself with `alter`.
* `iq_dc=80u` (= the quench peak; 40u until 76d44c8): the DC current into `q` of the free-running benches (`fr`, `cal`).

## Benches

### `fr.cir` - free-running frequency
DC current `iq_dc=80u` into q (the quench's peak; tail = the mirror ratio, 4, times that: 320 uA), a `fr_kick=2m` x
0.1 ns differential current kick at t=0 (20 uA until issue 7; the large kick starts the oscillation near its final
amplitude: with `tskip=4n` f0 is within 14 ppm of the 20 uA kick and 8 ns skip at tt, ss_wcs_85 and ff_bcs_m40),
at the trim code `code`. After `tskip=4n`, `f0 = nper / (t(rise nper+1) - t(rise 1))`
of the zero crossings of `v(outp)-v(outn)`, `nper=20`; the run stops at `fr_tstop = tskip + (nper+2)/fr_fmin`
(`fr_fmin=3.5g`, the lowest frequency it must measure): 10.3 ns, where issue 6 ran 40 ns (skip 18 ns, 60 periods).
20 periods read f0 within 2 ppm of 30 (ss_wcs_85, code 13).
At 80 uA the tank oscillates at every code and corner tried (350-520 mV peak differential after the skip; tt,
ss_wcs_85 at codes 16 and 31), and the 8 ns skip reads f0 within 5 ppm of a 14 ns one. At the earlier 40 uA bias
the 4-turn tank sat near its start-up threshold and did not oscillate at high codes and hot corners (fr then reads
the kick's ring-down). `amp_diff_v` and `f0_settle_ppm` show which case a run is.

| MEAS | meaning |
|---|---|
| `f0_hz` | free-running frequency |
| `amp_diff_v` | differential amplitude (peak) after the skip (under about 10 mV: the tank rings down or has barely started) |
| `idd_a` | VDD current at that DC tail |
| `f0_settle_ppm` | f0 over the second half of the window against the first half, ppm (a drifting or ringing-down oscillation shows here) |
| `code` | the trim code of the run |

### `cal.cir` - f0 for every trim code (small signal), the calibration's predictor
The `fr` bias (`iq_dc` into q, DC inputs), a differential AC current of 1 A (0.5 A into outp, 0.5 A out of outn),
so `v(outp)-v(outn)` is the differential impedance Z. For each code 0..31 (a `foreach` loop in `.control`, the five
trim sources set by `alter`, a new operating point each time) an AC sweep, `cal_np=601` points from `cal_fstart=3g`
to `cal_fstop=6g` (151 points from 3.5 GHz, 16.7 MHz apart, since issue 7's screening: within 0.002 % of 251 points), and the |Z| peak: where d|Z|/df crosses zero, linear between points. One ngspice
run gives all 32 codes (about 15 s on the extracted view). The small-signal peak is a prediction only: the
calibration scales it by fr/AC at a measured code (on the extracted view with the trim the ratio is within 0.1 % of
1 at tt code 16).

| MEAS | meaning |
|---|---|
| `fac_c0` .. `fac_c31` | the |Z| peak frequency at code 0 .. 31, Hz |

### Calibration (`scripts/run_benches.py --calibrate`)
The rule a chip applies: take the code whose free-running f0 (bench `fr`) is closest to `fin_c`. Per view and
corner, in sequence: `cal` (one run, 32 predictions); `fr` at the code whose prediction is closest to `fin_c`;
the predictions rescaled by fr/AC at the nearest measured code; `fr` at the next code the rescaled prediction points
to, inside the interval the measurements leave open, until two adjacent codes bracket `fin_c`
(f0(c) >= fin_c > f0(c+1); f0 falls as the code rises, so the closest code is one of the pair), or the end of the
range (code 31 with f0 still above `fin_c`, code 0 with f0 already below: taken, and said so). The measured code
nearest `fin_c` is chosen; a trim that does not move f0 (two codes with the same f0) and a non-monotonic f0 are
reported. Then `fr` at the mid code 16 if not yet measured, and `env` at the chosen code and at 16. The logic is a
pure function, `calibrate()`, tested without ngspice (`tests/test_calibration.py`).
Gate: the chosen f0 must be within the spec row `f0_cal`'s limit (1 %) of `fin_c`, else the corner fails (the row
is binding; the runner prints pass/FAIL per corner and the spec table holds the row).
Run folders `SIM_DIR/<view>/<corner>/cal`, `fr_c<code>`, `env_c<code>`; `meas.tsv` labels the benches the same way
and adds bench `calib` (`trim_code`, `f0_hz`, `f0_err_pct`, `fr_runs`, `pass`, `end_of_range`, `fr_amp_v`,
`fr_settle_ppm`). Results rows: `f0`, `gain`, `fm_am`, `i_avg` at the chosen code, `trim_code`, `f0_cal`
(% from `fin_c`), and `f0_mid`, `gain_mid`, `fm_am_mid` at code 16 (information). Corners run in parallel
(`--jobs`), each calibration in sequence. `--no-mid` leaves the mid-code runs out (about 30 % of a corner's
cost, no `*_mid` rows); `--mid-only VIEW` runs only `fr` and `env` at code 16 on that view, no calibration: the flow
runs the schematic so (at tt), for the cross-check against the extracted view's mid-code runs (the schematic's AC
operating point does not converge with the trim bank of 793f42f..4285570, see the issue 7 notes below).

### The screening view (`--view NAME=NETLIST[:CELL]@STEP`)
The table's 45 corners do not fit the CI budget on the full extracted view at 2 ps (about 140 s of ngspice per
corner). The screening view is the same extracted netlist run at a coarser fixed step, 5 ps, with the one error
that step makes taken out: the trapezoidal rule rings a resonator at `atan(pi f h)/(pi h)`, 0.16 % low at 5 ps and
0.026 % at 2 ps near 4.5 GHz, while a source's sine is exact. So `run_benches.py` moves each input tone by the ratio
of the two warpings (the tones stand against the tank where they stand at 2 ps) and maps every free-running
frequency it reads (`f0_hz`, `f_osc_hz`) from 5 ps to 2 ps; the raw values stay in `meas.tsv` as `*_raw`, the tone
echoes are mapped back (`scripts/warp.py`, `tests/test_warp.py`). `cal` is an AC sweep and needs no mapping. At tt,
code 16: fr 5 ps mapped 4.455946 GHz against 2 ps 4.45592 (6 ppm); env gain -0.17 dB, FM-to-AM +0.02 dB.
The flow calibrates and runs every corner on the screen, then the full view (2 ps) at tt and at the screen's worst
corner of every row, at the code calibrated there (`scripts/screen.py pick`, `scripts/full_view.sh`), and
`scripts/screen.py check` holds the two views to 0.5 dB (gain, FM-to-AM) and 0.3 % (f0) at every corner both ran (5
or more). The spec table holds the full view's figure where it has one and the screen's elsewhere, and names the
view beside each worst case.

### `env.cir` - envelope gain and FM-to-AM ratio
Three identical DUT instances in one transient (nq=1), each with its own quench source and its own
input tone: A at `fin_c=4.5g`, L at `fin_lo=4.25g`, H at `fin_hi=4.75g`, all at the trim code `code`. The envelope
is the peak of `|v(outp)-v(outn)|` over the ramp of the last period and the drop after it (it peaks at the end of
the ramp).

| MEAS | meaning |
|---|---|
| `env_c_v`, `env_lo_v`, `env_hi_v` | envelope peaks (V, differential) |
| `gain_db`, `gain_lo_db`, `gain_hi_db` | `20 log10(env / vin)` |
| `fmam_db` | `20 log10(env_c / max(env_lo, env_hi))` |
| `fin_c_hz`, `fin_lo_hz`, `fin_hi_hz` | the tones of A, L and H as the deck set them (the cross-check ties each envelope to its tone) |
| `env_resid_v`, `resid_rel_db` | max \|vd\| of A in the last ns of the hold, and relative to env_c: must be far below 0 dB (otherwise the previous period has not died out: hang-over) |
| `f_osc_hz` | oscillation frequency of A over 10 cycles near the envelope peak |
| `itot_a` | average VDD + quench current of A over the last period |

### `cur.cir` - average supply current
One DUT with the same quench and the 4.5 GHz input. `nq=2` periods from the top, averages over the last
`nav=2` whole quench periods (both; the first period is within 0.04 % of a later one).

| MEAS | meaning |
|---|---|
| `idd_avg_a` | average VDD current (tank, tail, input pair) |
| `iq_avg_a` | average quench-source current into q |
| `itot_avg_a` | `idd_avg_a + iq_avg_a` (the spec number, assumes the quench current also comes from the 1.2 V supply) |
| `idd_hold_a` | VDD current during the hold (input pair + leakage) |
| `idd_peak_a` | peak VDD current in the last period |
| `ptot_w` | `itot_avg_a * vdd` |

### `lin.cir` - linear-mode check
Three DUTs at 4.5 GHz (nq=1): `vin`, `lin_k*vin` (`lin_k=2`), and `vin_sat=20m` (drives the SRO into
its saturated mode).

| MEAS | meaning |
|---|---|
| `env_vin_v`, `env_linkvin_v`, `env_sat_v` | envelopes |
| `compression_db` | `20 log10(lin_k) - 20 log10(env_linkvin/env_vin)`: about 0 dB when linear |
| `headroom_db` | `20 log10(env_sat / env_vin)`: distance of the operating envelope below saturation |

### `mc.cir` - mismatch Monte Carlo (self-start floor and gain shift)
Device mismatch of the cross-coupled pair (and input pair, mirror, MIM caps) turns the
common-mode quench kick into a differential start-up every quench period: a "self-start"
envelope that competes with the 100 uV signal, and shifts the gain. One DUT instance, the
env.cir quench and the `vin` tone at `fin_c`; two transients of the SAME parsed circuit (same
mismatch draw) in one run: first with the tone, then with the tone switched off by `alter`
(two instances would draw two different devices). Corner `tt_mm` = the kit's
`mos_tt_mismatch` + `cap_typ_mismatch`: every `sg13_lv_nmos`/`cap_cmim` instance (also the
X cards of an extracted netlist, whose default `mm_ok=1` switches the draw on; each finger is its
own instance) draws `agauss` delvto / factuo (sigma / sqrt(W L)), w (4 nm), l (2 nm), MIM area
(1 % / sqrt(W L)) at parse time. The draw is fixed by `.option seed=N` in the deck (`@SEED@`,
`run_bench.py --seed N`, default 1): same seed -> identical results, other seed -> other draw
(checked). `set rndseed=N` in `.spiceinit` does NOT give reproducible draws in ngspice 45.
With `tt` (no mismatch) the same bench gives the nominal values.

| MEAS | meaning |
|---|---|
| `env_sig_v`, `gain_db` | envelope with the tone and `20 log10(env/vin)` (as env.cir) |
| `env_noin_v`, `selfstart_db` | envelope with vin = 0 and `20 log10(env_noin / vin)` |
| `sig_over_selfstart_db` | `20 log10(env_sig / env_noin)` |
| `resid_rel_db` | hang-over of the tone run (as env.cir) |
| `vin_pp_run2_v` | check: input peak-peak in the second transient (must be 0) |

The flow runs seeds 1..`mc_seeds` (the spec's cond row, 20) on the extracted view, seed 1 twice, and
`scripts/mc_stats.py` prints every seed, mean, sigma, min and mean - 3 sigma against the `gain_mc` row; the
`diag` stage runs the same deck at `tt` (no mismatch) as the nominal gain for the cross-check.
About 2.6 s per run on the hand netlist, 40-50 s on the extracted one (one core).
```
python3 bench/run_bench.py mc tt_mm --seed 2 --dut sro_pex.spice --wrap sro_core_pex
python3 bench/run_bench.py mc tt --dut sro_pex.spice --wrap sro_core_pex     # nominal
```

## Limits
No bench or runner holds a limit. `scripts/spec_table.py` holds every figure against `spec/spec.tsv`;
linear mode is not a spec row: read `compression_db`/`headroom_db` of the `lin` bench (the hand design keeps
compression < 0.5 dB and headroom >= 20 dB at the issue-4 corners).

## Run times (one ngspice thread each, this machine)
Extracted view with the trim bank (4285570: 88 devices, 776 R, 4707 C per instance), KLU, `iq_dc=iq_pk=80u`,
calibrating tt, ss_wcs_85, ff_bcs_m40, sf_typ_m40 with 2 runs at once under `taskset -c 0,1` (the machine shared,
load 4 to 8): at 2 ps `cal` 11 s, `fr` 33 s (28-41), `env` 80 s (71-89); per corner (`cal`, 3.5 `fr`, `env` at
the chosen code and at code 16 where they differ) 248 s of ngspice (177-323): the 45 corners need about 11200 s,
93 min on 2 cores. The screening view (`@5p`) on the same corners: `cal` 12 s, `fr` 15 s, `env` 34 s, 115 s a
corner (89-141), about 43 min for 45 corners on 2 cores (less with `--mid-corners`). One corner alone (tt, one
core): 173 s at 2 ps, 92 s at 5 ps (CPU time = wall). Earlier, at `iq_dc=40u` (15 corners, 2 at once): `cal`
16.5 s, `fr` 27 s, `env` 65 s, `lin` 217 s (nq=1: its saturated instance needs more Newton steps), `cur` 35 s (nq=2).
On the issue-6 extracted netlist (44 devices) at 5 ps without KLU: fr about 60 s, env about 120 s, lin about 105 s,
mc about 50 s.

## Issue 7 notes (trim bank of 793f42f / 4285570)
* The schematic view's operating point does not converge: the B plate node `tb<k>` of an off bit floats (the
  pull-down `pd<k>` sits on `ta<k>` only; `singular matrix: check node x1.tb1`), ngspice falls back to a transient
  operating point, and the AC loop of `cal` spends over 20 minutes on one code. The flow therefore runs the
  schematic at the mid code only (`--mid-only schematic`: `fr`, `env`). With the fallback, the schematic's `cal`
  gave about 5.71 GHz at codes 0 and 16 alike (the trim has no effect there), 27 % above the extracted view: the
  cross-check's `sch/f0` should catch it. The extracted view converges by gmin stepping.
* The MSB step is large: at tt (40 uA) code 15 -> 16 moves f0 by 1.1 % (4285570; 1.3 % on 793f42f), an LSB step
  by about 0.53 %, so a corner whose f0 falls between 15 and 16 lands up to about 0.55 % off.
* The fr/AC ratio (large-signal over small-signal f0) is 1.000 where the tank barely oscillates and up to 1.014
  at -40 C (250 mV swing); the calibration rescales by the ratio at the nearest measured code, and needed 3.2 fr
  runs per corner on average (2 to 4).
* At `iq_dc=40u` the mid code 16 barely oscillated at tt on 793f42f (11.7 mV after the skip) while code 15 did
  (147 mV); with 4285570's wider trim wiring all calibrated codes oscillated (100-250 mV) but code 16 at 85 C still
  only 20-70 mV. See the `fr` caveat.

## Examples
```
D="--dut build/pex/sro_pex.spice --wrap sro_core_pex"
python3 bench/run_bench.py env ss_wcs_85 $D --set code=12
python3 bench/run_bench.py env tt $D --set iq_pk=26u --set q_ptat=0
python3 bench/run_bench.py cal ff_bcs_m40 $D
python3 scripts/run_benches.py --calibrate --view extracted=build/pex/sro_pex.spice:sro_core_pex \
    --corners tt,ss_wcs_85 --out /tmp/r.tsv --sim-dir /tmp/sim
python3 scripts/run_benches.py --view extracted=build/pex/sro_pex.spice:sro_core_pex --corners tt \
    --benches lin,cur --trim-from build/results_sim.tsv:extracted:tt --out /tmp/r.tsv --sim-dir /tmp/sim
```
