# sro_core: the SRO core (built)

The super-regenerative oscillator's core: an NMOS cross-coupled negative-gm pair, an LC tank of two drawn spirals
and a 5-bit trim bank, and a differential input pair; the quench current enters at `q`. The generator draws it
flat, with no kit PCell and no macro (`target/release/sro-gen --block sro_core --out DIR`), and the flow takes it
through DRC, LVS, extraction, its benches over the corners, and its specification table (`spec.tsv`).

- Declaration: `block.toml` (top cell `sro_core`, the ports in the subckt's order with their direction and use, the
  trim code, the benches, the measures, the corner sets, the screening view). Ports, in this order:
  `VDD VSS outp outn rfp rfn q trim0 trim1 trim2 trim3 trim4`.
- Specification: `spec.tsv`. Planted faults: `faults.tsv`. Benches: `benches/`. The block's own stages: `block.mk`.
- **Datasheet: `build/sro_core/datasheet.md`**, written by the flow (`make sro`, or `make BLOCK=sro_core datasheet`)
  with every figure, its corner, view, limit and margin. The figures quoted below are those that explain a design
  choice, each with the corner it was measured at; the live figures are in the datasheet.

## The circuit

- **Negative-gm pair:** a cross-coupled `sg13_lv_nmos` pair, W = 30 µm in 15 fingers, L = 0.13 µm, on the internal
  node `tail`.
- **Tail and quench input:** the tail NMOS (16/0.5 µm, 8 fingers) is mirrored from the diode-connected NMOS on pin
  `q` (4/0.5 µm, 2 fingers): the tail carries 4 times the current into `q`. The quench input is a *current* into
  `q`. The benches drive it with an ideal sawtooth current source (`bench_quench` in `benches/stimulus.inc`); the
  quench generator (block `quench`, not built) is to deliver that current from a cap_cmim ramp, a switch and an
  OTA-driven transconductor with an rppd feedback resistor.
- **Input pair:** NMOS 2/0.13 µm on `rfp`/`rfn`. It injects the RF signal as a differential current into the tank.
- **Tank:** two single-ended octagonal spirals from VDD to `outp` and to `outn` (4 turns, w 5 µm, s 2 µm,
  d 124 µm). The TopMetal1 underpasses land on two-line-width pads (8 TopVia2 cuts each). The tank's only
  capacitors are the trim bank's.
- **Trim bank:** 5 binary-weighted bits. Bit k: a `cap_cmim` from `outp` to node `ta<k>`, an NMOS switch from
  `ta<k>` to `tb<k>` with its gate on pin `trim<k>` (1.2 V logic), a `cap_cmim` from `tb<k>` to `outn`, and a
  1/0.13 µm NMOS pull-down on `ta<k>` (same gate) that holds the bit's nodes at VSS while it is on. A bit on adds
  its two MIMs in series across the tank; off, they hang on the switch's junctions. The LSB's MIMs are 2.2 × 2.2 µm;
  bit k's MIMs are 2^k times that capacitance by the kit's own cmim model (area and perimeter terms read from
  `capacitors_mod.lib`/`cornerCAP.lib`) times a per-bit weight correction (1.10, 1.03, 1.00, 0.965, 0.945 for bits
  0 to 4, see the sizing notes). The switches are 2^k fingers of 2.4/0.13 µm, so every bit has the same
  switched-branch Q. Code c = sum trim_k 2^k; f0 falls as the code rises; the mid code is 16.
- **Guard ring:** a p+ ring around all NMOS, tied to VSS.

