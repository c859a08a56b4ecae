# SRO core benches (ngspice 45, IHP SG13G2)

Benches for the super-regenerative oscillator core `sro_core`
(ports, in this order: `VDD VSS outp outn rfp rfn q`). The same decks run on

* the hand-sized netlist `bench/sro_core_handsized.spice` (default),
* the generator output (`--dut build/sro/sro.spice`, same subckt and ports),
* an extracted netlist whose cell has other port order and a `sub!` port
  (`--dut X.spice --wrap CELL`: a wrapper `sro_core` is generated that connects by port name,
  `sub!`/`sub`/`gnd!`/`vsub` -> VSS).

All runs: `.options method=trap` (no gear), fixed step and max step 5 ps
(`fr` uses 2 ps), `set num_threads=1`, no random sources, run length fixed by a count of
quench periods / a fixed stop time. Every result is printed by ngspice itself as a line
`MEAS <name> <value>` (SI units); `run_bench.py` adds `MEAS bench`, `MEAS corner`, `MEAS runtime_s`.

## Files

| file | what |
|---|---|
| `run_bench.py BENCH CORNER [--dut F] [--wrap CELL] [--xparams "k=v .."] [--set name=value ..] [--workdir D] [--seed N] [--dry-run]` | one run: fills the placeholders, writes the spec's conditions and the corner's temperature into the deck, copies the kit `.spiceinit` into the run folder (default `/tmp/sro_bench/<bench>_<corner>_<pid>`), sets `PDK=ihp-sg13g2`, runs `ngspice -b`, prints the MEAS lines; exit 1 on an ngspice error or a missing/NaN value, exit 3 with a `nokit:` line when the kit or ngspice is missing. The log is `<workdir>/ngspice.log`. |
| `../scripts/run_benches.py --view NAME=NETLIST[:CELL] --corners .. --benches .. [--seeds 1-20] [--rerun 1] [--xparams ..]` | the one bench runner of the flow: views x corners x benches (x seeds), one run folder and one ngspice thread each, `--jobs` at once; writes the spec rows and every MEAS line (`meas.tsv`). Limits are never held here: `scripts/spec_table.py` holds the figures against `spec/spec.tsv`. |
| `mc.cir` + `corners/tt_mm.inc` | mismatch Monte-Carlo bench (below); `run_bench.py ... --seed N` |
| `fr.cir`, `env.cir`, `cur.cir`, `lin.cir` | the benches (below) |
| `stimulus.inc` | shared stimulus and quench parameters, pasted in at `@STIM@` (so every bench uses the same input common mode and quench) |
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
| `ss` | mos_ss | cap_wcs (MIM +10 %) | res_wcs | 85 C |
| `ff` | mos_ff | cap_bcs (MIM -10 %) | res_bcs | -40 C |
| `sf` | mos_sf | cap_typ | res_typ | 27 C |
| `fs` | mos_fs | cap_typ | res_typ | 27 C |
| `tt_cw` | mos_tt | cap_wcs | res_typ | 27 C |
| `tt_cb` | mos_tt | cap_bcs | res_typ | 27 C |
| `ff_cw` | mos_ff | cap_wcs | res_typ | -40 C |
| `ss_cb` | mos_ss | cap_bcs | res_typ | 85 C |
| `tt_mm` | mos_tt_mismatch | cap_typ_mismatch | res_typ | 27 C |
| `x_ss27` | mos_ss | cap_wcs | res_wcs | 27 C |
| `x_ff27` | mos_ff | cap_bcs | res_bcs | 27 C |
| `x_tt85` | mos_tt | cap_typ | res_typ | 85 C |
| `x_ttm40` | mos_tt | cap_typ | res_typ | -40 C |

The table's binding corners are the spec's `corners` row (today `tt,ss,ff`, paired slow with slow and fast with
fast); `spec/spec.tsv` row `pvt_cover` counts them against the brief's 135-corner PVT set and stays in `UNMET`
until the full set runs. `sf`/`fs` are the MOS skews; `tt_cw`/`tt_cb` move the MIM alone; `ff_cw`/`ss_cb` cross
MOS and MIM (the worst f0 shifts); `tt_mm` draws local mismatch (for `mc.cir` only); `x_*` separate process from
temperature.

