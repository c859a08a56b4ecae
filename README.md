# CLARQ: an SRO for a 4.5 GHz FM-UWB sensor-node receiver, IHP SG13G2

A super-regenerative oscillator (SRO) for the receiver of a 4.5 GHz FM-UWB sensor node, on IHP SG13G2 with 1.2 V
`sg13_lv` devices, grown block by block (`blocks/<name>/`). A Rust generator writes every view of a block (SPICE,
CDL, GDS, LEF and the extraction input) from one circuit description; the flow (`flow/`) signs the block off with
the kit's own DRC and LVS decks, extracts it with klayout-pex, simulates the extracted netlist with ngspice over the
specification's corners, and holds every figure against the block's specification table. Nothing in this file is a
measured figure: each block's figures are in its datasheet, which the flow writes.

## Set-up

You need a machine of the project's kind: Debian with ngspice 45, KLayout 0.30 (with `$PYTHON_EXE`, default
`/opt/eda/bin/python3`, holding the `klayout` module), OpenROAD with the ORFS `ihp-sg13g2` platform (`$FLOW_HOME`,
default `/opt/orfs/flow`), a Python >= 3.12 for klayout-pex (pyenv's 3.12 here), and the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`). The Makefile installs klayout-pex into a venv inside `build/`
(`signoff/pex.mk`: `uv==0.13.15`, `klayout-pex==0.6.12`, `klayout==0.30.12`, into `build/venv`; the Python is found
by `flow/find_python.sh`, never by a user's home path).

`.ci/run` sets up the rest on a fresh machine and with an empty `HOME`: the Debian packages the flow calls when
missing (make, git, pdftotext, python3-matplotlib, ...), and Rust. The image's rustup proxies need a `RUSTUP_HOME`
in the user's home; when they cannot run, CI installs Debian's `cargo` and `rustc` (1.85) and fetches the crates
from crates.io into a fresh `CARGO_HOME`. Then it runs exactly `make test`.

Crates: gds21 and lef21 are `3.0.0-pre.2`. lef21 pre.2 cannot write PATH shapes, so the LEF uses rectangles only,
and KLayout reads it back. It writes `MACRO name ;`, which OpenROAD's LEF reader rejects (LEFPARS-1); the LEF writer
corrects that line. The block declarations (`blocks/<name>/block.toml`) are read with the `toml` crate in Rust (the
generator) and with Python's `tomllib` in the flow (`flow/blocks.py`): one file, two readers.

## The two commands

| command | what it does |
|---|---|
| `make sro` | Every built block through its flow, in order: the analysis model's reference case; the views; DRC; LVS; RC extraction; the block's benches, calibration and checks; its specification table; its cross-checks and plots; the LEF routed by OpenROAD (not for `primitives`, a test vehicle placed in no design whose pins sit on the devices' own metal: its stage says so, and its LEF is checked against the GDS, the CDL and its README); its datasheet. Then the stage times and the one summary. |
| `make test` | `make unit` (the Rust crates' tests and every `tests/test_*.py` against committed cases), then every built block's flow plus a repeat extraction that must be byte-identical (`pexrepeat`) and its planted faults (`faults`), the blocks side by side (one make per block, its stages in order, its output printed whole when it ends), then the one gate table, the stage times and the summary. `.ci/run` calls exactly this. |
| `make BLOCK=<name> views drc lvs pex sim spec` | One built block's stages (default `BLOCK=sro_core`); any stage name of the Makefile or of `blocks/<name>/block.mk` works the same way (`datasheet`, `faults`, `route`, ...). |

What they print: for every block its own specification table (each row with its unit, the specification's figure,
the limit, the nominal value, the worst value with the corner and view it sits at, margin and status), a per-corner
table, and the block's rows not met (`Not met (<block>):`); then the stage wall times (`build/stages.tsv`); then **one summary** over every
declared block, a line per block and specification row, ending in **one `UNMET` list** over the whole specification:
every binding row not met, every stretch row not measured, every declared bench, fault or block not built yet.
`UNMET` is empty only when every block is built and every row met. `make test` adds the fault table of each block
and the gate table (gate, case, expected, got).

Any stage that misses fails the command: a DRC error, an LVS mismatch, two extractions that differ, a failed or
incomplete simulation, a Monte Carlo seed that gives another result on its rerun, a cross-check beyond its
tolerance, a routing violation, a gate case or planted fault that does not come out as expected. A missing kit or
tool stops every tool with a line `nokit: ...` and exit 3. An unmet binding row is always listed in `UNMET`; it fails
the flow from the first release on (a `v*` tag). Ngspice runs single-threaded, `JOBS` (default `nproc`) at once.

Outputs go to `build/`, never committed: per block `build/<block>/` holds `views/` (the generator's
`<top>.spice`, `<top>.cdl`, `<top>.gds`, `<top>.lef`, `<top>_pex_in.gds`, `<top>_pex_in.cdl`, `<top>_spirals.spice`),
`drc/`, `lvs/`, `pex/` (`<top>_pex.spice`), `results/*.tsv` (each stage's rows `row view corner value`),
`results.tsv`, `spec.tsv`, `rows.tsv`, `unmet.tsv`, `datasheet.md` and the block's own files (for `sro_core`:
`calibration.tsv`, `sim*/` run folders, `faults/`, `spiral/`, `fmam/`, `corner_map.png`). Over all blocks:
`build/summary.tsv`, `build/unmet.tsv`, `build/stages.tsv`, `build/model/reference.tsv`.

The generator alone: `target/release/sro-gen --block sro_core --out DIR` writes the views of the top cell
`sro_core`; `--list-faults` prints the fault names (their descriptions and the check that must catch each are in
`blocks/sro_core/faults.tsv`), `--fault NAME` plants one, `--param name=value` changes a size for sizing studies
(never for sign-off; each parameter has a stated range). A failed run leaves no view behind. `--block primitives`
writes the drawers' proof block the same way (hierarchical views; its faults in `blocks/primitives/faults.tsv`; no
`--param`: its sizes are the ends of the drawers' stated ranges and a typical size).

## Blocks

| block | status | what it is | README |
|---|---|---|---|
| `primitives` | built | the device drawers proven on their own: `sg13_lv_nmos`, `sg13_lv_pmos` with its n-well tap, the n-well tap ring and `rppd`, each at its smallest, a typical and its largest size, and a two-level cell; each drawn device held against the kit's model after extraction | [blocks/primitives/README.md](blocks/primitives/README.md) |
| `sro_core` | built | SRO core: NMOS cross-coupled negative-gm pair, LC tank of two drawn spirals and a 5-bit trim bank, differential input pair; the quench current enters at `q` | [blocks/sro_core/README.md](blocks/sro_core/README.md) |
| `quench` | not built (this release) | sawtooth quench generator: a current-charged cap_cmim ramp reset by a switch, turned into current by an OTA-driven transconductor with an rppd feedback resistor | [blocks/quench/README.md](blocks/quench/README.md) |
| `sro` | not built (this release) | the SRO: `sro_core` and `quench` laid out whole as one block, where the specification's binding rows hold | [blocks/sro/README.md](blocks/sro/README.md) |
| `rectifier` | not built (next release) | differential-drive RF rectifier that harvests the node's supply | [blocks/rectifier/README.md](blocks/rectifier/README.md) |
| `startup` | not built (next release) | start-up circuit that releases the receiver's bias once the harvested rail is up | [blocks/startup/README.md](blocks/startup/README.md) |

Each block's datasheet is `build/<block>/datasheet.md`, written by the flow (`flow/datasheet.py`) from what its
stages measured: conditions, the specification table with corners, limits and margins, the per-corner table, the
block's rows not met, its plots and stage times. It is never copied by hand into a README; read it there after
`make sro`. A block not built has no datasheet; the summary lists what it lacks.

## Rules of the flow

- **One specification table per block** (`blocks/<name>/spec.tsv`): every row with the specification's figure in
  words and its limit as the flow reads it. The limit equals the figure and never changes; `flow/spec.py` refuses a
  table whose limit is not its figure, and a row or condition that two blocks state differently. The bench
  conditions (supply, tones, input amplitude, seeds, the PVT set) are the table's `cond` rows.
- **Corners from one table**, `flow/corners.tsv`: each corner's MOS, MIM and RES sections, temperature, supply and
  the spirals' metal corner, named `<mos>_<mim>_<res>_<temp>` (`tt_typ_typ_27` is the nominal one), in named sets
  (`pvt`, the specification's 135 corners; `pvt_res_typ`; `mc`; `supply`). A block's declaration picks its sets.
- **Ideal sources only in benches**: supplies, inputs, the trim code and (until `quench` is built) the quench
  current are ideal sources in the decks, never in a view of a block.
- **Fixed seeds**: Monte Carlo runs fixed seeds, one of them twice, and a seed that gives another result fails.
- **No figure typed by hand**: every figure comes from a bench's `MEAS` lines or a measuring script; no bench or
  runner holds a limit, only `flow/spec_table.py` does. Whatever is not met or not built is in `UNMET`.

## The analysis model

`crates/sro_model` (`sro-model`) is the linear-mode, frequency-domain analysis of an SRO after Bonet-Dalmau et al.,
"Signal and Noise Power Spectra in Superregenerative Oscillators": the regenerative gain K, the signal and noise
output power, their spectra and the SNR for a given tank and quench. `make model` prints the paper's reference case
(its Sections IV-V) with our figures beside the paper's, for comparison only, never as a pass mark, and
`sro-model run --f0 ... --fq ... --q0 ...` computes a case of this project. It refuses a run too large to finish
by a stated count, and its total signal and noise powers are pinned in its tests against independent computations
(closed-loop quadrature for a constant quench, a time-domain integration for a time-varying one), tight enough
that a factor of 2 fails.

## Code map

| path | what |
|---|---|
| `crates/sro_model` | the analysis model and `sro-model` |
| `crates/sg13g2_tech` | the technology, read from the kit at run time (rules, layers, metal stack), the device drawers (NMOS, PMOS with its n-well tap, p+ and n-well tap rings, rppd, cap_cmim, vias), each with a stated range checked before drawing, and the layout hierarchy (`Cell`, placements, orientations, flattening) |
| `crates/sro_gen/src/cells` | the cells: pair (with tail, mirror, input pair, guard ring), trim bank, spirals, the spiral model, the core; the primitives block's device cells and its two-level cell |
| `crates/sro_gen/src/views` | the view writers: SPICE, CDL, GDS, LEF, the per-finger MOS cards and the wiring estimate; a circuit that places circuits is written as subckts (children first) with X calls, a cell that places cells as a GDS struct per cell with references; the LEF describes the top |
| `blocks/<name>/` | one block each: `block.toml` (top cell, ports, benches, corner sets), `spec.tsv`, `faults.tsv`, `benches/`, `README.md`, and `block.mk` (its own stages) |
| `flow/` | the flow package (declarations, spec tables, corners, bench and runner, screening view, spec table, summary, datasheet, faults, gates) and `flow/corners.tsv` |
| `signoff/` | the DRC, LVS and PEX wrappers (LVS of a hierarchical layout against the hierarchical CDL, every device compared and no black box; extraction flattens a hierarchical layout for klayout-pex and writes the extracted netlist in canonical order), the klayout-pex venv, the OpenROAD route check of a LEF |
| `tests/` | tests of the flow: `tests/cases/` holds inputs we write, `tests/fixtures/` files from elsewhere (the measured IHP spiral) |