**Floorplan.** The pair row sits in its guard ring at the bottom, the trim switches and pull-downs at both ends of
the same row (bits 1 and 4 left, 0, 2, 3 right), with pins `rfp`, `rfn`, `q`, `trim0`..`trim4` (Metal3) and `VSS`
(Metal1) on the bottom edge. Inside the row every source/drain Metal1 strip drops to a Metal2 track below it and
every gate bar rises to a Metal2 track above it; a net present above and below is joined by one Metal3 vertical,
which also carries it out of the ring. Each bit's two MIMs stand side by side right above its switch, so its nodes
are one Metal3 vertical and a stack (every femtofarad on `ta`/`tb` is capacitance the switch cannot take away); the
vertical, its Via2 array and the stack widen with the bit's weight (a quarter of the MIM's side). The MIMs' top
plates are TopMetal1 brought up out of the MIM (as the kit's own cmim is contacted at its minimum size): the `outn`
plates into a TopMetal2 bus, the `outp` plates, under that bus, into a TopMetal1 bar; bus and bar join the two
TopMetal2 tank wires that run up to the spirals outside the bank. Then the TopMetal1 VDD bar (pin `VDD`) and the
two spirals side by side with their ports down. The `outp`/`outn` pins sit where the tank wires meet the spirals.

A centre-tapped differential spiral would be smaller. The kit's LVS has an `inductor3` device for it, which this
block has not tried yet.

### Sizing notes

- **Quench peak, 80 µA** (`iq_pk`, one value for every corner, PTAT). The 4-turn spirals and the trim bank lower the
  tank's parallel resistance, which raises the start-up threshold. At tt_typ_typ_27, code 16, the envelope gain
  was 29.6 / 40.5 / 51.4 dB at 60 / 70 / 80 µA peak (the specification's limit: gain >= 35 dB): about 1.1 dB per
  µA near the peak. The free-running benches take the same current as their DC bias (`iq_dc` = 80 µA, 320 µA tail).
- **Spirals, 4 turns:** the bank's switched capacitance needs a smaller L than an untrimmed tank, for a range of
  about ±9 % around 4.5 GHz (the corners' spread plus ±5 % model uncertainty: rows `trim_up`, `trim_down`, the
  specification's limit >= 5 % each). By the spiral model each spiral is 3.85 nH at DC (segment sum); L_se 4.07 nH
  and Q_se 13.2 at 4.5 GHz (typical metal, 27 C; information, no limit).
- **Unit MIM, 2.2 µm:** about 7.6 fF a side, 3.8 fF differential, about 0.63 % of f0 a code at tt_typ_typ_27
  (limit `trim_step` <= 1 %). With 2.1 µm the range sat 1.5 % high at tt_typ_typ_27: code 0 10.9 % above fin_c,
  code 31 7.9 % below (limits `trim_up`, `trim_down` >= 5 %).
- **Per-bit weights:** a bit moves f0 by its MIMs less what stays on when it is off (its nodes' wiring and the
  switch's junctions, a larger share of a small MIM). With plain binary MIMs the five bits moved the tank
  capacitance by 1 : 2.34 : 4.80 : 9.94 : 20.31 (extracted view, tt_typ_typ_27, AC), so the largest steps came
  where bit 4 or bit 3 turns on: 1.01 % and 0.94 % of f0 against the `trim_step` limit of <= 1 %. With the
  corrections the steps at tt_typ_typ_27 run 0.45 to 0.82 % (mean 0.63 %; limit <= 1 %).
- **Switch fingers, 2.4 µm:** the Q of a switched branch is about 35 at 4.5 GHz (typical, 27 C; information, no
  limit), the same for every bit.
- **Bit wiring widened with the bit's weight** (vertical, Via2 array, stack): it raised the tank Q at code 16 from
  6.9 to 8.7 (bench `qtank`, tt_typ_typ_27; row `q_tank` is information, no limit).

### The schematic view (`views/sro_core.spice`)

The schematic is made to predict the layout. Written as one card per MOS, it resonated 14.6 % above the
extraction at the nominal corner (no limit: the schematic is information): the kit model's outer gate fringe scales
as `cfrw = 2e-16/ng`, so one `ng=15` card has about 25 % less drain capacitance than the 15 one-finger cards the
extractor writes, and the wiring's capacitance and resistance were missing. So `sro_core.spice` writes every MOS
per finger with the drawn diffusion areas and perimeters (`views/fingers.rs`; the CDL keeps W, L, ng for LVS), and
the generator estimates the wiring of the extraction input from the drawing and the kit's ITF stack: a 2.5-D
capacitance per net (area, Sakurai–Tamaru edge fringe, same-level coupling; `views/estimate.rs`) and a resistance
network per net from its pin to every source/drain column and gate finger, reduced exactly by star-mesh steps
(`views/rnet.rs`). The estimated R and C are parasitic estimates of the drawn wiring, not design elements. The
estimate of the trim bank's wiring still reads f0 a few percent low at the same code, so the schematic calibrates a
few codes lower than the layout; the cross-check holds the two views together (`sch/*` below). The binding figures
stay on the extracted view.

## The spiral model (what every bench simulates)

The kit has no SPICE model for spirals. `crates/sro_gen/src/cells/spiral_model/` computes ours from the drawn
centre-line segments of whatever spirals a cell places (`inductor::centre_line`,
`inductor_sym::centre_line_symmetric`), the kit's ITF stack, and the kit's process specification
(`libs.doc/doc/SG13G2_os_process_spec.pdf`, read at run time with `pdftotext`: sheet resistance min/target/max and
TC1 of TopMetal2/TopMetal1, TopVia2 resistance, epi and bulk, passivation):

- **Inductance and resistance (`peec.rs`):** every feed line, ring side, riser, TopMetal1 underpass and TopVia2
  array is a bar of the drawn width and the metal's thickness. Partial self and mutual inductances (Greenhouse's
  sum): the exact Grover formula for parallel filaments (the self term through the rectangle's geometric mean
  distance, which is Ruehli's / Grover's bar formula), Neumann's integral for bars at 45 degrees, zero for
  perpendicular ones. R and L versus frequency from a filament split (cells of one skin depth at 10 GHz, graded to
  the surfaces): the bars that run side by side (the turns on one side) are solved together, so the proximity
  effect is in; bars farther apart couple through their uniform-current mutual inductance. Tests: Grover's bar
  formula, Grover's meeting-filaments formula, parallel vs Neumann, mesh convergence (doubling the filaments moves
  R at 4.5 GHz by < 2 %).
- **Metal corner and temperature:** sheet resistance of the corner times `1 + TC1 (T - 27 C)`. The kit's corner
  libraries carry no metal corner, so the **metal follows the kit's RES corner** (`flow/corners.tsv`, column
  `metal`): `res_typ` -> target, `res_wcs` -> maximum, `res_bcs` -> minimum sheet resistance of the process spec
  (minimum / target / maximum: TopMetal2 7.5 / 11 / 14.5 mOhm/sq, TopMetal1 15 / 18 / 21, TopVia2 0.5 / 1.1 / 2.2
  Ohm). The netlist keys on the
  `rsh_rppd` that `cornerRES.lib` sets per section; temperature enters through `tc1` (process spec TC1, 3800 / 3700
  ppm/K) on every conductor resistor. `tests/test_spiral_corner.py` checks the netlist at all three RES sections
  and temperatures.
- **Capacitance:** the lines as coupled microstrip over the substrate (Hammerstad & Jensen, Garg & Bahl 1979):
  plate and fringe to the substrate, the even-mode fringe where a turn faces its neighbour, the pair's mutual
  capacitance plus the oxide-filled sidewall, the passivation over the gap; TopMetal1 crossings as overlap grown by
  the gap.
- **Substrate:** the spiral's footprint as a disc of equal area on the 50 Ohm-cm bulk (spreading resistance
  `rho/4r`, capacitance `4 eps_si r`) plus the 20 Ohm-cm epi's vertical resistance; each node's oxide capacitance
  reaches ground through its share.
- **Network and lumped model (`network.rs`, `lumped.rs`):** the bars, node capacitances and substrate branches are
  solved as a network for the ports' Z matrix. The netlist carries a 2-pi per spiral with a three-rung skin-effect
  ladder (R0, L0, rung inductances fitted by linear least squares to the computed series impedance, 0.1-20 GHz;
  oxide/substrate shunts at the ends and the middle and a port-to-port C fitted to the computed single-ended and
  differential impedances). Tested: |Z| and phase within 2 % of the computation from 1 to 8 GHz, at the typical
  corner and at the maximum-metal corner at 85 C.