The RES corner also sets the spirals' metal: the kit's corner libraries carry no metal corner, so the spiral
model (`cells/spiral_model`, written into every netlist) follows `cornerRES.lib`: `res_typ` -> target,
`res_wcs` -> maximum, `res_bcs` -> minimum sheet resistance of the process spec (TopMetal2 7.5 / 11 / 14.5
mOhm/sq, TopMetal1 15 / 18 / 21, TopVia2 0.5 / 1.1 / 2.2 Ohm), keyed on the `rsh_rppd` each section sets; the
temperature enters through `tc1` (process spec TC1, 3800 / 3700 ppm/K). So `ss` has the lossiest tank (about
1.7x the typical spiral resistance: x1.41 for the sheet, x1.22 for 85 C) and `ff` the least lossy (about 0.49x).

## Stimulus and quench (`stimulus.inc`)

* `vdd`, `fin_*` and `vin` from the spec (above); input common mode `vcm=0.5` on rfp/rfn (ideal sources);
  input `rfp = vcm + vin/2 sin(2 pi f t)`, `rfn = vcm - vin/2 sin` (vin = peak differential).
* Quench: ideal current source into `q` (the diode M4; tail M3 = about 4-4.8 x the q current),
  a sawtooth with a dead time, per period `tq = tq_hold + tq_rise + tq_fall + 1 ps`:
  hold at `iq_min=0.5u` for `tq_hold=9n` (the oscillation of the previous period dies),
  linear rise to `iq_pk=52u` in `tq_rise=10n` (regeneration), drop in `tq_fall=1n`:
  20 ns, 50 MHz quench. The first period starts from the DC point at `iq_min`.
* `q_ptat=1` (default): `iq_min` and `iq_pk` are multiplied by `kq = (T/300.15 K)` of the corner
  (PTAT, as the quench generator is to deliver); `q_ptat=0` gives constant currents.
* `nq=3` periods are simulated; the last one is measured (period 2 and 4 give the same
  envelope within 0.02 dB at tt).

## Benches

### `fr.cir` - free-running frequency
DC current `iq_dc=40u` into q (tail = the mirror ratio, 4, times that: 160 uA; it oscillates at every
corner), a 20 uA x 0.1 ns differential current kick at t=0, `fr_tstop=40n` at a 2 ps step.
After `tskip=18n`, `f0 = nper / (t(rise nper+1) - t(rise 1))` of the zero crossings of
`v(outp)-v(outn)`, `nper=60`.

| MEAS | meaning |
|---|---|
| `f0_hz` | free-running frequency |
| `amp_diff_v` | differential amplitude (peak) after start-up |
| `idd_a` | VDD current at that DC tail |

### `env.cir` - envelope gain and FM-to-AM ratio
Three identical DUT instances in one transient, each with its own quench source and its own
input tone: A at `fin_c=4.5g`, L at `fin_lo=4.25g`, H at `fin_hi=4.75g`. The envelope is the
peak of `|v(outp)-v(outn)|` over the ramp + drop of the last period (it peaks at the end of the
ramp).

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
One DUT with the same quench and the 4.5 GHz input. Averages over the last `nav=2` whole
quench periods.

| MEAS | meaning |
|---|---|
| `idd_avg_a` | average VDD current (tank, tail, input pair) |
| `iq_avg_a` | average quench-source current into q |
| `itot_avg_a` | `idd_avg_a + iq_avg_a` (the spec number, assumes the quench current also comes from the 1.2 V supply) |
| `idd_hold_a` | VDD current during the hold (input pair + leakage) |
| `idd_peak_a` | peak VDD current in the last period |
| `ptot_w` | `itot_avg_a * vdd` |

### `lin.cir` - linear-mode check
Three DUTs at 4.5 GHz: `vin`, `lin_k*vin` (`lin_k=2`), and `vin_sat=20m` (drives the SRO into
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
compression < 0.5 dB and headroom >= 20 dB at tt/ss/ff/sf/fs).

## Run times (one core each, this machine)
Hand or schematic netlist: fr about 3 s, env about 4-8 s, cur about 1.5 s, lin about 5 s. Extracted netlist:
fr about 60 s, env about 120 s, lin about 105 s, mc about 50 s.

## Examples
```
python3 bench/run_bench.py env ss
python3 bench/run_bench.py env tt --set iq_pk=26u --set q_ptat=0
python3 bench/run_bench.py fr tt --xparams "Lind=4n Rind=10.8 Csub=52f w12=80u ng12=40 cmw=3.995u cml=3.995u"
python3 scripts/run_benches.py --view hand=bench/sro_core_handsized.spice --corners tt,ss,ff,sf,fs \
    --benches fr,env,cur,lin --out /tmp/r.tsv --sim-dir /tmp/sim
python3 scripts/run_benches.py --view extracted=build/pex/sro_pex.spice:sro_core_pex --corners tt \
    --benches env --out /tmp/r.tsv --sim-dir /tmp/sim
```
