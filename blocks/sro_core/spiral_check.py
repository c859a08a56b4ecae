#!/usr/bin/env python3
"""The spiral model against silicon, and the tank spiral's figures.

    spiral_check.py --gen target/release/sro-gen --cdl VIEWS/sro_core.cdl --spice VIEWS/sro_core.spice \
                    --fixture tests/fixtures/l6n2_measured.tsv --out-dir DIR --results OUT

1. Draws the measured IHP spiral L6n2 with the generator (`sro-gen spiral --style symmetric`, 4 turns, w 8 um,
   s 5.5 um, inner diameter 160 um = 257 um - 2*4*8 - 2*3*5.5) and prints the model beside the measurement
   (tests/fixtures/l6n2_measured.tsv) with the current-sheet formula as a second method for L; each compared
   figure becomes a spec row (spiral_*, view `silicon`): the model's error in % against the silicon value.
2. Prints the tank spiral (its size read from the CDL the generator wrote) at 4.5 GHz by both methods, and the
   two tank spirals' mutual inductance (from the SPICE view's spiral model).
3. Writes model sweeps (out-dir/*.tsv) for spiral_plot.py.
Exit 1 when the generator fails or a figure is missing; the limits are held by flow/spec_table.py.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blockenv import read_tsv, spec_rows, write_tsv  # noqa: E402

L6N2 = ["--style", "symmetric", "--turns", "4", "--width", "8", "--space", "5.5", "--inner-d", "160"]


def run_gen(gen, args):
    p = subprocess.run([gen, "spiral"] + args, capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit(f"spiral_check: sro-gen spiral {' '.join(args)} failed ({p.returncode}): {p.stderr.strip()}")
    out = {}
    for line in p.stdout.splitlines()[1:]:
        q, v, u = line.split("\t")
        out[q] = (v, u)
    return out


def num(d, q):
    return float(d[q][0])


def tank_spiral(cdl):
    text = open(cdl).read()
    m = re.search(r"^LL\S+ .* inductor w=([\d.]+)u s=([\d.]+)u d=([\d.]+)u nr_r=(\d+)", text, re.M)
    if not m:
        sys.exit(f"spiral_check: no inductor card in {cdl}")
    w, s, d, n = m.groups()
    return ["--turns", n, "--width", w, "--space", s, "--inner-d", d], (w, s, d, n)


def mutual(spice):
    m = re.search(r"mutual inductance (\S+): ([-\d.eE]+) nH \(k over the whole paths ([-\d.eE]+)\)", open(spice).read())
    if not m:
        sys.exit(f"spiral_check: no mutual inductance line in {spice}")
    return m.group(1), float(m.group(2)), float(m.group(3))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gen", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--spice", required=True)
    ap.add_argument("--fixture", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--results", required=True)
    a = ap.parse_args()
    os.makedirs(a.out_dir, exist_ok=True)
    meas = read_tsv(a.fixture)
    specs = spec_rows()
    # 1. L6n2: the model at each measured frequency.
    rows = []
    print("Spiral model vs silicon: IHP L6n2 (symmetric 4-turn octagon, w 8 um, s 5.5 um, inner d 160 um = "
          "257 um outer), drawn by `sro-gen spiral " + " ".join(L6N2) + "`; differential Zdiff")
    print(f"  {'row':13} {'quantity':9} {'f GHz':>6} {'model':>8} {'2nd method':>10} {'silicon':>8} {'unit':4} "
          f"{'error %':>8} {'limit %':>9}")
    srf = None
    for m in meas:
        f = m["freq_ghz"]
        if m["quantity"] == "srf_diff":
            srf = srf or run_gen(a.gen, L6N2 + ["--freq", "4.5e9"])
            model, second = num(srf, "srf_diff"), "-"
        else:
            r = run_gen(a.gen, L6N2 + ["--freq", f"{float(f) * 1e9:g}"])
            model = num(r, m["quantity"])
            second = f"{num(r, 'L_sheet'):.3f}" if m["quantity"].startswith("L") else "-"
        sil = float(m["value"])
        err = 100.0 * (model / sil - 1.0)
        lim = specs[m["row"]]["limit"] if m["row"] != "-" else "info"
        print(f"  {m['row']:13} {m['quantity']:9} {f:>6} {model:8.3f} {second:>10} {sil:8.3f} {m['unit']:4} "
              f"{err:+8.1f} {lim:>9}")
        if m["row"] != "-":
            rows.append(f"{m['row']}\tsilicon\t-\t{err:.4f}")
    print("  second method: the current-sheet formula (Mohan et al. 1999) of the same octagon, L at DC")
    # 2. The tank spiral.
    targs, (w, s, d, n) = tank_spiral(a.cdl)
    t = run_gen(a.gen, targs + ["--freq", "4.5e9", "--sweep", os.path.join(a.out_dir, "tank_sweep.tsv")])
    pair, m_nh, k = mutual(a.spice)
    print(f"Tank spiral (the CDL: nr_r {n}, w {w} um, s {s} um, d {d} um), typical metal, 27 C, at 4.5 GHz, by three "
          f"methods: the segment model, the lumped network the netlists carry, the current sheet (L only)")
    print(f"  {'figure':9} {'segments':>9} {'lumped':>9} {'sheet':>9}  unit")
    print(f"  {'L_dc':9} {num(t, 'L_dc'):9.3f} {'-':>9} {num(t, 'L_sheet'):9.3f}  nH   (R_dc {num(t, 'R_dc'):.3f} ohm)")
    for q, u in (("L_se", "nH"), ("Q_se", "-"), ("srf_se", "GHz"), ("L_diff", "nH"), ("Q_diff", "-"), ("srf_diff", "GHz")):
        print(f"  {q:9} {num(t, q):9.3f} {num(t, q + '_lumped'):9.3f} {'-':>9}  {u}")
    print(f"  coupling {pair}: M {m_nh:+.4f} nH, k {k:+.4f}")
    run_gen(a.gen, L6N2 + ["--sweep", os.path.join(a.out_dir, "l6n2_sweep.tsv")])
    write_tsv(a.results, ["row\tview\tcorner\tvalue"] + rows)


if __name__ == "__main__":
    main()