- **The tank's two spirals are one subcircuit** `spirals_sro_core` (in `views/sro_core_spirals.spice` too) with the
  computed mutual inductance between them as K elements, so every bench (schematic and extracted) simulates the
  coupling.

`sro-gen spiral --turns N --width W --space S --inner-d D [--freq F] [--style single|symmetric] [--metal min|typ|max]
[--temp C] [--gds FILE] [--sweep FILE]` draws one spiral alone and prints `quantity value unit`: L_dc, R_dc, L_se,
Q_se (port 2 grounded), L_diff, Q_diff (Z11-Z12-Z21+Z22), srf_se, srf_diff, then the current-sheet L (second method)
and the model's parts. The stage `spiral` (`spiral_check.py`) holds the model against the measured IHP spiral L6n2
(`tests/fixtures/l6n2_measured.tsv`; rows `spiral_*`, view `silicon`), prints the tank spiral by both methods and
the tanks' coupling, and `spiral_plot.py` writes `build/sro_core/spiral/spiral_lq.png`.

The LVS netlist carries the kit's `inductor` device card (`w s d nr_r`), and the kit's LVS measures those
parameters from the drawing.

## Sign-off

- **DRC** (`signoff/drc.py`): the kit's `run_drc.py`, deep mode, full deck including the extra (`sg13g2_maximal`)
  rules, density off (the block is not a finished tile). The script counts the items per rule and fails on any.
  Reports in `build/sro_core/drc/`.
- **LVS** (`signoff/lvs.py`): the kit's `run_lvs.py`, deep mode, device sizes compared. The verdict needs both the
  log and the lvsdb cross-reference to say match. Top-level ports are checked by our own code, with the same
  strictness as the kit's `flag_missing_ports`: every schematic port's layout net must carry the port's name. The
  kit's inductor recognition puts its own texts `LA`/`LB` on the spiral's port nets, so a port wired straight to a
  spiral reads `LB|outp` and the kit check fails on a correct layout. We therefore run the deck with
  `--ignore_top_ports_mismatch` and accept those two inductor texts beside the port name, and nothing else.
  Reports in `build/sro_core/lvs/`.
- **Extraction** (`signoff/pex.py`): `kpex --2.5D --mode RC --blackbox True`, with TICER reduction (tau 0.1 ps,
  about 0.003 rad at 4.5 GHz), which removes most of the small RC nodes and shortens every bench several times over.
  klayout-pex 0.6.12 cannot model the kit's `IND.pin` layer in RC mode; it stops with "tech info can't model ...
  ind_pin". So the generator also writes an extraction input without the spirals (`views/sro_core_pex_in.gds`,
  `views/sro_core_pex_in.cdl`), and `pex.py` splices our lumped spiral models (`views/sro_core_spirals.spice`) back
  onto the port nets `VDD`/`outp`/`outn`, which sit where the tank wires meet the spirals. The TopMetal1 VDD bar's
  resistance between its centre (the `VDD` pin) and the spirals is therefore not in the extracted view (under 1 Ω
  per side against about 14 Ω in each spiral, typical metal, 27 C, by the model; no limit). The result is
  `build/sro_core/pex/sro_core_pex.spice`, cell `sro_core_pex`, in the schematic's port order.
- **A fixed layout gives a fixed extracted netlist, byte for byte.** klayout-pex itself is deterministic for a given
  LVS database, but the KLayout LVS run it starts first is not (KLayout 0.30.8: the order of layers, nets and
  devices and the way net shapes are cut into polygons change from run to run, and with them the order of every
  card and up to 1.7 % of single coupling capacitances, totals equal; no limit). The cause is Ruby's garbage
  collector freeing temporary layers at different moments: `pex.py` runs that LVS with the collector off (a marker
  in the LVS log proves it) and `PYTHONHASHSEED=0`, then writes the netlist in a canonical order
  (`signoff/pexcanon.py`): core ports in the schematic's order, devices by model and layout location (read from the
  LVS database), internal nets numbered by structure, R and C sorted by their nets and value; values keep kpex's own
  digits. It checks that the rewritten netlist is the same circuit, card for card. This matters beyond tidiness: the kit draws mismatch per
  instance in netlist order, so one fixed Monte Carlo seed (seed 1, tt_typ_typ_27_mm) gave 47.7 and 49.1 dB of gain
  on two extractions of one GDS before the canonical order (the specification's limit: gain >= 35 dB), and gives
  identical figures now. `make pexrepeat` (in `make test`) extracts the GDS twice more and compares them byte for
  byte with each other and with the flow's netlist.

## Benches

The benches are ngspice decks in `benches/`. All use trap integration with KLU (`.options method=trap klu`), a fixed
step and maximum step of 2 ps (`tstep` in `benches/stimulus.inc`), `set num_threads=1`, no random sources, and run
lengths fixed by a count: of quench periods (one period from the quench's top for `env`, `lin`, `mc`; two for
`cur`) or of oscillation periods after a fixed skip (`fr`). Every result is printed by ngspice itself as a line
`MEAS <name> <value>` (SI units); the runner adds `MEAS bench`, `MEAS corner` (and `MEAS seed`), `MEAS runtime_s`.

One run: `python3 flow/bench.py sro_core BENCH CORNER [--dut NETLIST] [--wrap CELL] [--set name=value ...]
[--seed N] [--workdir DIR] [--dry-run]`. The default DUT is the schematic view
(`build/sro_core/views/sro_core.spice`); an extracted netlist, whose cell has its own port order and a `sub!` port,
runs with `--dut build/sro_core/pex/sro_core_pex.spice --wrap sro_core_pex` (a wrapper connects it by port name,
`sub!` to VSS). `flow/bench.py` writes the corner's `.lib` and `.temp` lines from `flow/corners.tsv`, the corner's
supply as `vdd`, and the specification's conditions (the `cond` rows of `spec.tsv`: tones 4.5 / 4.25 / 4.75 GHz,
input 100 µV peak differential) into every deck, so no deck restates a condition or a corner. `--set name=value`
rewrites the one line `.param name=...` of the deck, the conditions or the stimulus; `--set code=N` runs at trim
code N. Many runs (views x corners x benches x seeds, one ngspice thread each, `--jobs` at once):
`python3 flow/runner.py --block sro_core --view NAME=NETLIST[:CELL][@STEP] --corners ... --benches ... --out
RESULTS --sim-dir DIR [--codes build/sro_core/calibration.tsv:screen]`. Neither holds a limit.

