# CLARQ SRO core — IHP SG13G2

A super-regenerative oscillator (SRO) core for a 4.5 GHz FM-UWB sensor-node receiver, on IHP SG13G2 with
1.2 V `sg13_lv` devices. A Rust generator writes the SPICE netlist, the CDL, the GDS and the LEF of the core
from one circuit description. The flow signs the core off with the kit's own DRC and LVS decks, extracts it
with klayout-pex, simulates the schematic and the extracted netlist at three corners with ngspice, and holds
every figure against the one specification table (`spec/spec.tsv`).

Before any transistor work there is a Rust model of the linear-mode frequency-domain SRO analysis
(Bonet-Dalmau et al., `../shared/references/001_*.txt`). It prints the paper's reference case with our
figures beside the paper's, for comparison only.

## Set-up and the two commands

You need a machine of the project's kind: Debian with Rust, ngspice 45, KLayout 0.30 (with
`$PYTHON_EXE`, default `/opt/eda/bin/python3`, holding the `klayout` module), and the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`). The Makefile installs the one Python tool the flow
needs, klayout-pex, into a venv inside `build/` (`signoff/pex.mk`: Python 3.12, `uv==0.13.15`,
`klayout-pex==0.6.12`, `klayout==0.30.12`). The two commands below do all the remaining set-up.

| command | what it does | what it prints |
|---|---|---|
| `make sro` | The main job, in order: the model reference case; generate the views; full DRC; LVS; RC extraction; benches on the schematic and the extracted netlist at tt/ss/ff; fixed-seed mismatch Monte Carlo; area; the specification table; the `lin` and `cur` diagnostic benches. | The model table against the paper. `DRC sro_core: 0 errors`. `LVS sro_core: match`. Extraction counts. Per-run simulation times. The Monte Carlo table. The specification table with every view and corner, worst case, margin and status. The `UNMET:` list. The diagnostic figures (compression, headroom, currents). Each stage's wall time. |
| `make test` | Unit tests (Rust crates and the spec-table script), everything in `make sro`, then the planted faults. `.ci/run` calls exactly this. | All of the above, plus the fault table (fault → check → caught) and the stage times. |

Any stage that misses fails the command. That covers a DRC error, an LVS mismatch, a failed extraction, a
failed or incomplete simulation, a fault that is not caught, and a missing kit or tool. A missing kit prints
`nokit: ...` and exits non-zero. An unmet binding row is always printed in `UNMET:`. It fails the flow only
from the first release on (a `v*` tag), as the project rules say. Ngspice runs single-threaded and
`JOBS` (default `nproc`) of them run at once. `CORNERS` (default `tt,ss,ff`) can be narrowed.

Outputs go to `build/`, which is never committed:

| path | contents |
|---|---|
| `build/model/reference.tsv` | The model's reference case: `quench K_dB Psig_dBV Pnoise_dBV SNR_dB`. |
| `build/sro/` | `sro.spice` (simulation: X cards and our spiral model), `sro.cdl` (LVS), `sro.gds`, `sro.lef`; `sro_pex_in.gds`, `sro_pex_in.cdl`, `sro_spirals.spice` (the extraction input, see below). |
| `build/drc`, `build/lvs` | The kit decks' reports (`*.lyrdb`, `*.lvsdb`). |
| `build/pex/sro_pex.spice` | The extracted netlist, cell `sro_core_pex`, in the schematic's port order. |
| `build/sim/<view>/<corner>/<bench>/` | One run folder per ngspice run (deck, log). `build/sim/meas.tsv` holds every measurement. |
| `build/results.tsv` | `row view corner value`: every figure that the benches and the area script measured. |
| `build/spec.tsv` | `row view corner value limit status`. |
| `build/faults/<fault>/` | The views and checks of each planted fault. |
| `build/stages.tsv` | Stage wall times. |

Run single steps with `make model`, `make views`, `make drc`, `make lvs`, `make pex`, `make sim`, `make mc`,
`make diag`, `make faults`. `target/release/sro-gen --help` lists the generator's options: `--fault NAME` plants a
fault, and `--param name=value` changes a size for sizing studies (never for sign-off).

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
- **Tank:** two single-ended octagonal spirals from VDD to `outp` and to `outn` (5 turns, w 5 µm,
  s 2 µm, d 100 µm, about 5 nH each). Two `cap_cmim` of 3.7 × 3.7 µm are cross-connected between `outp`
  and `outn`, so each node sees one top plate and one bottom plate.
- **Guard ring:** a p+ ring around all NMOS, tied to VSS.

The layout places the pair row in its guard ring at the bottom, with pins `rfp`, `rfn`, `q` (Metal3) and
`VSS` (Metal1) on the bottom edge. Above it run the TopMetal2 tank leads with the two MIMs between them, then
the TopMetal1 VDD bar (pin `VDD`), then the two spirals with their ports down. The `outp`/`outn` pins sit
where the leads meet the spirals. Sizing and hand analysis are in `bench/README.md`.

A centre-tapped differential spiral would be smaller. The kit's LVS has an `inductor3` device for it, which
this spine has not tried yet.

### The spiral's lumped model (what every bench simulates)

The kit has no SPICE model for spirals. `crates/sro_gen/src/cells/inductor.rs` computes ours from the drawn
geometry and the kit's ITF stack, and writes it into `sro.spice` as `.subckt spiral_<name> p1 p2 sub`
(Rs + Ls in series, Cs across, Cox/2 to the substrate at each port):

- **L:** the current-sheet expression for octagons (Mohan et al., JSSC 1999),
  `mu0 n^2 d_avg 1.07/2 (ln(2.29/rho) + 0.19 rho^2)`, with d_out and d_in read from the drawn polygons.
- **R at 4.5 GHz:** the TopMetal2 centre-line length over width times the ITF sheet resistance, plus the
  TopMetal1 underpasses and the TopVia2 arrays (ITF RPV), with the skin effect
  `R_ac = R_dc t / (delta (1 - exp(-t/delta)))`, `delta = sqrt(rho / (pi f mu0))`. This is the one-sided
  formula, so it is pessimistic.
- **Cox:** `eps0 eps_eff A / h`, with the height and effective permittivity of the dielectrics below
  TopMetal2 taken from the ITF. It has no fringe term and no substrate loss.
- **Cs:** the underpass overlap, `(n-1) eps w^2 / t`.

The LVS netlist carries the kit's `inductor` device card instead (`w s d nr_r`), and the kit's LVS
measures those parameters from the drawing.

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

## Benches and the specification table

The benches are ngspice decks in `bench/` (see `bench/README.md`). All use trap integration, a fixed step of
5 ps (2 ps for the frequency bench), `set num_threads=1`, and run lengths fixed by a count of quench periods.

- **`fr`:** the free-running frequency, with the tail held at a DC current.
- **`env`:** envelope gain at 4.5 GHz (100 µV peak differential input, sawtooth quench current into `q`).
  The same run gives the FM-to-AM ratio against 4.25 and 4.75 GHz, and the average supply current. That
  current includes the quench source, taken over a whole quench period.
- **`mc`:** a fixed-seed mismatch Monte Carlo (seeds 1–3). It gives the gain and the signal over the
  envelope that mismatch alone grows with no input.
- **`lin`** (stage `diag`, extracted view, tt): the linear-mode check. It gives the compression at twice the
  input (about 0 dB when the SRO works in its linear mode) and the headroom to the saturated envelope.
- **`cur`** (stage `diag`, schematic, tt): the supply and quench currents averaged over two whole quench
  periods, a cross-check of the `env` figure.

`lin` and `cur` hold no row of the table. They run in their short form so that every bench is exercised.

`scripts/run_benches.py` reads the `MEAS` lines, so no figure is typed by hand, and
`scripts/spec_table.py` holds them against `spec/spec.tsv`.

**The brief binds after extraction.** Worst case, margin, status and `UNMET:` are taken over the extracted
view (and the layout, for area). The pre-layout schematic values are printed beside them for information.
The schematic resonates about 17 % higher than the extraction. About half of that is routing capacitance and
resistance. The other half is the kit model itself: the same 30 µm pair written as one `ng=15` card has
about 25 % less drain capacitance than as the 15 separate fingers the extractor writes. The tank is sized
for the extracted view. The schematic therefore misses f0 and FM-to-AM, and the table shows it.

Corners: tt = mos_tt/cap_typ/res_typ at 27 °C; ss = mos_ss/cap_wcs/res_wcs at 85 °C; ff = mos_ff/cap_bcs/res_bcs
at −40 °C. All run at VDD 1.2 V. The quench current in the bench is PTAT (scaled by T/300 K), as the quench
generator is to deliver it. `bench/results/` records the crossed MOS/MIM corners, which the table does not
hold (see below).

## Planted faults

`make test` plants each fault with `sro-gen --fault NAME`, never by editing a file, and fails unless the
named check catches it:

| fault | change | caught by |
|---|---|---|
| `pair-half-width` | cross-coupled pair at half width, netlist and layout | the gain row FAILs (extracted, tt) |
| `tank-short` | a Metal3 bar shorting `outp` to `outn` | LVS mismatch |
| `net-open` | a gap in the `outp` Metal3 vertical | LVS mismatch |
| `tail-mis-sized` | tail drawn at twice the netlist width | LVS mismatch |
| `spacing-cut` | Metal2 tracks at half the minimum spacing | DRC `M2.b` |
| `no-guard-ring` | guard ring left out | DRC `LU.b` (the kit's latch-up rule) |

## Code map

| path | layer |
|---|---|
| `crates/sro_model` | The analysis model (frequency-domain linear SRO: signal, noise, K, SNR) and `sro-model`. |
| `crates/sg13g2_tech` | The technology, read from the kit at run time: rules (`sg13g2_tech_default.json`), layers (`sg13g2.lyp`), stack (`sg13g2_typ.itf`); device drawers (NMOS, p+ ring, cap_cmim, via stacks). |
| `crates/sro_gen/src/circuit.rs` | The circuit description that feeds every view. |
| `crates/sro_gen/src/cells` | The cells: `pair` (pair, tail, mirror, input pair in the guard ring), `tank` (MIMs), `inductor` (spiral and its model), `core` (sizes, floorplan, faults). |
| `crates/sro_gen/src/views` | The writers: SPICE, CDL, GDS (gds21, fixed dates, so a rerun is byte-identical), LEF (lef21, rectangles). |
| `signoff/` | DRC, LVS and PEX wrappers, and the klayout-pex venv. |
| `bench/` | ngspice benches, corners, the hand-sizing netlist and records. |
| `scripts/` | The bench runner, spec table, area, faults, stage timer and kit check. |
| `spec/spec.tsv` | The specification table: every row of the brief, with the brief's figure. |

Crates: gds21 and lef21 `3.0.0-pre.2`, as the issue names them; both are served. lef21 pre.2 cannot write
PATH shapes, so the LEF uses rectangles only, and KLayout reads it back.

## Known limits (not covered by this spine)

- **Crossed corners fail FM-to-AM.** ff MOS with cap_wcs, and ss with cap_bcs, move f0 in the same
  direction by about 2.4 %. That fails the FM-to-AM ratio (about 3 dB); see `bench/results/cross.txt`
  (hand-sized netlist). The paired corners in the table pass. A MIM trim would be needed.
- **The gain is exponential in the quench current** (about 1.6 dB/µA near the peak). The PTAT quench holds
  it across the paired corners. The quench generator must track temperature, and better also tank loss.
- **The SNR stretch row** is not measured yet.
- **Spiral model:** no substrate loss and no temperature coefficient. The spirals are not extracted.
