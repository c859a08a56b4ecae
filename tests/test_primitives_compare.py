#!/usr/bin/env python3
"""Each comparison of the block primitives fails just past its tolerance and passes just inside, on each side, with
one item failing among items that pass.

blocks/primitives/compare.py turns the two views' bench figures into the rows of blocks/primitives/spec.tsv, and
flow/spec_table.py holds them. Planted meas tables (no ngspice): every figure of the extracted view equal to the
model's, except one, moved to just past or just inside its row's tolerance on either side (rppd and the two-level
cell 2 %, drain current 3 %, gate capacitance 10 %, the spread rows 100 % of the model's spread at one resistor
corner while the other corner stays exact). Expected: that row alone FAIL (past) or every row pass (inside). The
tolerances are read from the specification table, so a limit that moved would be seen. Then the independent check
(compare.check_independent): a bench 0.51 % off the bare-card deck in current, 1.01 % in capacitance, 3.01 % off the
hand resistance must be reported, 0.49 % / 0.99 % / 2.99 % must not; the extracted view's gate capacitance 2.01 %
off the model's plus its gate net's capacitance, and its resistance 3.01 % off the hand figure, likewise. Prints a
table; exit 1 on any failure.
"""
import importlib.util
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks, corners, spec  # noqa: E402
from flow.tables import read_tsv  # noqa: E402

spec_mod = importlib.util.spec_from_file_location("compare", os.path.join(ROOT, "blocks", "primitives", "compare.py"))
compare = importlib.util.module_from_spec(spec_mod)
spec_mod.loader.exec_module(compare)

block = blocks.load("primitives")
NOM = block.corner("nominal")
SPREAD = [c for c in corners.corner_set(block.corner("resistor")) if c != NOM]
rows = {r["row"]: r for r in spec.load(block)[0]}

# Model figures (schematic view): the bench's MEAS names at each corner.
MODEL = {}
for c in [NOM] + SPREAD:
    k = {NOM: 1.0, SPREAD[0]: 1.1, SPREAD[1]: 0.9}[c]
    for s, r in zip(compare.SIZES, (400.0, 2640.0, 1305.0)):
        MODEL[(c, f"rppd_r_{s}")] = r * k
    MODEL[(c, "rpair_r")] = 5280.0 * k
    for d in compare.MOS:
        for s, i in zip(compare.SIZES, (4.9e-6, 36.7e-6, 521e-6)):
            MODEL[(c, f"{d}_id_{s}")] = i
        for s, cg in zip(compare.SIZES, (0.48e-15, 2.8e-15, 13.2e-12)):
            MODEL[(c, f"{d}_cg_{s}")] = cg

# (row, MEAS name, corner, tolerance in % of what) for every comparison; the spread rows move by a share of the
# model's spread at that corner.
TARGETS = [("rppd_typ", "rppd_r_typ", NOM), ("rppd_min", "rppd_r_min", NOM), ("rpair", "rpair_r", NOM),
           ("rppd_max_spread", "rppd_r_max", SPREAD[0]), ("rppd_min_spread", "rppd_r_min", SPREAD[1]),
           ("nmos_id_min", "nmos_id_min", NOM), ("pmos_id_max", "pmos_id_max", NOM),
           ("nmos_cg_typ", "nmos_cg_typ", NOM), ("pmos_cg_min", "pmos_cg_min", NOM)]


def limit(row):
    lo, hi = rows[row]["lim"]
    return lo, hi


def run(meas_ext, d, tag):
    """compare.py on planted figures, then spec_table: {row: status}."""
    path = os.path.join(d, f"meas_{tag}.tsv")
    lines = ["view\tcorner\tbench\tname\tvalue"]
    for (c, n), v in MODEL.items():
        lines.append(f"schematic\t{c}\tdc\t{n}\t{v:.12g}")
        lines.append(f"extracted\t{c}\tdc\t{n}\t{meas_ext.get((c, n), v):.12g}")
    open(path, "w").write("\n".join(lines) + "\n")
    res = os.path.join(d, f"rows_{tag}.tsv")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "blocks/primitives/compare.py"), "--meas", path,
                        "--no-independent", "--out", res, "--table", os.path.join(d, f"table_{tag}.tsv")],
                       capture_output=True, text=True)
    if p.returncode != 0:
        return None, p.stdout + p.stderr
    out = os.path.join(d, f"spec_{tag}")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow/spec_table.py"), "--block", "primitives",
                        "--results", res, "--out-dir", out], capture_output=True, text=True)
    if p.returncode != 0:
        return None, p.stdout + p.stderr
    return {r["row"]: r["status"] for r in read_tsv(os.path.join(out, "rows.tsv"))}, ""


