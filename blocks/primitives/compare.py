#!/usr/bin/env python3
"""Each drawn device of the block primitives against the kit's model, after extraction.

    compare.py --meas SIM/meas.tsv --cdl VIEWS/primitives.cdl --out RES/compare.tsv --table OUT/compare.tsv
               [--work DIR] [--no-independent]

SIM/meas.tsv (flow/runner.py, `view corner bench name value`): the benches dc and ac on the view `schematic` (the
kit's device cards at the sizes the CDL states: the model) and on the view `extracted`, at the block's nominal
corner (every figure) and at the other corners of its `resistor` set, res_wcs and res_bcs (the dc bench). Writes RES/compare.tsv, the rows of
blocks/primitives/spec.tsv (`row view corner value`, view `extracted`):

  rppd_<size>         (R_ext - R_model) / R_model, %, at the nominal corner (res_typ)
  rpair               the same for the two-level cell (two typical rppd cells in series)
  rppd_<size>_spread  (R_ext - R_model) / |R_model - R_model(res_typ)| at each spread corner, %: where the extracted
                      resistance sits against the model's own spread there (inside it: within +-100 %)
  nmos_id_<size>, pmos_id_<size>   (Id_ext - Id_model) / Id_model, %, at |Vgs| = |Vds| = v_bias
  nmos_cg_<size>, pmos_cg_<size>   (Cg_ext - Cg_model) / Cg_model, %, the AC bench's gate capacitance

and OUT/compare.tsv, the table a designer reads: device, size, corner, quantity, unit, model, extracted, error,
limit (the spec table's; printed too).

The independent check (skipped with --no-independent, for the tests' planted cases; --pex gives the extracted
netlist): a deck of bare kit cards at the
CDL's sizes (a MOSFET as one card per finger, W/ng wide), written and run here, gives each MOSFET's drain current
and the gate capacitance the model itself reports at the operating point (cgg + cgsol + cgdol of each finger's PSP
device, summed), and each rppd's resistance at every corner (twice the typical one for the two-level cell);
the resistance is also computed by hand from the kit's model files (rsh of the corner's section of cornerRES.lib,
plus the head resistance rzspec / w at each end). The schematic benches must agree with the deck (0.5 % in current
and resistance, 1 % in capacitance) and with the hand figure (3 %), or the script exits 1: a bench that measures the
wrong quantity (a factor of 2, a swapped terminal or bias) is caught here, not in the comparison. The extracted view
is held the same way: its gate capacitance against the model's operating-point capacitance plus the C cards the
extracted netlist puts on the gate net, summed from the netlist (2 %), and its resistance against the hand figure
(3 %).
Exit 0 when every figure could be computed and the independent check holds; 1 otherwise (a missing or non-positive
figure is an error); 2 on bad input.
"""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from flow import blocks, corners, spec  # noqa: E402
from flow.tables import read_tsv, write_tsv  # noqa: E402

BLOCK = "primitives"
SIZES = ("min", "typ", "max")
MOS = ("nmos", "pmos")
KIT = "ihp-sg13g2"
# Tolerances of the independent check (the bench against a deck of bare cards; by hand).
TOL_DECK = {"id": 0.5, "r": 0.5, "cg": 1.0}
TOL_HAND_R = 3.0
# The extracted view's gate capacitance against the model's operating-point capacitance plus the capacitance the
# extracted netlist puts on the gate net (its C cards, summed).
TOL_EXT_CG = 2.0


def read_meas(path):
    """{(view, corner, name): value} from a runner meas.tsv."""
    out = {}
    for r in read_tsv(path):
        try:
            out[(r["view"], r["corner"], r["name"])] = float(r["value"])
        except ValueError:
            continue
    return out


def error_pct(ext, model):
    return 100.0 * (ext - model) / model