### Corners

All from `flow/corners.tsv`, named `<mos>_<mim>_<res>_<temp>` (`m40` for -40 C). The declaration's sets:

| set (block.toml) | corners | use |
|---|---|---|
| `binding` = `pvt_res_typ` | the 45 corners MOS {tt, ss, ff, sf, fs} x MIM {typ, wcs, bcs} x T {-40, 27, 85} C at `res_typ`, 1.2 V | calibration and every per-corner row, on the screening view |
| `cover` = `pvt` | the specification's 135 corners (x RES {typ, wcs, bcs}) | what row `pvt_cover` counts against |
| `nominal` | `tt_typ_typ_27` | the full view, the schematic, the information benches |
| `mc` | `tt_typ_typ_27_mm` (the kit's `mos_tt_mismatch`, `cap_typ_mismatch`) | Monte Carlo |
| `supply` | `tt_typ_typ_27_1v14`, `tt_typ_typ_27_1v26` | f0, gain and FM-to-AM at the supply's ends (information) |

`sf` is slow NMOS / fast PMOS, `fs` the reverse (the core has NMOS only). A supply or Monte Carlo corner runs at the
trim code calibrated at its twin of the PVT set (`tt_typ_typ_27`).

### Stimulus and quench (`benches/stimulus.inc`)

- Input common mode `vcm=0.5` on rfp/rfn (ideal sources); `rfp = vcm + vin/2 sin(2 pi f t)`,
  `rfn = vcm - vin/2 sin` (vin = peak differential).
- **Quench:** the subcircuit `bench_quench`, an ideal current source into `q` (an ideal source: bench only), a
  sawtooth with a dead time. Per period `tq = tq_fall + tq_hold + tq_rise + 1 ps`: a drop from `iq_pk=80u` to
  `iq_min=0.5u` in `tq_fall=1n`, a hold for `tq_hold=9n` (the oscillation of the previous period dies, about 87 dB),
  a linear rise back to `iq_pk` in `tq_rise=10n` (regeneration): 20 ns, a 50 MHz quench. **The run starts at the DC
  point at the top (`iq_pk`)**, so the first period begins with a drop like every later one (started at `iq_min`,
  the first period's hold began from the DC state, and its average current sat below a later one's); the envelope
  peaks during the next drop, so a run ends `tq_fall` after its last whole period (`tstop = nq*tq + tq_fall`;
  `tc0`, `tm0`, `tpe`: start, ramp start and end of the last whole period).
- `q_ptat=1` (default): `iq_min` and `iq_pk` are multiplied by `kq = T/300.15 K` of the corner (PTAT, as the quench
  generator is to deliver); `q_ptat=0` gives constant currents.
- `nq`, the quench periods simulated, is set by each deck on a `.param nq=` line above `@STIM@`; the last whole
  period is measured. One period from the top gives the figures of a later one: against nq=3 at tt_typ_typ_27
  (an earlier extracted core with an ideal-capacitor trim) env gain -0.04 dB, FM-to-AM -0.07 dB, current +0.04 %
  (information, no limit; the decks' comments give the mc bench's own check).
- `tstep=2p`: the fixed step of every transient. 5 ps is not converged for the figures themselves (trap's frequency
  warping, below); the screening view runs 5 ps and maps the warping out.
- Trim: `@CODE@` becomes `.param code=16` (the declaration's mid code) and ideal DC sources `trim<k>` at `vdd` for the
  bits of `code`, on the nets `trim0..trim4` that every `sro_core` instance of a deck shares; every bench echoes
  `MEAS code`. `cal` and `qtank` step the code themselves (`@CODES@`, `@SETCODE@`: `alter` in a `foreach`).
- `iq_dc=80u` (= the quench peak): the DC current into `q` of the free-running benches (`fr`, `cal`).

### `fr.cir`: free-running frequency

DC current `iq_dc` into q (tail 320 µA), a `fr_kick=2m` x 0.1 ns differential current kick at t=0, at the trim code
`code`. After `tskip=4n`, `f0 = nper / (t(rise nper+1) - t(rise 1))` of the zero crossings of
`v(outp)-v(outn)`, `nper=20`; the run stops at `fr_tstop = tskip + (nper+2)/fr_fmin` (`fr_fmin=3.5g`, the lowest
frequency it must measure): 10.3 ns. The large kick starts the oscillation near its final amplitude: with the 4 ns
skip f0 is within 14 ppm of a 20 µA kick with an 8 ns skip at tt_typ_typ_27, ss_wcs_typ_85 and ff_bcs_typ_m40, and
20 periods read f0 within 2 ppm of 30 (ss_wcs_typ_85, code 13); the limit these serve is `f0_cal`, ±1 %. At 80 µA
the tank oscillates at every code and corner tried (350-520 mV peak differential after the skip at tt_typ_typ_27
and ss_wcs_typ_85, codes 16 and 31; no limit); at a 40 µA bias the 4-turn tank sat near its start-up threshold and
did not oscillate at high codes and hot corners (fr then reads the kick's ring-down). `amp_diff_v` and
`f0_settle_ppm` show which case a run is.

| MEAS | meaning |
|---|---|
| `f0_hz` | free-running frequency |
| `amp_diff_v` | differential amplitude (peak) after the skip (under about 10 mV: the tank rings down or has barely started) |
| `idd_a` | VDD current at that DC tail |
| `f0_settle_ppm` | f0 over the second half of the window against the first half, ppm (a drifting or ringing-down oscillation shows here) |
| `code` | the trim code of the run |

### `cal.cir`: f0 for every trim code (small signal), the calibration's predictor

The `fr` bias (`iq_dc` into q, DC inputs), a differential AC current of 1 A (0.5 A into outp, 0.5 A out of outn),
so `v(outp)-v(outn)` is the differential impedance Z. For each code 0..31 (a `foreach` loop, the trim sources set
by `alter`, a new operating point each time) an AC sweep, `cal_np=151` points from `cal_fstart=3.5g` to
`cal_fstop=6g` (16.7 MHz apart), and the |Z| peak: where d|Z|/df crosses zero, linear between points. One ngspice
run gives all 32 codes. The small-signal peak is a prediction only: it sits 1.6 to 3.2 % below the oscillation at
the fr bias (2.5 % on average over the 45 binding corners, screening view; no limit), so the
calibration rescales it by fr/AC at a measured code.

| MEAS | meaning |
|---|---|
| `fac_c0` .. `fac_c31` | the \|Z\| peak frequency at code 0 .. 31, Hz |

### `env.cir`: envelope gain and FM-to-AM ratio

Three identical DUT instances in one transient (nq=1), each with its own quench source and its own input tone: A at
`fin_c` (4.5 GHz), L at `fin_lo` (4.25 GHz), H at `fin_hi` (4.75 GHz), all at the trim code `code`. The envelope is
the peak of `|v(outp)-v(outn)|` over the ramp of the last period and the drop after it (it peaks at the end of the
ramp). Rows `gain`, `fm_am`, `i_avg` (the declaration's `[measures]`).

| MEAS | meaning |
|---|---|
| `env_c_v`, `env_lo_v`, `env_hi_v` | envelope peaks (V, differential) |
| `gain_db`, `gain_lo_db`, `gain_hi_db` | `20 log10(env / vin)` |
| `fmam_db` | `20 log10(env_c / max(env_lo, env_hi))` |
| `fin_c_hz`, `fin_lo_hz`, `fin_hi_hz` | the tones of A, L and H as the deck set them (the cross-check ties each envelope to its tone) |
| `env_resid_v`, `resid_rel_db` | max \|vd\| of A in the last ns of the hold, and relative to env_c: must be far below 0 dB (otherwise the previous period has not died out: hang-over) |
| `f_osc_hz` | oscillation frequency of A over 10 cycles near the envelope peak |
| `itot_a` | average VDD + quench current of A over the last period |
| `code` | the trim code of the run |

### `cur.cir`: average supply current

One DUT with the same quench and the 4.5 GHz input; `nq=2` periods from the top, averages over the last `nav=2`
whole quench periods (both). Run in the `diag` stage for the cross-check of `i_avg`.

| MEAS | meaning |
|---|---|
| `idd_avg_a` | average VDD current (tank, tail, input pair) |
| `iq_avg_a` | average quench-source current into q |
| `itot_avg_a` | `idd_avg_a + iq_avg_a` (assumes the quench current also comes from the 1.2 V supply) |
| `idd_hold_a` | VDD current during the hold (input pair + leakage) |
| `idd_peak_a` | peak VDD current in the last period |
| `ptot_w` | `itot_avg_a * vdd` |
| `code` | the trim code of the run |

### `lin.cir`: linear-mode check

Three DUTs at 4.5 GHz (nq=1): `vin`, `lin_k*vin` (`lin_k=2`), and `vin_sat=20m` (drives the SRO into its saturated
mode). Linear mode is not a row with a limit; the `vin` condition's reason asks for compression at 2x under 0.5 dB,
and the `diag` stage prints `compression_db` and `headroom_db`.

| MEAS | meaning |
|---|---|
| `env_vin_v`, `env_linkvin_v`, `env_sat_v` | envelopes |
| `compression_db` | `20 log10(lin_k) - 20 log10(env_linkvin/env_vin)`: about 0 dB when linear |
| `headroom_db` | `20 log10(env_sat / env_vin)`: distance of the operating envelope below saturation |
| `code` | the trim code of the run |

### `mc.cir`: mismatch Monte Carlo (self-start floor and gain shift)

Device mismatch of the cross-coupled pair (and input pair, mirror, MIM caps) turns the common-mode quench kick into
a differential start-up every quench period: a "self-start" envelope that competes with the 100 µV signal, and
shifts the gain. One DUT instance, the env quench and the `vin` tone at `fin_c`; two transients of the SAME parsed
circuit (same mismatch draw) in one run: first with the tone, then with the tone switched off by `alter` (two
instances would draw two different devices). Corner `tt_typ_typ_27_mm`: every `sg13_lv_nmos`/`cap_cmim` instance
(also the X cards of an extracted netlist, whose default `mm_ok=1` switches the draw on; each finger is its own
instance) draws `agauss` delvto / factuo (sigma / sqrt(W L)), w (4 nm), l (2 nm), MIM area (1 % / sqrt(W L)) at
parse time. The draw is fixed by `.option seed=N` in the deck (`@SEED@`, `flow/bench.py --seed N`): same seed,
identical results; another seed, another draw. `set rndseed=N` in `.spiceinit` does NOT give reproducible draws
in ngspice 45. At a corner without mismatch (`tt_typ_typ_27`) the same deck gives the nominal values.

| MEAS | meaning |
|---|---|
| `env_sig_v`, `gain_db` | envelope with the tone and `20 log10(env/vin)` (as env) |
| `env_noin_v`, `selfstart_db` | envelope with vin = 0 and `20 log10(env_noin / vin)` |
| `sig_over_selfstart_db` | `20 log10(env_sig / env_noin)` |
| `resid_rel_db` | hang-over of the tone run (as env) |
| `vin_pp_run2_v` | check: input peak-peak in the second transient (must be 0) |
| `code` | the trim code of the run |

The `mc` stage runs seeds 1..`mc_seeds` (the specification's cond row, 20) on the screening view, seed 1 twice, at
the code calibrated at the nominal corner; `mc_stats.py` prints every seed, mean, sigma, min, max and mean - 3 sigma
of the gain (row `gain_mc`) and the worst signal over the self-start envelope, and fails when a rerun seed gives any
other figure. The `diag` stage runs the same deck at `tt_typ_typ_27` (no mismatch) for the gain cross-check.

### `qtank.cir`: tank Q at every trim code

The pair off (no current into q): the tank is the spirals, the trim bank and the devices' capacitance and loss. The
same differential AC current as `cal`; per code 0..31, an AC sweep of `qt_np=901` points from 2.5 to 7 GHz: the |Z|
peak, its frequency, and Q = f_peak / (-3 dB bandwidth), the two -3 dB points found on either side of the peak.
The `info` stage runs it on the extracted view at the nominal corner; `qtank.py` prints every code's Q with the
calibrated code marked, and writes row `q_tank` (information).

| MEAS | meaning |
|---|---|
| `qt_f_c0` .. `qt_f_c31` | the \|Z\| peak frequency at each code, Hz |
| `qt_z_c0` .. `qt_z_c31` | the peak \|Z\| at each code, Ohm, differential |
| `qt_q_c0` .. `qt_q_c31` | the tank's Q at each code |

### The calibration and `build/sro_core/calibration.tsv`

The rule a chip applies: take the code whose free-running f0 (bench `fr`) is closest to `fin_c`
(`calibrate.py`, its logic the pure function `calibrate()`, tested without ngspice in `tests/test_calibration.py`).
Per view and corner, in sequence: `cal` (one run, 32 predictions); `fr` at the code whose prediction times the
prior fr/AC ratio (`--cal-prior 1.025`, from the 2.5 % above) is closest to `fin_c`; the predictions rescaled by
fr/AC at the nearest measured code; `fr` at the next code the rescaled prediction points to, inside the interval
the measurements leave open, until two adjacent codes bracket `fin_c` (f0(c) >= fin_c > f0(c+1); f0 falls as the
code rises, so the closest code is one of the pair), or the end of the range (code 31 with f0 still above `fin_c`,
code 0 with f0 already below: taken, and said so). The measured code nearest `fin_c` is chosen; a trim that does
not move f0 and a non-monotonic f0 are reported. Then `env` at the chosen code. The mid code 16 (`fr` and `env`)
runs only at `--mid-corners` (the nominal corner in the flow); elsewhere `f0_mid` is the AC prediction rescaled.
Corners run in parallel (`--jobs`), each calibration in sequence.

Gate: the chosen f0 must be within row `f0_cal`'s limit (±1 %) of `fin_c`, else the corner fails; the runner prints
pass/FAIL per corner and the specification table holds the row. Rows: `f0`, `gain`, `fm_am`, `i_avg` at the chosen
code, `trim_code`, `f0_cal` (% from `fin_c`), `trim_up`, `trim_down`, `trim_step` (the trim's reach and step: the AC
prediction of every code rescaled by fr/AC at the chosen code, the steps scaled by the measured fr/AC step ratio),
and `f0_mid`, `gain_mid`, `fm_am_mid` (information). Run folders `SIM_DIR/<view>/<corner>/cal`, `fr_c<code>`,
`env_c<code>`; `meas.tsv` labels the benches the same way and adds bench `calib` (`trim_code`, `f0_hz`,
`f0_err_pct`, `fr_runs`, `pass`, `end_of_range`, `fr_amp_v`, `fr_settle_ppm`).

**One calibration file:** the `sim` stage writes the calibrated codes of every binding corner to
`build/sro_core/calibration.tsv` (`view corner code f0_hz err_pct status case`), and every later stage reads that
file and no other (`flow/runner.py --codes build/sro_core/calibration.tsv:screen`, `calibrate.py --at-codes`,
`step_check.py --codes`, `qtank.py --codes`, `fmam_response.py --codes`). The schematic's own calibration
(`calibration_sch.tsv`) is information for the cross-check only.

### The screening view

The 45 binding corners do not fit the CI budget on the full extracted view at 2 ps. The screening view (`screen`,
declared in `block.toml` `[screen]`) is the same extracted netlist run at a coarser fixed step, 5 ps, with the one
error that step makes taken out: the trapezoidal rule rings a resonator at `atan(pi f h)/(pi h)`, by that formula
0.16 % low at 5 ps and 0.026 % at 2 ps near 4.5 GHz (at any corner), while a source's sine is exact. Against tones
250 MHz (5.6 %) apart on a selective tank that shift moves FM-to-AM, so the runner (`flow/runner.py`, view
`NAME=NETLIST:CELL@5p`) moves each input tone (`fin_c`, `fin_lo`, `fin_hi`) by the ratio of the two warpings (the
tones stand against the tank where they stand at 2 ps) and maps every free-running frequency it reads (`f0_hz`,
`f_osc_hz`) from 5 ps to 2 ps; the raw values stay in `meas.tsv` as `*_raw` (`flow/warp.py`, `tests/test_warp.py`).
`cal` and `qtank` are AC sweeps and need no mapping. Mapped, at tt_typ_typ_27, code 16: fr at 5 ps within 6 ppm of
2 ps, env gain -0.17 dB, FM-to-AM +0.02 dB (the screening check's tolerance: 0.3 %, 0.5 dB, 0.5 dB).

The flow calibrates and runs every binding corner on the screen, then the full view (2 ps) at the nominal corner
and at the screen's worst corner of every binding per-corner row (`screen.py pick`, at least 5 corners), each at
the code calibrated there, and `screen.py check` holds the two views to 0.5 dB (gain, FM-to-AM) and 0.3 % (f0) at
every corner both ran. The specification table takes the full view's figure where it has one and the screen's
elsewhere, and names the view beside each worst case.

### The stages (`block.mk`)

| stage | what runs | view | corners | writes |
|---|---|---|---|---|
| `sim` | the calibration and `env` at every corner; `fr`, `env` at the mid code; `pvt_cover` | screen | `pvt_res_typ`; mid code at `tt_typ_typ_27` | `results/sim.tsv`, `results/pvt.tsv`, `calibration.tsv`, `sim/` |
| `sch` | the schematic calibrated on its own; `fr` at the screen's code | schematic @5p | `tt_typ_typ_27` | `results/sch.tsv`, `calibration_sch.tsv`, `sim_sch*/` |
| `full` | `fr`, `env` at each corner's calibrated code; `fr` at codes 0 and 31 (the trim's reach) | extracted, 2 ps | nominal + `screen.py pick` | `results/full.tsv`, `reach.tsv`, `sim_full/` |
| `stepcheck` | `env` at 2 ps and 1 ps (rows `step_gain_db`, `step_fmam_db`) | extracted | nominal + the full view's worst | `results/step.tsv`, `sim_step/` |
| `info` | `qtank` at every code; `fr`, `env` at the supply corners (rows `*_vdd`) | extracted; screen | `tt_typ_typ_27`; `supply` | `results/qtank.tsv`, `results/vdd.tsv` |
| `mc` | `mc`, seeds 1..20, seed 1 twice | screen | `tt_typ_typ_27_mm` | `results/mc.tsv`, `sim_mc/` |
| `diag` | `lin`, `cur`, `mc` for the cross-check | extracted | `tt_typ_typ_27` | `diag.tsv`, `sim_diag/` |
| `area` | GDS bounding box, LEF SIZE | layout | - | `results/area.tsv`, `area_meas.tsv` |
| `spiral` | the spiral model against L6n2, the tank spiral | silicon | - | `results/spiral.tsv`, `spiral/` |
| `xcheck` | `crosscheck.py`, `screen.py check` | | | `crosscheck.tsv`, `screen.tsv` |
| `plots` | the receive response (21 points, 4.0 to 5.0 GHz) and its plot; the corner map | screen | `tt_typ_typ_27`; `pvt_res_typ` | `fmam/`, `corner_map.png` |
| `compare` | the table against the one printed before the blocks became folders (`compare_table.py`) | | | |

### Run lengths and run times

Run lengths are counts, never wall time: `fr` 4 ns skip plus 22 periods of 3.5 GHz; `env`, `lin`, `mc` one quench
period from the top (20 ns plus the 1 ns drop); `cur` two; `cal` and `qtank` one AC run for all 32 codes. Run
times (one ngspice thread each, 2 runs at once on 2 cores, the extracted view with the trim bank: 88 devices, 776 R,
4707 C per instance; run times have no limit), measured when the screening view was introduced, calibrating
tt_typ_typ_27, ss_wcs_typ_85, ff_bcs_typ_m40 and sf_typ_typ_m40: at 2 ps `cal` 11 s, `fr` 33 s (28-41 s), `env` 80 s
(71-89 s), 248 s of ngspice a corner (177-323 s): about 93 min for the 45 corners on 2 cores. On the screening view
(5 ps): `cal` 12 s, `fr` 15 s, `env` 34 s, 115 s a corner (89-141 s), about 43 min for the 45 corners. One corner
alone (tt_typ_typ_27, one core): 173 s at 2 ps, 92 s at 5 ps. That is why the corners run on the screen and the full
view only at the nominal and the worst corners.

### Examples

```
D="--dut build/sro_core/pex/sro_core_pex.spice --wrap sro_core_pex"
python3 flow/bench.py sro_core env ss_wcs_typ_85 $D --set code=12
python3 flow/bench.py sro_core env tt_typ_typ_27 $D --set iq_pk=70u --set q_ptat=0
python3 flow/bench.py sro_core cal ff_bcs_typ_m40 $D
python3 flow/bench.py sro_core mc tt_typ_typ_27_mm $D --seed 2
python3 blocks/sro_core/calibrate.py --view screen=build/sro_core/pex/sro_core_pex.spice:sro_core_pex@5p \
    --corners tt_typ_typ_27,ss_wcs_typ_85 --codes-out /tmp/cal.tsv --out /tmp/r.tsv --sim-dir /tmp/sim
python3 flow/runner.py --block sro_core --view extracted=build/sro_core/pex/sro_core_pex.spice:sro_core_pex \
    --corners tt_typ_typ_27 --benches lin,cur --codes build/sro_core/calibration.tsv:screen \
    --out /tmp/r.tsv --sim-dir /tmp/sim
```

## Cross-check: each figure against an independent one

`crosscheck.py` (stage `xcheck`) prints one table and fails beyond a stated tolerance; `tests/test_crosscheck.py`
plants a disagreement just past and just inside each tolerance, a factor of 2, swapped tones, a ratio upside down
and min taken for max, in a copy of a real run's figures. Every check reads the runs at the calibrated code.

| check | figure | independent | tolerance |
|---|---|---|---|
| f0/fosc | `fr` f0 (zero crossings, 320 µA DC tail) | `env`'s f_osc, 10 cycles at the envelope peak (the ramp's top bias), another bench | 3 % |
| f0/center | `fr` f0 | the receive centre fitted to the three envelopes (a parabola in ln envelope through 4.25, 4.5, 4.75 GHz); it ties each envelope to its tone | 1.5 % |
| fm_am | `env`'s FM-to-AM | recomputed from the three envelopes, `20 log10(env_c / max(env_lo, env_hi))` | 0.01 dB |
| gain | `env` | the `lin` deck's 1x envelope over vin, and the `mc` deck's nominal run | 0.5 dB |
| current | `env`, one quench period | `cur`, two whole periods | 2 % |
| area | GDS bounding box (KLayout) | LEF `SIZE` (text) | 0.1 % |
| sch/f0, sch/gain, sch/fm_am | the extracted view at the nominal corner | the schematic: f0 at the same code, gain and FM-to-AM each at its own calibrated code | 5 %, 5 dB, 3 dB |
| screen | the screening view's f0, gain, FM-to-AM at every corner the full view ran (5 or more) | the full extracted view at 2 ps, same code (`screen.py check`) | 0.3 %, 0.5 dB, 0.5 dB |
| trim reach | `trim_up`/`trim_down` at the nominal corner (AC prediction rescaled by fr/AC at the calibrated code) | `fr` at codes 0 and 31 on the full view (`screen.py check --reach`) | fr − AC within −0.3..+1.0 points (the AC estimate may understate the reach, not overstate it) |
| step | gain, FM-to-AM at 2 ps | the same runs at 1 ps (`step_check.py`, rows `step_*`, the specification's limit 0.5 dB) | 0.5 dB |
| response | `env`'s gains at 4.25 / 4.5 / 4.75 GHz | the 21-point response sweep (`fmam_response.py`), other runs and instances | 0.1 dB |

## Planted faults

Each fault is planted through the generator (`sro-gen --block sro_core --fault CASE`; `--list-faults` prints the
names), never by editing a file, and run through the check that must catch it (`flow/faults.py`, stage `faults` of
`make test`), judged by that check's normal exit. The table is `faults.tsv`:

| case | gate | expected | evidence | fault of the specification | change |
|---|---|---|---|---|---|
| `spacing-cut` | DRC | fail | `M2.b` | spacing cut | Metal2 tracks above and below the row one grid step (5 nm) under the kit's minimum Metal2 space `Mn_b` |
| `spacing-min` | DRC | pass | - | - (just inside) | not a fault: the same Metal2 tracks at exactly the kit's minimum space `Mn_b` |
| `no-guard-ring` | DRC | fail | `LU.b` | guard ring removed | guard ring left out of the layout (the kit's latch-up rule) |
| `none` | LVS | pass | - | - (just inside) | none: the design as signed off |
| `width-step` | LVS | fail | - | a key device mis-sized | input device in_p (one finger) drawn one grid step wider than the netlist says |
| `pin-wrong-net` | LVS | fail | - | a net shorted or opened | the q pin's net-name text put on the rfp pin's Metal3, shapes unchanged |
| `tank-short` | LVS | fail | - | tank node shorted | Metal3 bar shorting outp to outn in the layout |
| `net-open` | LVS | fail | - | a net shorted or opened | gap in the outp Metal3 vertical in the layout |
| `tail-mis-sized` | LVS | fail | - | a key device mis-sized | tail drawn at twice the netlist width |
| `trim-half-width` | LVS | fail | - | a key device mis-sized | trim bank's largest switch sw4 drawn at half the netlist width |
| `pair-half-width` | row `gain` | fail | - | pair width halved | cross-coupled pair drawn and netlisted at half width (the row on the screening view at the nominal corner, after extraction) |

A check that cannot judge (a tool's error, a failed simulation, a NaN or missing figure) is an error, never a caught
fault. Beside the faults, every gate of the specification table has a case just past its limit that must fail and
one just inside that must pass (`tests/test_gates.py` on `tests/cases/gates.tsv`: every binding row on each side,
the screening view standing in for the full view only where the full view has no figure, a schematic-only miss that
must not enter `UNMET`); the Monte Carlo gate has committed seeds whose mean - 3 sigma sits just past and just inside
35 dB; the calibration has a stuck code (every code the same f0: no code within 1 %, FAIL) and a code 1.01 % off
(fail) and 0.99 % off (pass) on each side. `make test` ends with the one gate table (gate, case, expected, got).

## Known limits

- **45 of the specification's 135 corners.** The binding set is `pvt_res_typ` (every MOS x MIM x temperature point
  at `res_typ`); `pvt_cover` counts it against `pvt` and stays in `UNMET` until the RES corners run too. The RES
  corner also sets the spirals' metal: at `res_wcs` the spirals' resistance is x1.41 that at `res_typ`, and 85 C adds
  x1.22 (by the process spec; no limit), which raises the start-up threshold; those corners are not in the table yet.
- **The gain is exponential in the quench current** (about 1.1 dB/µA near the peak at tt_typ_typ_27; the
  specification's limit gain >= 35 dB). The bench's ideal PTAT quench (80 µA peak, one value for every corner) holds
  the gain at the binding corners; the quench generator (block `quench`, not built) must track the threshold over
  PVT, including the RES/metal corner.
- **The screening view** reads the gain slightly low against the full view (the quench ramp's own discretisation at
  5 ps), shown at every corner the full view ran and held to 0.5 dB.
- **The trim's reach and step** (`trim_up`, `trim_down`, `trim_step`) come from the AC sweep of every code, rescaled
  by fr/AC at the calibrated code (and the steps by the measured fr/AC step ratio); fr itself runs only at the codes
  the calibration needs, and at codes 0 and 31 at the nominal corner (the cross-check).
- **The schematic** is information: its wiring estimate of the trim bank reads f0 a few percent low at the same code.
- **Spiral model against silicon:** L and the low-frequency Q follow the measured IHP L6n2, but Q at 5 GHz and the
  differential self-resonance read high (in the runs so far the self-resonance's error stood past row
  `spiral_srf`'s limit, ±15 %, so the row is in `UNMET`; the live figure is in the datasheet): the model's shunt
  path is too small. Its substrate return is a disc on the bulk to a distant ground;
  the measured spiral sat in a probe frame whose ground is close (for L6n2 the study fitted 623 Ohm / 109 fF where
  our disc gives about 960 Ohm / 56 fF; model parameters, no limit), and the feed-line and pad geometry of the
  measured structure is not known to us. The spirals are not extracted by kpex (the model is spliced at their ports).
- **The SNR** is a row of block `sro` (stretch), not of the core.

## Placing the block (LEF)

`build/sro_core/views/sro_core.lef` describes macro `sro_core`, CLASS BLOCK, 376.000 × 251.240 µm. Its origin is the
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
the platform's `sg13g2_tech.lef` and `sro_core.lef`, builds a die 20 µm larger than the block on each side,
places the block in N and routes a net from a die-edge IO pin to each signal pin (global_route, then
detailed_route). It prints one line per pin and `OpenROAD route sro_core: 10 nets, 0 violations` (the 10 signal pins). It
fails on any violation, any net whose wire does not join both pins, or a LEF OpenROAD throws away, and
says `nokit:` (exit 3) without openroad or the platform. `tests/test_route_lef.py` (in `make unit`)
checks that the old LEF fails: `tests/cases/route_old_macro_semicolon.lef` (the macro is thrown away)
and `tests/cases/route_old_bbox_obs.lef` (no access point to outp).