bad, table = [], []
with tempfile.TemporaryDirectory() as d:
    base, err = run({}, d, "base")
    if base is None or any(s != "pass" for s in base.values()):
        bad.append(f"all figures equal to the model's: not every row passes ({base or err})")
    for row, name, c in TARGETS:
        lo, hi = limit(row)
        m = MODEL[(c, name)]
        scale = abs(m - MODEL[(NOM, name)]) if row.endswith("_spread") else m
        for side, edge in (("high", hi), ("low", lo)):
            for where, nudge, want in (("past", 0.01, "FAIL"), ("inside", -0.01, "pass")):
                pct = edge + (nudge if side == "high" else -nudge)
                v = m + scale * pct / 100.0
                got, err = run({(c, name): v}, d, f"{row}_{side}_{where}")
                if got is None:
                    bad.append(f"{row} {side} {where}: {err.strip()[-200:]}")
                    continue
                others = sorted(r for r, s in got.items() if r != row and s != "pass")
                ok = got.get(row) == want and not others
                table.append((row, c, f"{pct:+.2f} %", want, got.get(row), "yes" if ok else "NO"))
                if not ok:
                    bad.append(f"{row} at {c}, {pct:+.2f} %: {got.get(row)} (want {want}); others not passing: {others}")
    # A figure that is missing or not positive is an error, never a comparison.
    got, err = run({(NOM, "nmos_id_typ"): -1e-6}, d, "negative")
    if got is not None:
        bad.append("a negative drain current was compared instead of refused")

# The independent check.
nominal_meas = {("schematic", NOM, k[1]): v for k, v in MODEL.items() if k[0] == NOM}
nominal_meas.update({("schematic", c, k[1]): v for k, v in MODEL.items() for c in SPREAD if k[0] == c})
IND = {}
for c in [NOM] + SPREAD:
    for s in compare.SIZES:
        IND[(c, f"rppd_{s}_r")] = MODEL[(c, f"rppd_r_{s}")]
        IND[(c, f"rppd_{s}_r_hand")] = MODEL[(c, f"rppd_r_{s}")]
for d_ in compare.MOS:
    for s in compare.SIZES:
        IND[(NOM, f"{d_}_{s}_id")] = MODEL[(NOM, f"{d_}_id_{s}")]
        IND[(NOM, f"{d_}_{s}_cg")] = MODEL[(NOM, f"{d_}_cg_{s}")]
probs, _ = compare.check_independent(nominal_meas, IND, NOM, SPREAD)
if probs:
    bad.append(f"independent check on equal figures: {probs}")
for key, tol, what in (((NOM, "pmos_typ_id"), compare.TOL_DECK["id"], "drain current"),
                       ((NOM, "nmos_max_cg"), compare.TOL_DECK["cg"], "gate capacitance"),
                       ((SPREAD[0], "rppd_min_r"), compare.TOL_DECK["r"], "resistance"),
                       ((SPREAD[1], "rppd_typ_r_hand"), compare.TOL_HAND_R, "resistance by hand")):
    for pct, want in ((tol + 0.01, True), (-(tol + 0.01), True), (tol - 0.01, False), (-(tol - 0.01), False)):
        ind = dict(IND)
        # the bench is pct off the independent figure: independent = bench / (1 + pct)
        ind[key] = IND[key] / (1 + pct / 100.0)
        probs, _ = compare.check_independent(nominal_meas, ind, NOM, SPREAD)
        hit = bool(probs)
        table.append((f"independent {what}", key[0], f"{pct:+.2f} %", "reported" if want else "quiet",
                      "reported" if hit else "quiet", "yes" if hit == want else "NO"))
        if hit != want:
            bad.append(f"independent {what} at {pct:+.2f} %: {'reported' if hit else 'quiet'}")

# The extracted view's figures in the independent check: gate C against the model's plus the gate net's C cards
# (2 %), resistance against the hand figure (3 %).
WIRING = {f"{d_}_{s}_g": 0.1e-15 for d_ in compare.MOS for s in compare.SIZES}
ext_meas = dict(nominal_meas)
for (v, c, n), x in nominal_meas.items():
    ext_meas[("extracted", c, n)] = x + (WIRING[n.replace("_cg_", "_") + "_g"] if "_cg_" in n else 0.0)
probs, _ = compare.check_independent(ext_meas, IND, NOM, SPREAD, WIRING)
if probs:
    bad.append(f"independent check of the extracted view on consistent figures: {probs}")
for key, tol, what in (((NOM, "pmos_cg_min"), compare.TOL_EXT_CG, "extracted gate capacitance"),
                       ((SPREAD[0], "rppd_r_max"), compare.TOL_HAND_R, "extracted resistance by hand")):
    for pct, want in ((tol + 0.01, True), (-(tol + 0.01), True), (tol - 0.01, False), (-(tol - 0.01), False)):
        m = dict(ext_meas)
        k = ("extracted",) + key
        m[k] = ext_meas[k] * (1 + pct / 100.0)
        probs, _ = compare.check_independent(m, IND, NOM, SPREAD, WIRING)
        hit = bool(probs)
        table.append((f"independent {what}", key[0], f"{pct:+.2f} %", "reported" if want else "quiet",
                      "reported" if hit else "quiet", "yes" if hit == want else "NO"))
        if hit != want:
            bad.append(f"independent {what} at {pct:+.2f} %: {'reported' if hit else 'quiet'}")

print("primitives comparisons: one planted figure just past / just inside its tolerance, the rest equal to the model")
w = [max(len(str(r[i])) for r in table) for i in range(6)]
for r in [("row", "corner", "error", "want", "got", "ok")] + table:
    print("  " + "  ".join(str(c).ljust(w[i]) for i, c in enumerate(r)))
if bad:
    print("FAILED:\n  " + "\n  ".join(bad))
    sys.exit(1)
print(f"all {len(table)} cases as expected")