def compare(meas, nominal, spread):
    """The spec rows from the two views' figures: (rows [(row, corner, value)], table lines, problems)."""
    rows, table, problems = [], [], []

    def get(view, corner, name):
        v = meas.get((view, corner, name))
        if v is None or math.isnan(v):
            problems.append(f"no {name} on the {view} view at {corner}")
            return None
        if v <= 0:
            problems.append(f"{name} on the {view} view at {corner} is {v:g}, not positive")
            return None
        return v

    def one(row, corner, name, unit, scale, model_corner=None, ref_corner=None):
        m = get("schematic", corner, name)
        e = get("extracted", corner, name)
        if m is None or e is None:
            rows.append((row, corner, float("nan")))
            return
        if ref_corner is None:
            val = error_pct(e, m)
        else:
            m0 = get("schematic", ref_corner, name)
            if m0 is None:
                rows.append((row, corner, float("nan")))
                return
            if m == m0:
                problems.append(f"{name}: the model does not move from {ref_corner} to {corner}")
                rows.append((row, corner, float("nan")))
                return
            val = 100.0 * (e - m) / abs(m - m0)
        rows.append((row, corner, val))
        table.append((row, corner, unit, m * scale, e * scale, val))

    for s in SIZES:
        one(f"rppd_{s}", nominal, f"rppd_r_{s}", "ohm", 1.0)
    one("rpair", nominal, "rpair_r", "ohm", 1.0)
    for s in SIZES:
        for c in spread:
            one(f"rppd_{s}_spread", c, f"rppd_r_{s}", "ohm", 1.0, ref_corner=nominal)
    for d in MOS:
        for s in SIZES:
            one(f"{d}_id_{s}", nominal, f"{d}_id_{s}", "uA", 1e6)
    for d in MOS:
        for s in SIZES:
            one(f"{d}_cg_{s}", nominal, f"{d}_cg_{s}", "fF", 1e15)
    return rows, table, problems


# ---- the CDL's sizes and the independent deck ----

def cdl_devices(path):
    """{cell: (kind, {param: value in SI})} for each subckt of the CDL holding one primitive card."""
    text = re.sub(r"\n\+", " ", open(path).read())
    out, cell = {}, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            cell = t[1]
        elif t[0].upper() == ".ENDS":
            cell = None
        elif cell and t[0][0] in "MR" and len(t) > 4:
            model = t[5] if t[0][0] == "M" else t[4]
            params = {}
            for kv in t:
                if "=" in kv:
                    k, v = kv.split("=", 1)
                    params[k.lower()] = si(v)
            if cell in out:
                raise ValueError(f"{path}: cell {cell} holds more than one primitive card")
            out[cell] = (model, params)
    return out


def si(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ValueError(f"not a number: {v}")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def kit_models():
    root = os.environ.get("PDK_ROOT", "")
    d = os.path.join(root, KIT, "libs.tech", "ngspice", "models")
    if not root or not os.path.isdir(d):
        print(f"nokit: {d} missing (set PDK_ROOT to the folder that holds {KIT})")
        sys.exit(3)
    return d


def hand_r(models, section, w, l):
    """rppd by hand from the kit's files, w and l in metres: rsh (the corner's section) l / w + 2 rzspec / w (the
    model's head resistance rz = rzspec / w, with rzspec in ohm metres, at each end)."""
    lib = open(os.path.join(models, "cornerRES.lib")).read()
    m = re.search(rf"(?is)\.LIB\s+{section}\s*\n(.*?)\.ENDL", lib)
    rsh = re.search(r"(?i)\.param\s+rsh_rppd\s*=\s*([-+0-9.eE]+)", m.group(1)) if m else None
    mod = open(os.path.join(models, "resistors_mod.lib")).read()
    sub = re.search(r"(?is)\.subckt\s+rppd\b(.*?)\.ends", mod)
    rz = re.search(r"(?i)rzspec\s*=\s*([-+0-9.eE]+)", sub.group(1)) if sub else None
    if not rsh or not rz:
        print("nokit: rsh_rppd or rzspec not found in the kit's resistor models")
        sys.exit(3)
    return float(rsh.group(1)) * l / w + 2 * float(rz.group(1)) / w


def independent(cdl, corner_names, work, bias):
    """Run a deck of bare kit cards at the CDL's sizes at each corner: {(corner, name): value}."""
    devs = cdl_devices(cdl)
    os.makedirs(work, exist_ok=True)
    models = kit_models()
    spiceinit = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
    out = {}
    for cname in corner_names:
        c = corners.corner(cname)
        lines = [f"* independent deck: bare kit cards at the sizes of {cdl}", corners.inc_text(c),
                 f".param vdd={c['vdd']:.9g} v_bias={bias['v_bias']:.9g} v_r={bias['v_r']:.9g}"]
        ctl = ["op"]
        for cell, (model, p) in sorted(devs.items()):
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                n = model == "sg13_lv_nmos"
                lines.append(f"V{cell}_d {cell}_d 0 {{{'v_bias' if n else 'vdd-v_bias'}}}")
                lines.append(f"V{cell}_g {cell}_g 0 {{{'v_bias' if n else 'vdd-v_bias'}}}")
                lines.append(f"V{cell}_s {cell}_s 0 {{{'0' if n else 'vdd'}}}")
                # One card per finger (W/ng wide, ng=1), as the schematic view and the extraction write
                # a multi-finger device: the kit's model scales the outer gate fringe as 1/ng.
                ng = int(p.get("ng", 1))
                caps = []
                for k in range(ng):
                    lines.append(f"XM{cell}_{k} {cell}_d {cell}_g {cell}_s {cell}_s {model} w={p['w'] / ng:.6g} "
                                 f"l={p['l']:.6g} ng=1 m=1")
                    dev = f"@n.xm{cell}_{k}.n{model}"
                    caps.append(f"{dev}[cgg] + {dev}[cgsol] + {dev}[cgdol]")
                sign = "-" if n else ""
                ctl.append(f"let x = {sign}i(v{cell}_d)")
                ctl.append(f"echo MEAS {cell}_id $&x")
                ctl.append("let x = " + " + ".join(caps))
                ctl.append(f"echo MEAS {cell}_cg $&x")
            elif model == "rppd":
                lines.append(f"V{cell}_a {cell}_a 0 {{v_r}}")
                lines.append(f"XR{cell} {cell}_a 0 0 rppd w={p['w']:.6g} l={p['l']:.6g} b=0 m=1")
                ctl.append(f"let x = v({cell}_a)/(-i(v{cell}_a))")
                ctl.append(f"echo MEAS {cell}_r $&x")
                out[(cname, f"{cell}_r_hand")] = hand_r(models, c["res"], p["w"], p["l"])
        deck = "\n".join(lines) + "\n.control\nset num_threads=1\n" + "\n".join(ctl) + "\n.endc\n.end\n"
        wd = os.path.join(work, cname)
        os.makedirs(wd, exist_ok=True)
        open(os.path.join(wd, "deck.cir"), "w").write(deck)
        if os.path.isfile(spiceinit):
            open(os.path.join(wd, ".spiceinit"), "w").write(open(spiceinit).read())
        p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, capture_output=True, text=True,
                           env=dict(os.environ, PDK=KIT))
        open(os.path.join(wd, "ngspice.log"), "w").write(p.stdout + p.stderr)
        for l in p.stdout.splitlines():
            f = l.split()
            if len(f) == 3 and f[0] == "MEAS":
                out[(cname, f[1])] = float(f[2])
    return out


