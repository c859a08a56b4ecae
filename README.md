# CLARQ SRO core — IHP SG13G2

A super-regenerative oscillator (SRO) core for a 4.5 GHz FM-UWB sensor-node receiver, on IHP SG13G2 with
1.2 V `sg13_lv` devices. A Rust generator writes the SPICE netlist, the CDL, the GDS and the LEF of the core
from one circuit description. The flow signs the core off with the kit's own DRC and LVS decks, extracts it
with klayout-pex, calibrates the trim and simulates the extracted netlist at 45 PVT corners (the schematic at tt)
with ngspice, and holds
every figure against the one specification table (`spec/spec.tsv`).

Before any transistor work there is a Rust model of the linear-mode frequency-domain SRO analysis
(Bonet-Dalmau et al., `../shared/references/001_*.txt`). It prints the paper's reference case with our
figures beside the paper's, for comparison only.

## Datasheet (after issue 7: trimmed tank, 45 corners, as `make test` measured it on 2026-12-17, clean-clone CI 2420 s on 2 cores)

At VDD 1.2 V, 100 µV peak differential input, sawtooth quench (50 MHz, PTAT bench source, 80 µA peak). Every corner
is measured at its calibrated trim code (the code whose free-running f0 is closest to 4.5 GHz). The binding figure
is the worst over the 45 corners MOS {tt, ss, ff, sf, fs} x MIM {typ, wcs, bcs} x {-40, 27, 85} C (res_typ): the
full extracted view (2 ps) where it ran (tt and every row's worst corner), the screening view (the same extracted
netlist at 5 ps, trap's frequency warping mapped out) elsewhere; the live table is what `make sro` prints.

| figure | tt (27 C) | worst (corner, view) | limit (brief) | margin |
|---|---|---|---|---|
| f0 at the calibrated code, GHz | 4.5002 (code 14) | 4.5193 (sf_wcs_85, full) | 4.05..4.95 (4.5 ± 10 %) | 9.6 % of centre |
| envelope gain, dB | 53.64 | 41.55 (ss_wcs_m40, full) | >= 35 | +6.55 dB |
| FM-to-AM 4.5 vs 4.25/4.75 GHz, dB | 18.83 | 12.82 (ss_wcs_m40, full) | >= 6 (aim 12) | +6.82 dB |
| average current, mA | 0.1554 | 0.2419 (ff_wcs_85, screen) | <= 1.5 | 84 % |
| area, mm² | | 0.0945 (376.0 × 251.2 µm) | <= 0.1 | 5.5 % |
| gain under mismatch, 20 seeds (tt_mm, screen), dB | | mean 52.74, σ 1.77, min 48.40; mean − 3σ 47.44 | >= 35 | +12.44 dB |
| calibrated f0 against 4.5 GHz (`f0_cal`), % | 0.00 | +0.43 (sf_wcs_85) | ±1 (issue 7) | 0.57 points |
| trim reach above 4.5 GHz, code 0 (`trim_up`), % | 10.37 | 8.98 (ff_wcs_85, screen) | >= 5 (issue 7) | +3.98 points |
| trim reach below 4.5 GHz, code 31 (`trim_down`), % | 9.25 | 6.18 (ss_bcs_m40, screen) | >= 5 (issue 7) | +1.18 points |
| largest step between codes (`trim_step`), % of f0 | 0.87 | 0.99 (ss_wcs_85, screen) | <= 1 (issue 7) | 0.8 % |
| time step: 2 ps -> 1 ps, gain / FM-to-AM, dB | +0.07 / +0.21 | +0.10 / +0.21 (ss_wcs_m40) | <= 0.5 (issue 7) | 0.29 dB |
| PVT corners covered | | 45 of 135 | 135 (the brief's set) | **UNMET** |
| SNR at −80 dBm (stretch) | | not measured | printed only | |

**Trim and calibration.** Codes chosen: 11 to 18 over the 45 corners (tt 14; cap_wcs corners 11-13, cap_bcs 16-18),
every calibrated f0 within 0.43 % of 4.5 GHz. Untrimmed, at the mid code 16, f0 spans 4.34 to 4.56 GHz over the
corners (`f0_mid`), and FM-to-AM is 6.7 dB at tt (`fm_am_mid`; the flow runs the mid code's env at tt only, for the CI
budget; a run at the five 27 C corners tt, tt_wcs_27, tt_bcs_27, ss_typ_27, ff_typ_27 gave -12.8 dB at tt_wcs_27):
the trim is what holds FM-to-AM. The bank spans about 10 % above and 9 % below
4.5 GHz at tt. Tank Q (pair off, AC, tt): 9.66 at code 0 to 8.26 at code 31, 8.85 at the calibrated code 14 (the
table `make sro` prints gives every code). VDD 1.14 / 1.26 V at tt, code 14: f0 4.4988 / 4.5015 GHz, gain 51.1 /
55.5 dB, FM-to-AM 19.2 / 18.4 dB (information).

**Screening against the full view** (`scripts/screen.py check`, same code, 5 corners): gain +0.19 to +0.23 dB,
FM-to-AM within 0.09 dB, f0 within 0.001 % (tolerance 0.5 dB, 0.5 dB, 0.3 %). The trim's reach from the AC sweep
understates fr at codes 0 and 31 by 0.67 and 0.62 points (allowed: -0.3 to +1.0).

The spiral model against silicon (IHP L6n2, `make spiral`): L_diff -0.5 % at 0.1 GHz and -4.3 % at 4 GHz (limit
5 %), Q_diff +5.0 % at 1 GHz and +19.4 % at 5 GHz (limit 20 %), differential self-resonance +17.4 % (limit 15 %,
**UNMET**). The tank spiral (4 turns, w 5, s 2, d 124 µm) at 4.5 GHz (typical metal, 27 C): L_dc 3.85 nH by
segments, 4.17 nH by the current sheet; L_se 4.07 nH, Q_se 13.2, srf_se 18.1 GHz; L_diff 3.98 nH, Q_diff 15.4.

Mode checks (tt, full view, code 14): compression at 2x input 0.46 dB, headroom to the saturated envelope 18.3 dB;
signal over the envelope that mismatch alone grows, worst of 20 seeds 54.8 dB. Every figure agrees with an
independent bench or method (the cross-check below). The schematic (pre-layout, information) calibrates to code 10
against the layout's 14: at the same code its f0 is 2.6 % low (the wiring estimate of the trim bank), and at its own
code it gives 58.1 dB gain and 16.3 dB FM-to-AM against 53.6 and 18.8.

**UNMET:** `pvt_cover` (45 of the brief's 135 corners: the RES corners do not run yet), `spiral_srf` (+17.4 %).

## Set-up and the two commands

You need a machine of the project's kind: Debian with ngspice 45, KLayout 0.30 (with `$PYTHON_EXE`, default
`/opt/eda/bin/python3`, holding the `klayout` module), OpenROAD with the ORFS `ihp-sg13g2` platform
(`$FLOW_HOME`, default `/opt/orfs/flow`), a Python >= 3.12 for klayout-pex (pyenv's 3.12 here), and the IHP SG13G2
kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`). `.ci/run` sets up the rest on a fresh machine and
with an empty `HOME`: Debian packages the flow calls when missing, and Rust. The image's rustup proxies need a
`RUSTUP_HOME` in the user's home; when they cannot run, CI installs Debian's `cargo` and `rustc` (1.85) and
fetches the crates from crates.io into a fresh `CARGO_HOME`. The Makefile installs klayout-pex into a venv
inside `build/` (`signoff/pex.mk`: `uv==0.13.15`, `klayout-pex==0.6.12`, `klayout==0.30.12`; the Python is
found by `scripts/find_python.sh`, never by a user's home path).

| command | what it does | what it prints |
|---|---|---|
| `make sro` | The main job, in order: the model reference case; generate the views; full DRC; LVS; RC extraction; the trim calibration and the benches at every one of the 45 corners on the screening view (`sim`); the schematic at tt (`sch`); the full extracted view at tt and at every row's worst corner, and fr at codes 0 and 31 (`full`); the time-step check, 2 ps against 1 ps (`stepcheck`); the tank Q at every code and the supply at 1.14 / 1.26 V (`info`); the 20-seed mismatch Monte Carlo; area; the spiral model against silicon; the specification table; the diagnostic benches, the cross-check of every figure and the screen-against-full check; the FM-to-AM response and corner map (`plots`); the LEF routed by OpenROAD. | The model table against the paper. `DRC sro_core: 0 errors`. `LVS sro_core: match`. Extraction counts. Per-run simulation times and each corner's calibration (code, f0, error, the codes fr ran at). The step check, the tank-Q table, the VDD figures. The Monte Carlo seeds and statistics. The spiral table. The specification table with every view and corner, worst case (and the view that gave it), margin and status, and a per-corner table. The `UNMET:` list. The cross-check and screen tables. `build/fmam/fmam_tt.png` (envelope gain against input frequency, 4.0 to 5.0 GHz, tt, calibrated code) and `build/corner_map.png` (FM-to-AM and gain margins over the 45 corners). The OpenROAD route. Each stage's wall time. |
| `make test` | Unit tests (Rust crates; the scripts against the committed cases in `tests/cases/`: every gate's just-past and just-inside case, the cross-check's planted disagreements, the corners and conditions the benches use, nokit, the old LEF), everything in `make sro`, a second extraction that must be byte-identical, then the planted faults. `.ci/run` calls exactly this. | All of the above, plus the fault table and the one gate table (gate, case, expected, got) and the stage times. |

Any stage that misses fails the command: a DRC error, an LVS mismatch, a failed extraction or two extractions
that differ, a failed or incomplete simulation, a Monte Carlo seed that gives another result on a rerun, a
cross-check beyond its tolerance, a routing violation, a gate case or fault that does not come out as
expected, and a missing kit or tool. Every tool stops on a missing kit with a line `nokit: ...` and a non-zero
exit (`tests/test_nokit.py` points `PDK_ROOT` at an empty folder and at a kit named `nokit`). An unmet binding
row is always printed in `UNMET:`. It fails the flow only from the first release on (a `v*` tag), as the project
rules say. Ngspice runs single-threaded and `JOBS` (default `nproc`) of them run at once. `CORNERS` (default:
the spec's `corners` row) can be narrowed.

Outputs go to `build/`, which is never committed:

| path | contents |
|---|---|
| `build/model/reference.tsv` | The model's reference case: `quench K_dB Psig_dBV Pnoise_dBV SNR_dB`. |
| `build/sro/` | `sro.spice` (simulation: one X card per finger, our spiral model, the estimated wiring R and C), `sro.cdl` (LVS), `sro.gds`, `sro.lef`; `sro_pex_in.gds`, `sro_pex_in.cdl`, `sro_spirals.spice` (the extraction input, see below). |
| `build/drc`, `build/lvs` | The kit decks' reports (`*.lyrdb`, `*.lvsdb`). |
| `build/pex/sro_pex.spice` | The extracted netlist, cell `sro_core_pex`, in the schematic's port order and a canonical order. `build/pex2/` is the repeat extraction. |
| `build/sim*/<view>/<corner>/<bench>/` | One run folder per ngspice run (deck, log); `meas.tsv` in each `sim*` folder holds every measurement. |
| `build/results.tsv` | `row view corner value`: every figure that the benches, the Monte Carlo statistics and the area script measured. |
| `build/spec.tsv` | `row view corner value limit status`. |
| `build/crosscheck.tsv`, `build/route/` | The cross-check table; the OpenROAD run. |
| `build/faults/<gate>_<case>/` | The views and checks of each planted fault; `build/faults/gates.tsv` and `build/gates_spec.tsv` feed the gate table. |
| `build/stages.tsv` | Stage wall times. |

Run single steps with `make model`, `make views`, `make drc`, `make lvs`, `make pex`, `make pexrepeat`, `make sch`,
`make full`, `make stepcheck`, `make info`, `make plots`,
`make sim`, `make mc`, `make diag`, `make xcheck`, `make route`, `make faults`, `make gates`.
`target/release/sro-gen --help` lists the generator's options: `--fault NAME` plants a fault, and
`--param name=value` changes a size for sizing studies (never for sign-off); every parameter has a stated
range, checked before anything is drawn, and a failed run leaves no view behind (all views are written to
temporary files and moved in together).

## The circuit

`sro_core` has the ports `VDD VSS outp outn rfp rfn q`. It is drawn flat, with no kit PCell and no macro:

- **Negative-gm pair:** a cross-coupled `sg13_lv_nmos` pair, W = 30 µm in 15 fingers, L = 0.13 µm, on the
  internal node `tail`.
- **Tail and quench input:** the tail NMOS (16/0.5 µm) is mirrored from the diode-connected NMOS on pin
  `q` (4/0.5 µm). The quench input is a *current* into `q`. In this issue the bench drives it with an ideal
  sawtooth current. The next issue's quench generator (a cap_cmim ramp, a switch, an OTA-driven
  transconductor with an rppd feedback resistor) delivers exactly that current.
- **Input pair:** NMOS 2/0.13 µm on `rfp`/`rfn`. It injects the RF signal as a differential current into the
  tank.
- **Tank:** two single-ended octagonal spirals from VDD to `outp` and to `outn` (4 turns, w 5 µm, s 2 µm,
  d 124 µm; 3.85 nH at DC each by the segment model, L_se 4.07 nH and Q_se 13.2 at 4.5 GHz). The TopMetal1
  underpasses land on two-line-width pads (8 TopVia2 cuts each). The tank's only capacitors are the trim bank's.
- **Trim bank (issue 7):** 5 binary-weighted bits. Bit k: a `cap_cmim` from `outp` to node `ta<k>`, an NMOS
  switch from `ta<k>` to `tb<k>` with its gate on pin `trim<k>` (1.2 V logic), a `cap_cmim` from `tb<k>` to `outn`,
  and a 1/0.13 µm NMOS pull-down on `ta<k>` (same gate) that holds the bit's nodes at VSS while it is on. A bit on
  adds its two MIMs in series across the tank; off, they hang on the switch's junctions. The LSB's MIMs are
  2.1 × 2.1 µm (about 7 fF a side, 3.5 fF differential); bit k's MIMs are 2^k times that capacitance by the kit's
  own cmim model (area and perimeter terms read from `capacitors_mod.lib`/`cornerCAP.lib`), up to 8.56 µm square.
  The switches are 2^k fingers of 2.4/0.13 µm, so every bit has the same switched-branch Q (about 37 at 4.5 GHz
  for bit 4 alone, measured on the branch). Code c = sum trim_k 2^k; f0 falls as the code rises. At tt the bank
  spans about 4.1 to 5.0 GHz (AC, pair off: 5.045 GHz at code 0, 4.145 GHz at code 31) in steps of about 0.6 %.
- **Guard ring:** a p+ ring around all NMOS, tied to VSS.

The layout places the pair row in its guard ring at the bottom, the trim switches and pull-downs at both ends of
the same row (bits 1 and 4 left, 0, 2, 3 right), with pins `rfp`, `rfn`, `q`, `trim0`..`trim4` (Metal3) and `VSS`
(Metal1) on the bottom edge. Each bit's two MIMs stand side by side right above its switch, so its nodes are one
Metal3 vertical and a stack (every femtofarad on `ta`/`tb` is capacitance the switch cannot take away); the
vertical, its Via2 array and the stack widen with the bit's weight (a quarter of the MIM's side), which raised the
tank Q at code 16 from 6.9 to 8.7. The MIMs' top plates are TopMetal1 led up out of the MIM (as the kit's own cmim
is contacted at its minimum size; a 1.6 µm test of the kit's deck passes): the `outn` plates into a TopMetal2 bus,
the `outp` plates, under that bus, into a TopMetal1 bar; bus and bar join the TopMetal2 tank leads that run up to the
spirals outside the bank. Then the TopMetal1 VDD bar (pin `VDD`) and the two spirals with their ports down. The
`outp`/`outn` pins sit where the leads meet the spirals. Sizing notes are in `bench/README.md`.

A centre-tapped differential spiral would be smaller. The kit's LVS has an `inductor3` device for it, which
this spine has not tried yet.

### The spiral model (what every bench simulates)

The kit has no SPICE model for spirals. `crates/sro_gen/src/cells/spiral_model/` computes ours from the drawn
centre-line segments of whatever spirals a cell places (`inductor::centre_line`, `inductor_sym::centre_line_symmetric`),
the kit's ITF stack, and the kit's process specification (`libs.doc/doc/SG13G2_os_process_spec.pdf`, read at run
time with `pdftotext`: sheet resistance min/target/max and TC1 of TopMetal2/TopMetal1, TopVia2 resistance, epi and
bulk, passivation):

- **Inductance and resistance (`peec.rs`):** every lead, ring side, riser, TopMetal1 underpass and TopVia2 array is
  a bar of the drawn width and the metal's thickness. Partial self and mutual inductances (Greenhouse's sum): the
  exact Grover formula for parallel filaments (the self term through the rectangle's geometric mean distance, which
  is Ruehli's / Grover's bar formula), Neumann's integral for bars at 45 degrees, zero for perpendicular ones. R and
  L versus frequency from a filament split (cells of one skin depth at 10 GHz, graded to the surfaces): the bars that
  run side by side (the turns on one side) are solved together, so the proximity effect is in; bars farther apart
  couple through their uniform-current mutual inductance. Tests: Grover's bar formula, Grover's meeting-filaments
  formula, parallel vs Neumann, mesh convergence (doubling the filaments moves R at 4.5 GHz by < 2 %).
- **Metal corner and temperature:** sheet resistance of the corner times `1 + TC1 (T - 27 C)`. The kit's corner
  libraries carry no metal corner, so the **metal follows the kit's RES corner**: `res_typ` -> target,
  `res_wcs` -> maximum (14.5 mOhm/sq TopMetal2), `res_bcs` -> minimum (7.5 mOhm/sq). The netlist keys on the
  `rsh_rppd` that `cornerRES.lib` sets per section; temperature through `tc1` on every conductor resistor.
- **Capacitance:** the lines as coupled microstrip over the substrate (Hammerstad & Jensen, Garg & Bahl 1979): plate
  and fringe to the substrate, the even-mode fringe where a turn faces its neighbour, the pair's mutual capacitance
  plus the oxide-filled sidewall, the passivation over the gap; TopMetal1 crossings as overlap grown by the gap.
- **Substrate:** the spiral's footprint as a disc of equal area on the 50 Ohm-cm bulk (spreading resistance
  `rho/4r`, capacitance `4 eps_si r`) plus the 20 Ohm-cm epi's vertical resistance; each node's oxide capacitance
  reaches ground through its share.
- **Network and lumped model (`network.rs`, `lumped.rs`):** the bars, node capacitances and substrate branches are
  solved as a network for the ports' Z matrix. The netlist carries a 2-pi per spiral with a three-rung skin-effect
  ladder (R0, L0, rung inductances fitted by linear least squares to the computed series impedance, 0.1-20 GHz;
  oxide/substrate shunts at the ends and the middle and a port-to-port C fitted to the computed single-ended and
  differential impedances). Tested: |Z| and phase within 2 % of the computation from 1 to 8 GHz, at the typical
  corner and at the maximum-metal corner at 85 C (the scaled network).
- **The tank's two spirals are one subcircuit** `spirals_sro_core` with the computed mutual inductance between them
  as K elements, so every bench (schematic and extracted) simulates the coupling.

`sro-gen spiral --turns N --width W --space S --inner-d D [--freq F] [--style single|symmetric] [--metal min|typ|max]
[--temp C] [--gds FILE] [--sweep FILE]` draws one spiral alone and prints `quantity value unit`: L_dc, R_dc, L_se,
Q_se (port 2 grounded), L_diff, Q_diff (Z11-Z12-Z21+Z22), srf_se, srf_diff, then the current-sheet L (second method)
and the model's parts. `make spiral` holds the model against the measured IHP spiral L6n2 (spec rows `spiral_*`),
prints the tank spiral by both methods and writes `build/spiral/spiral_lq.png`.

The LVS netlist carries the kit's `inductor` device card (`w s d nr_r`), and the kit's LVS measures those
parameters from the drawing.

## Sign-off

- **DRC** (`signoff/drc.py`): the kit's `run_drc.py`, deep mode, full deck including the extra
  (`sg13g2_maximal`) rules, density off (the block is not a finished tile). The script counts the items
  per rule and fails on any.
- **LVS** (`signoff/lvs.py`): the kit's `run_lvs.py`, deep mode, device sizes compared. The verdict needs
  both the log and the lvsdb cross-reference to say match. Top-level ports are checked by our own code,
  with the same strictness as the kit's `flag_missing_ports`: every schematic port's layout net must
  carry the port's name. The kit's inductor recognition puts its own texts `LA`/`LB` on the spiral's port
  nets, so a port wired straight to a spiral reads `LB|outp` and the kit check fails on a correct layout.
  We therefore run the deck with `--ignore_top_ports_mismatch` and accept those two inductor texts beside
  the port name, and nothing else.
- **Extraction** (`signoff/pex.py`): `kpex --2.5D --mode RC --blackbox True`, with TICER reduction
  (tau 0.1 ps, about 0.003 rad at 4.5 GHz), which cut a bench's run time about 5x (197 s to 36 s for the
  current bench, with the same current to 4 digits). klayout-pex 0.6.12 cannot model the kit's `IND.pin` layer in RC mode; it stops with
  "tech info can't model ... ind_pin". So the generator also writes an extraction input without the
  spirals. `pex.py` then splices our lumped spiral models back onto the port nets `VDD`/`outp`/`outn`,
  which sit where the leads meet the spirals. The TopMetal1 VDD bar's resistance between its centre (the
  `VDD` pin) and the spirals is therefore not in the extracted view (under 1 Ω per side, against about
  14 Ω in each spiral).
- **A fixed layout gives a fixed extracted netlist, byte for byte.** klayout-pex itself is deterministic for a
  given LVS database, but the KLayout LVS run it starts first is not (KLayout 0.30.8: the order of layers,
  nets and devices and the way net shapes are cut into polygons change from run to run, and with them the
  order of every card and up to 1.7 % of 65 coupling capacitances). The cause is Ruby's garbage collector
  freeing temporary layers at different moments: `pex.py` runs that LVS with the collector off (a marker in
  the LVS log proves it) and `PYTHONHASHSEED=0`, then writes the netlist in a canonical order
  (`signoff/pexcanon.py`): core ports in the schematic's order, devices by model and layout location (read
  from the LVS database), internal nets numbered by structure, R and C sorted by their nets and value; values
  keep kpex's own digits. It checks that the rewritten netlist is the same circuit, card for card. This matters
  beyond tidiness: the kit draws mismatch per instance in netlist order, so a fixed Monte Carlo seed gave
  47.7 and 49.1 dB on two extractions of one GDS before, and gives identical figures now. `make pexrepeat`
  extracts the GDS twice more and compares sha256 with the flow's netlist.

## Benches and the specification table

The benches are ngspice decks in `bench/` (see `bench/README.md`). All use trap integration with KLU, a fixed step
of 2 ps (`tstep` in `bench/stimulus.inc`; 5 ps was not converged), `set num_threads=1`, and run lengths fixed by a
count of quench periods (one period from the quench's top for `env`, `lin`, `mc`; two for `cur`) or of oscillation
periods after a fixed skip (`fr`). The trim pins are driven by ideal DC sources from the code (`.param code=16`,
`run_bench.py --set code=N`).
`bench/run_bench.py` writes the spec's conditions (supply, tones, input amplitude: the cond rows of
`spec/spec.tsv`) and the corner's temperature into every deck, so no deck restates them.

- **`cal`:** the small-signal |Z| peak at the `fr` bias for all 32 trim codes in one AC run: the calibration's
  predictor.
- **`fr`:** the free-running frequency, with the tail held at a DC current (80 µA into `q`, the quench's peak;
  320 µA tail), at the trim code of the run.
- **`qtank`** (stage `info`, extracted view, tt): the tank's Q at every trim code, pair off (AC: |Z| peak and its
  -3 dB width), printed as a table; row `q_tank` at the calibrated code.
- **`env`:** envelope gain at `fin_c` (100 µV peak differential input, sawtooth quench current into `q`).
  The same run gives the FM-to-AM ratio against `fin_lo` and `fin_hi`, and the average supply current. That
  current includes the quench source, taken over a whole quench period.
- **`mc`:** a fixed-seed mismatch Monte Carlo (seeds 1..20 on `tt_mm`, seed 1 twice). It gives the gain and
  the signal over the envelope that mismatch alone grows with no input; `scripts/mc_stats.py` prints every
  seed, mean, sigma, min and mean − 3 sigma, the figure of row `gain_mc`.
- **`lin`** (stage `diag`, extracted view, tt): the linear-mode check. It gives the compression at twice the
  input (about 0 dB when the SRO works in its linear mode) and the headroom to the saturated envelope.
- **`cur`** (stage `diag`, extracted view, tt): the supply and quench currents averaged over two whole quench
  periods.

`scripts/run_benches.py` (the one bench runner) reads the `MEAS` lines, so no figure is typed by hand, and
`scripts/spec_table.py` holds them against `spec/spec.tsv`, the one place for limits.

**The brief binds after extraction, at every corner, at the calibrated code.** Per corner the flow calibrates the
trim as a chip would (the code whose free-running f0 is closest to 4.5 GHz; bench/README.md) and measures there.
The 45 corners run on the **screening view** (`screen`): the extracted netlist itself at a 5 ps step, with the input
tones and the free-running frequencies mapped through the trapezoidal rule's frequency warping onto the benches'
2 ps (`scripts/warp.py`); at 5 ps unmapped, FM-to-AM would be 1.5 dB off. The **full view** (`extracted`, 2 ps) runs
at tt and at the screen's worst corner of every binding row (at least 5 corners, `make full`), at the code the
screen calibrated, and `scripts/screen.py check` holds the two views to 0.5 dB (gain, FM-to-AM) and 0.3 % (f0) at
every corner both ran. Worst case, margin, status and `UNMET:` are taken over the full view where it ran and the
screen elsewhere (and the layout, for area); the table's `at` column names the view of each worst case. The time
step is shown converged on the full view (`make stepcheck`: env at 2 ps and 1 ps at tt and the worst corner, rows
`step_gain_db`, `step_fmam_db`, limit 0.5 dB). The pre-layout schematic values (tt) are printed beside them for
information.
The schematic is made to predict the layout. Written as one card per MOS, it resonated 14.6 % above the
extraction: the kit model's outer gate fringe scales as `cfrw = 2e-16/ng`, so one `ng=15` card has about 25 %
less drain capacitance than the 15 one-finger cards the extractor writes, and the wiring's capacitance and
resistance were missing. Now `sro.spice` writes every MOS per finger with the drawn diffusion areas and
perimeters (`views/fingers.rs`; the CDL keeps W, L, ng for LVS), and the generator estimates the wiring of the
extraction input from the drawing and the kit's ITF stack: a 2.5-D capacitance per net (area, Sakurai–Tamaru
edge fringe, same-level coupling; `views/estimate.rs`) and a resistance network per net from its pin to every
source/drain column and gate finger, reduced exactly by star-mesh steps (`views/rnet.rs`). At tt the schematic
then gives f0 4.462 GHz, gain 60.92 dB, FM-to-AM 12.55 dB against the extraction's 4.472 GHz, 58.89 dB and
15.05 dB (-0.23 %, +2.0 dB, -2.5 dB); `scripts/crosscheck.py` holds them to 3 %, 3 dB and 3 dB (checks
`sch/*`, with cases on each side). FM-to-AM moves by 1.3 to 2.4 dB per 10 MHz of f0 (seen on two sizings), so
it is the touchiest of the three. The estimated R and C in `sro.spice` are parasitic estimates of the drawn
wiring, not design elements; the binding figures stay on the extracted view.

### Corners and conditions (one place each)

The corner files `bench/corners/<name>.inc` are the one definition of a corner: one `.lib` section each for
MOS, MIM and resistor, and one `.temp`. The benches load them; the PTAT quench takes its temperature from the
same `.temp`; the spec table prints its corner legend from them. The spec's `corners` row names the corners the
binding rows are held at (issue 7): the 45 corners MOS {tt, ss, ff, sf, fs} x MIM {cap_typ, cap_wcs, cap_bcs} x
T {-40, 27, 85} C, all at `res_typ` and the spec's VDD, 1.2 V, named `<mos>_<mim>_<temp>` after their content
(`ss_wcs_85`, `ff_bcs_m40`, `tt_typ_m40`, ...; the nominal one is `tt`). `bench/README.md` lists every corner
file. The row `pvt_cover` counts the corners of the brief's PVT set (5 MOS x 3 MIM x 3 RES x 3 temperatures = 135,
the spec's `pvt_*` rows) that the table holds: 45 of 135, so it stays in `UNMET` until the RES corners run too.
`tests/test_conditions.py` checks that the spec's corners are that set under those names, that the decks use them
and the spec's conditions, and that `bench/README.md`'s table and the spec table's legend agree with the files.

At every corner the flow calibrates the trim as a chip would (`scripts/run_benches.py --calibrate`, see
`bench/README.md`): the code whose free-running f0 is closest to `fin_c`, within 1 % (binding row `f0_cal`); f0,
gain, FM-to-AM and current are held at that code, and the mid code 16 is printed beside them (`*_mid`).

### Gates: every limit with a case on each side

Each gate has a case just past its limit that must fail and one just inside that must pass, run the way the
flow runs it; `make test` ends with the one gate table (gate, case, expected, got):

- **Spec rows** (`tests/test_gates.py` on `tests/cases/gates.tsv`): f0 low and high, gain, FM-to-AM, current,
  area, `gain_mc`, `pvt_cover`, `f0_cal` (each side), the trim's reach `trim_up`/`trim_down` (5 %) and step
  `trim_step` (1 %), the time-step rows `step_gain_db`/`step_fmam_db` (0.5 dB), a corner or a row with no number,
  a schematic-only miss that must not enter `UNMET`, and the screening view standing in for the full view at a
  corner the full view did not run (34.9 dB fails, 35.1 dB passes) but not where the full view has a figure. The just-past value sits at a corner that is not the worst one, so a worst case taken the
  wrong way is caught. A limit moved by more than 2x and a malformed results file are refused.
- **Monte Carlo**: 20 committed seeds whose spread puts mean − 3 sigma at 34.95 / 35.05 dB (every seed above
  35 dB) go through `mc_stats.py` and the spec table; a seed that gives another result on its rerun fails.
- **DRC** (`scripts/faults.py`, judged by `drc.py`'s normal exit): `spacing-cut` (Metal2 one grid step, 5 nm,
  under `M2.b`) fails with `M2.b`; `spacing-min` (exactly at it) passes; `no-guard-ring` fails with `LU.b`.
- **LVS** (judged by `lvs.py`'s normal exit): the design matches; `width-step` (one device one grid step wider
  in the layout), `pin-wrong-net` (the `q` text on the `rfp` metal), `tank-short`, `net-open` and
  `tail-mis-sized` fail.
- **Gain** on the extracted view: `pair-half-width` fails the gain row.
- **LVS, trim:** `trim-half-width` (the largest trim switch, sw4, drawn at half its netlist width) fails.
- **Calibration** (`tests/test_calibration.py`, the calibration logic without ngspice and end to end with a
  stand-in bench): a stuck code (every code gives the same f0, 4.62 GHz) finds nothing within 1 % and fails; a
  code 1.01 % off fails and 0.99 % passes, on each side; the ends of the range and a non-monotonic trim are reported.

| fault | change | caught by |
|---|---|---|
| `pair-half-width` | cross-coupled pair at half width, netlist and layout | the gain row FAILs (extracted, tt) |
| `tank-short` | a Metal3 bar shorting `outp` to `outn` | LVS mismatch |
| `net-open` | a gap in the `outp` Metal3 vertical | LVS mismatch |
| `tail-mis-sized` | tail drawn at twice the netlist width | LVS mismatch |
| `width-step` | input device drawn 5 nm (one grid step) wider than the netlist | LVS mismatch (W 2.005 vs 2) |
| `pin-wrong-net` | the `q` net-name text on the `rfp` metal, shapes unchanged | LVS port check |
| `spacing-cut` | Metal2 tracks one grid step under the minimum space `Mn_b` | DRC `M2.b` |
| `spacing-min` | the same tracks at exactly `Mn_b` (not a fault) | DRC clean |
| `no-guard-ring` | guard ring left out | DRC `LU.b` (the kit's latch-up rule) |
| `trim-half-width` | trim switch sw4 drawn at half its width | LVS mismatch |
| stuck code (test) | the trim does not move f0 | calibration FAIL: no code within 1 % |

### Cross-check: each figure against an independent one

`scripts/crosscheck.py` (stage `xcheck`) prints one table and fails beyond a stated tolerance;
`tests/test_crosscheck.py` plants a disagreement just past and just inside each tolerance, a factor of 2, swapped
tones, a ratio upside down and min taken for max, in a copy of a real run's figures:

| check | figure | independent | tolerance |
|---|---|---|---|
| f0/fosc | `fr` f0 (zero crossings, 320 µA DC tail) | `env`'s f_osc, 10 cycles at the envelope peak (the ramp's top bias), another bench | 3 % |
| f0/center | `fr` f0 | the receive centre fitted to the three envelopes (a parabola in ln envelope through 4.25, 4.5, 4.75 GHz); it ties each envelope to its tone | 1.5 % |
| fm_am | `env`'s FM-to-AM | recomputed from the three envelopes, `20 log10(env_c / max(env_lo, env_hi))` | 0.01 dB |
| gain | `env` | the `lin` deck's 1x envelope over vin, and the `mc` deck's nominal run | 0.5 dB |
| current | `env`, one quench period | `cur`, two whole periods | 2 % |
| area | GDS bounding box (KLayout) | LEF `SIZE` (text) | 0.1 % |
| screen | the screening view's f0, gain, FM-to-AM at every corner the full view ran (5 or more) | the full extracted view at 2 ps, same code (`scripts/screen.py check`) | 0.3 %, 0.5 dB, 0.5 dB |
| trim reach | `trim_up`/`trim_down` at tt (AC prediction rescaled by fr/AC at the calibrated code) | fr at codes 0 and 31 on the full view | fr − AC within −0.3..+1.0 points (the AC estimate may understate the reach, not overstate it) |
| step | gain, FM-to-AM at 2 ps | the same runs at 1 ps (`scripts/step_check.py`, rows `step_*`) | 0.5 dB |
| response | env's gains at 4.25/4.5/4.75 GHz | the 21-point response sweep (`scripts/fmam_response.py`), other runs and instances | 0.1 dB |

## Placing the block (LEF)

`build/sro/sro.lef` describes macro `sro_core`, CLASS BLOCK, 376.000 × 251.240 µm. Its origin is the
lower-left corner. `FOREIGN sro_core -157.420 -9.560` gives that corner in the GDS cell's coordinates,
so a GDS merge after placement (KLayout, as ORFS does it) lands the GDS on the LEF.

Pins, in macro coordinates (µm), as the LEF gives them:

| pin | direction / use | layer | rectangle | where |
|---|---|---|---|---|
| trim4 | input, signal (trim code, MSB) | Metal3 | (163.195, 0.000)–(163.485, 0.580) | bottom edge |
| trim1 | input, signal (trim code) | Metal3 | (170.655, 0.000)–(170.945, 0.580) | bottom edge |
| rfn | input, signal | Metal3 | (172.600, 0.000)–(172.890, 0.580) | bottom edge |
| q | input, signal (quench current) | Metal3 | (186.385, 0.000)–(186.675, 0.580) | bottom edge |
| rfp | input, signal | Metal3 | (203.110, 0.000)–(203.400, 0.580) | bottom edge |
| trim0 | input, signal (trim code, LSB) | Metal3 | (204.795, 0.000)–(205.085, 0.580) | bottom edge |
| trim2 | input, signal (trim code) | Metal3 | (208.945, 0.000)–(209.235, 0.580) | bottom edge |
| trim3 | input, signal (trim code) | Metal3 | (214.875, 0.000)–(215.165, 0.580) | bottom edge |
| VSS | inout, ground | Metal1 | (190.740, 0.580)–(191.320, 0.950) | guard ring, 0.58 µm above the bottom edge |
| VDD | inout, power | TopMetal1 | (184.140, 44.520)–(191.860, 48.380) | middle of the VDD bar, inside the block; TopMetal2 above it and Metal5 below it are free for a strap |
| outp | output, analog | TopMetal2 | (98.665, 61.380)–(102.525, 65.240) | left spiral's port, just below its marker |
| outn | output, analog | TopMetal2 | (255.665, 61.380)–(259.525, 65.240) | right spiral's port |

**Keep-outs.** Every routing metal, Metal1 to TopMetal2, is blocked over the spirals: one box,
(0.000, 65.240)–(376.000, 251.240), the top 186 µm of the block, over both spiral markers and the 4 µm
channel between them. Metal of another net over, under or between the spirals couples into the tank and
costs Q. Below it, each metal's real metal is blocked as boxes: the pair at the bottom centre on
Metal1–Metal5, the VDD bar on TopMetal1, the tank leads on TopMetal2. Each pin keeps a clear frame, one
width plus one spacing of its layer. Beside outp/outn the TopMetal2 keep-out stands back 1.07 µm along the
marker edge for 14 µm, so that a wire reaches the pin from the side (TopMetal2 is the top layer); no wire
gets into the marker. Keep metal fill off the spiral area too.

**Routing layers.** outp/outn are on TopMetal2, so the signal routing range must reach it. In ORFS set
`MAX_ROUTING_LAYER = TopMetal2`; the ihp-sg13g2 default, Metal5, stops global routing with GRT-0029.
Route outp/outn on the thick metals and keep them short and symmetric; they are the tank nodes.

**Orientation: R0 (N) only.** Place the block FIXED in N. The LEF declares no SYMMETRY, so a placer
keeps it unflipped. The kit's inductor LVS numbers a spiral's terminals by position (terminal 1 is the
port with the smaller x) and does not treat them as interchangeable. The CDL lists ind_p as (VDD,
outp) and ind_n as (outn, VDD).
- R180 and MY (flipped left to right) swap both spirals' terminals. LVS then pairs outp with outn and
  rfp with rfn, and the port check fails (measured).
- MX (flipped top to bottom) keeps the terminal order and passed LVS in our run, but it mirrors each
  spiral, which the kit notes forbid, and it is not signed off: do not use it.
- The 90° rotations are untested.

**Chip-level LVS.** The kit's deck extracts the spirals in the parent cell, not inside sro_core. Compare
with sro_core flattened.

**Check.** `make route` (part of `make sro` and `make test`) runs `signoff/route_lef.py`. OpenROAD reads
the platform's `sg13g2_tech.lef` and `sro.lef`, builds a die 20 µm larger than the block on each side,
places the block in N and routes a net from a die-edge IO pin to each signal pin (global_route, then
detailed_route). It prints one line per pin and `OpenROAD route sro_core: 5 nets, 0 violations`. It
fails on any violation, any net whose wire does not join both pins, or a LEF OpenROAD throws away, and
says `nokit:` (exit 3) without openroad or the platform. `tests/test_route_lef.py` (in `make unit`)
checks that the old LEF fails: `tests/cases/route_old_macro_semicolon.lef` (the macro is thrown away)
and `tests/cases/route_old_bbox_obs.lef` (no access point to outp).

## Code map

| path | layer |
|---|---|
| `crates/sro_model` | The analysis model (frequency-domain linear SRO: signal, noise, K, SNR) and `sro-model`. |
| `crates/sg13g2_tech` | The technology, read from the kit at run time: rules (`sg13g2_tech_default.json`), layers (`sg13g2.lyp`), stack (`sg13g2_typ.itf`); device drawers (NMOS, p+ ring, cap_cmim, via stacks). |
| `crates/sro_gen/src/circuit.rs` | The circuit description that feeds every view. |
| `crates/sro_gen/src/cells` | The cells: `pair` (pair, tail, mirror, input pair in the guard ring), `tank` (MIMs), `inductor` (single-ended spiral: drawing, centre line, current-sheet L), `inductor_sym` (symmetric interleaved spiral, used for the silicon check), `spiral_model` (the spiral model: `peec` partial inductance and filament split, `process` the kit's process spec, capacitance and substrate in `mod`, `network` the solve, `lumped` the 2-pi fit and its SPICE), `core` (sizes, floorplan, faults). |
| `crates/sro_gen/src/views` | The writers: SPICE (with the spirals' coupled model, per-finger MOS cards `fingers`, the wiring estimate `estimate`/`rnet`), CDL, GDS (gds21, fixed dates, so a rerun is byte-identical), LEF (lef21, rectangles). `sro-gen spiral` lives in `src/spiral_cli.rs`. |
| `signoff/` | DRC, LVS and PEX wrappers (the extracted netlist put in canonical order), the klayout-pex venv, and the OpenROAD route check of the LEF. |
| `bench/` | ngspice benches, corners (the one definition of each), the hand-sizing netlist and records. |
| `scripts/` | The bench runner, spec table and its reader (`specdb.py`), Monte Carlo statistics, PVT cover, cross-check, area, faults, gate table, stage timer and kit check. |
| `spec/spec.tsv` | The specification table: every row of the brief, with the brief's figure; the bench conditions and corner sets as cond rows. |
| `tests/` | Tests of the scripts against committed cases (`tests/cases/`): gates, cross-check, conditions, nokit, canonical extraction, the LEF in OpenROAD; `tests/fixtures/l6n2_measured.tsv`, the measured spiral (figures from the public study the kit notes quote). |

Crates: gds21 and lef21 `3.0.0-pre.2`, as the issue names them; both are served. lef21 pre.2 cannot write
PATH shapes, so the LEF uses rectangles only, and KLayout reads it back. It writes `MACRO name ;`, which
OpenROAD's LEF reader rejects (LEFPARS-1); the LEF writer corrects that line.

`sro-model` (the analysis model) computes this project's own operating point
(`sro-model run --f0 4.5e9 --fq 50e6 --q0 8`: K 41.2 dB, within 0.01 dB of a time-domain integration),
refuses a run too large to finish by a stated count (1e11 complex multiply-adds, 1e8 stored values), reports a
closed stdout as an error, and refuses a missing output folder. Its total signal and noise powers are pinned
against independent computations (closed-loop quadrature for a constant quench, RK4 time-domain integration
for a time-varying one), tight enough that a factor of 2 fails.

## Known limits

- **45 of the brief's 135 corners.** The table holds MOS x MIM x T at `res_typ` (issue 7's set); `pvt_cover`
  (45 of 135) stays in `UNMET` until the RES corners run too. The RES corner also sets the spirals' metal (issue 6):
  at `res_wcs` and 85 C the spirals are about 1.7x lossier, which raises the start-up threshold; those corners
  are not in the table yet.
- **The gain is exponential in the quench current** (about 1.1 dB/µA near the peak at tt). The bench's ideal
  PTAT quench (80 µA peak, one value for every corner) holds the gain at all 45 corners; the quench generator
  (issue 8) must track the threshold over PVT, including the RES/metal corner.
- **The screening view** is the extracted netlist at 5 ps with trap's warping mapped out; it reads the gain about
  0.2 dB low against the full view (the quench ramp's own discretisation), shown at every corner the full view ran.
- **The trim's reach and step** (`trim_up`, `trim_down`, `trim_step`) come from the AC sweep of every code,
  rescaled by fr/AC at the calibrated code (and the steps by the measured fr/AC step ratio); fr itself runs only at
  the codes the calibration needs, at codes 0 and 31 at tt (the cross-check).
- **The SNR stretch row** is not measured yet.
- **Spiral model against silicon:** L within 5 % and Q at 1 GHz within 20 % of the measured IHP L6n2, but Q at
  5 GHz about 19 % high and the differential self-resonance about 17 % high (`spiral_srf` in UNMET): the model's
  shunt path is too small. Its substrate return is a disc on the bulk to a distant ground; the measured spiral sat
  in a probe frame whose ground is close (the study fitted 623 Ohm / 109 fF where our disc gives about 960 Ohm /
  56 fF), and the lead and pad geometry of the measured structure is not known to us. The spirals are not extracted
  by kpex (the model is spliced at their ports).