def gate_wiring(pex, cell):
    """{port: F} the capacitance of the extracted netlist's C cards from each port's net (the port and every node
    joined to it by R cards) to any other node, from .SUBCKT `cell` of the netlist `pex`."""
    sys.path.insert(0, os.path.join(ROOT, "signoff"))
    from pexcanon import parse_subckt
    ports, elements = parse_subckt(open(pex).read(), cell)
    out = {}
    for p in ports:
        group, grew = {p}, True
        while grew:
            grew = False
            for e in elements:
                if e["kind"] == "R" and (e["nets"][0] in group) != (e["nets"][1] in group):
                    group |= set(e["nets"])
                    grew = True
        out[p] = sum(e["value"] for e in elements if e["kind"] == "C" and (e["nets"][0] in group) != (e["nets"][1] in group))
    return out


def check_independent(meas, ind, nominal, spread, wiring=None):
    """The schematic benches against the independent deck and the hand figure, and (with `wiring`, the gate nets'
    extracted capacitance) the extracted view's gate capacitance and resistance likewise: (problems, lines)."""
    bad, lines = [], []

    def hold(what, bench, other, tol, corner):
        if bench is None or other is None:
            bad.append(f"{what} at {corner}: no figure (bench {bench}, independent {other})")
            return
        e = error_pct(bench, other)
        ok = abs(e) <= tol
        lines.append((what, corner, bench, other, e, tol, ok))
        if not ok:
            bad.append(f"{what} at {corner}: bench {bench:.6g} vs independent {other:.6g} ({e:+.2f} %, tolerance {tol} %)")

    sch = {k[1:]: v for k, v in meas.items() if k[0] == "schematic"}
    for d in MOS:
        for s in SIZES:
            hold(f"{d}_{s} drain current (A)", sch.get((nominal, f"{d}_id_{s}")), ind.get((nominal, f"{d}_{s}_id")),
                 TOL_DECK["id"], nominal)
            hold(f"{d}_{s} gate capacitance (F)", sch.get((nominal, f"{d}_cg_{s}")), ind.get((nominal, f"{d}_{s}_cg")),
                 TOL_DECK["cg"], nominal)
    for c in [nominal] + list(spread):
        for s in SIZES:
            hold(f"rppd_{s} resistance (ohm)", sch.get((c, f"rppd_r_{s}")), ind.get((c, f"rppd_{s}_r")), TOL_DECK["r"], c)
            hold(f"rppd_{s} resistance by hand (ohm)", sch.get((c, f"rppd_r_{s}")), ind.get((c, f"rppd_{s}_r_hand")),
                 TOL_HAND_R, c)
        # The two-level cell is two typical rppd cells in series.
        typ = ind.get((c, "rppd_typ_r"))
        hold("rpair resistance (ohm)", sch.get((c, "rpair_r")), None if typ is None else 2 * typ, TOL_DECK["r"], c)
    if wiring is not None:
        ext = {k[1:]: v for k, v in meas.items() if k[0] == "extracted"}
        for d in MOS:
            for s in SIZES:
                model = ind.get((nominal, f"{d}_{s}_cg"))
                w = wiring.get(f"{d}_{s}_g")
                hold(f"{d}_{s} extracted gate C = model + gate-net C cards (F)", ext.get((nominal, f"{d}_cg_{s}")),
                     None if model is None or w is None else model + w, TOL_EXT_CG, nominal)
        for c in [nominal] + list(spread):
            for s in SIZES:
                hold(f"rppd_{s} extracted resistance by hand (ohm)", ext.get((c, f"rppd_r_{s}")),
                     ind.get((c, f"rppd_{s}_r_hand")), TOL_HAND_R, c)
    return bad, lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--meas", required=True)
    ap.add_argument("--cdl", default=None)
    ap.add_argument("--out", required=True)
    ap.add_argument("--table", required=True)
    ap.add_argument("--work", default=None)
    ap.add_argument("--pex", default=None, help="the extracted netlist (its gate nets' C cards, for the independent check)")
    ap.add_argument("--no-independent", action="store_true")
    a = ap.parse_args()
    block = blocks.load(BLOCK)
    nominal = block.corner("nominal")
    spread = [c for c in corners.corner_set(block.corner("resistor")) if c != nominal]
    try:
        meas = read_meas(a.meas)
    except (OSError, KeyError) as e:
        ap.error(f"--meas {a.meas}: {e}")
    rows, table, problems = compare(meas, nominal, spread)
    limits = {r["row"]: r for r in read_tsv(block.spec_path)}
    write_tsv(a.out, ["row\tview\tcorner\tvalue"] + [f"{r}\textracted\t{c}\t{v:.6g}" for r, c, v in rows])
    head = "row\tcorner\tunit\tmodel\textracted\terror %\tlimit %"
    out = ["# Each drawn device against the kit's model after extraction (compare.py): model = the schematic view, "
           "error = (extracted - model) / model, the spread rows as a share of the model's own spread at that corner",
           head] + [f"{r}\t{c}\t{u}\t{m:.6g}\t{e:.6g}\t{v:+.3f}\t{limits[r]['limit'] if r in limits else '-'}"
                    for r, c, u, m, e, v in table]
    write_tsv(a.table, out)
    print("Drawn devices against the kit's model after extraction (error = (extracted - model) / model; the spread "
          "rows: as a share of the model's own spread at that corner):")
    print(f"  {'row':18s} {'corner':16s} {'unit':5s} {'model':>12s} {'extracted':>12s} {'error %':>9s}  limit %")
    for r, c, u, m, e, v in table:
        lim = limits[r]["limit"] if r in limits else "-"
        print(f"  {r:18s} {c:16s} {u:5s} {m:12.5g} {e:12.5g} {v:+9.3f}  {lim}")
    if not a.no_independent:
        if not a.cdl or not a.work or not a.pex:
            ap.error("the independent check needs --cdl, --pex and --work")
        bias = spec.load(BLOCK)[1]
        ind = independent(a.cdl, [nominal] + spread, a.work, bias)
        try:
            wiring = gate_wiring(a.pex, f"{block.top}_pex_core")
        except (OSError, ValueError) as e:
            ap.error(f"--pex {a.pex}: {e}")
        bad, lines = check_independent(meas, ind, nominal, spread, wiring)
        title = ("Independent check: the schematic benches against bare kit cards (the model's own operating-point "
                 "capacitances) and the resistance by hand; the extracted view's gate capacitance against the "
                 "model's plus the extracted netlist's C cards on the gate net, its resistance by hand")
        print(title + ":")
        for what, corner, bench, other, e, tol, ok in lines:
            print(f"  {what:34s} {corner:16s} bench {bench:.6g}  independent {other:.6g}  {e:+.3f} % (<= {tol} %)"
                  f"{'' if ok else '  FAILS'}")
        write_tsv(os.path.join(os.path.dirname(a.table) or ".", "independent.tsv"),
                  [f"# {title} (compare.py)", "figure\tcorner\tbench\tindependent\tdifference %\ttolerance %\tstatus"]
                  + [f"{w}\t{c}\t{b:.6g}\t{o:.6g}\t{e:+.3f}\t{t}\t{'pass' if ok else 'FAIL'}"
                     for w, c, b, o, e, t, ok in lines])
        problems += bad
    if problems:
        print("compare.py: " + "; ".join(problems))
        sys.exit(1)


if __name__ == "__main__":
    main()
