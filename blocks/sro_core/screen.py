#!/usr/bin/env python3
"""The screening view against the full extracted view: which corners the full view runs at, and how well they agree.

    screen.py pick  --results RESULTS [--view screen] [--least 5]
        prints the corners (comma list) the full extracted view runs at: the nominal corner, and the worst corner of
        every binding
        per-corner row the full view measures on the screening view (f0 by its margin to the nearer edge, gain,
        fm_am, i_avg), topped up with the next-worst gain / FM-to-AM corners to at least --least corners.
    screen.py check --results RESULTS_SCREEN --results RESULTS_FULL [--least 5] [--reach RESULTS_REACH] --out OUT
        at every corner both views hold, the same trim code: |gain| and |FM-to-AM| differences within 0.5 dB and the
        f0 difference within 0.3 % (the screening tolerance), at --least corners or more; with --reach, the
        trim's reach predicted from the AC sweep (trim_up / trim_down at the nominal corner) against fr run at code 0 and
        the top code on the
        full view (fr - AC within -0.3..+1.0 points: the AC estimate may understate the reach, not overstate it).
        Prints the table; exit 1 on any miss.
"""
import argparse
import math
import sys

from blockenv import NOMINAL, TOP_CODE, bench_params, binding_corners, read_tsv, spec_rows, write_tsv

TOL = {"gain": 0.5, "fm_am": 0.5, "f0": 0.3}     # dB, dB, %
# The binding per-corner rows the full view measures (fr, env); their worst corners on the screen get the full view.
ROWS = ("f0", "gain", "fm_am", "i_avg")
# The reach from the rescaled AC sweep against fr at code 0 and the top code: it may understate the reach (the fr/AC ratio
# grows toward the range's ends: 0.5 to 0.7 points at tt) but not overstate it, which would hide a short trim.
REACH_TOL = (-0.3, 1.0)                           # percentage points, measured - estimate


def load(paths):
    v = {}
    for p in paths:
        for r in read_tsv(p):
            try:
                v[(r["row"], r["view"], r["corner"])] = float(r["value"])
            except ValueError:
                pass
    return v


def pick(values, view, corners, least):
    spec = spec_rows()
    per = {}
    for (row, vw, c), x in values.items():
        if vw == view and c in corners and not math.isnan(x):
            per.setdefault(row, {})[c] = x
    chosen = [NOMINAL]
    order = lambda c: corners.index(c)

    def add(c):
        if c not in chosen:
            chosen.append(c)
    for row in ROWS:
        r, got = spec.get(row), per.get(row, {})
        if not r or not got:
            continue
        if r["kind"] == "range":
            lo, hi = r["lim"]
            add(min(got, key=lambda c: (min(got[c] - lo, hi - got[c]), order(c))))
        elif r["kind"] == "min":
            add(min(got, key=lambda c: (got[c], order(c))))
        elif r["kind"] == "max":
            add(max(got, key=lambda c: (got[c], -order(c))))
    margin = {c: min(per.get("gain", {}).get(c, math.inf) - spec["gain"]["lim"],
                     per.get("fm_am", {}).get(c, math.inf) - spec["fm_am"]["lim"]) for c in corners}
    for c in sorted(corners, key=lambda c: (margin[c], order(c))):
        if len(chosen) >= least:
            break
        add(c)
    return chosen


def check(values, screen, full, least, reach):
    rows, fails = [], []
    corners = sorted({c for (row, v, c) in values if v == full and row == "gain" and (("gain", screen, c) in values)})
    for c in corners:
        code_s, code_f = values.get(("trim_code", screen, c)), values.get(("trim_code", full, c))
        r = {"corner": c, "code": f"{code_s:.0f}" if code_s is not None else "-"}
        if code_s is not None and code_f is not None and code_s != code_f:
            fails.append(f"{c}: the views ran at codes {code_s:.0f} / {code_f:.0f}")
        for row, tol in TOL.items():
            a, b = values.get((row, screen, c), math.nan), values.get((row, full, c), math.nan)
            d = (b - a) if row != "f0" else 100 * (b - a) / a
            r[row] = (a, b, d)
            if not abs(d) <= tol:
                fails.append(f"{c}: {row} screen {a:.4g} vs full {b:.4g} ({d:+.3f} {'%' if row == 'f0' else 'dB'}, "
                             f"tolerance {tol})")
        rows.append(r)
    if len(rows) < least:
        fails.append(f"the views agree at {len(rows)} corners; the screen needs {least} or more")
    print(f"Screening view ({screen}: the extracted netlist at a coarse step, tones and f0 mapped through trap's warping) "
          f"against the full extracted view ({full}), same trim code; tolerance 0.5 dB / 0.5 dB / 0.3 %:")
    print("  corner            code  gain scr/full (dB)    d      FM-to-AM scr/full (dB)  d      f0 scr/full (GHz)      d %")
    for r in rows:
        g, f, f0 = r["gain"], r["fm_am"], r["f0"]
        print(f"  {r['corner']:16s}  {r['code']:>4s}  {g[0]:7.2f} / {g[1]:7.2f}  {g[2]:+6.2f}  {f[0]:7.2f} / {f[1]:7.2f}     "
              f"{f[2]:+6.2f}  {f0[0]:.5f} / {f0[1]:.5f}  {f0[2]:+.3f}")
    out = []
    if rows:
        out.append(("screen_gain_db", max(abs(r["gain"][2]) for r in rows)))
        out.append(("screen_fmam_db", max(abs(r["fm_am"][2]) for r in rows)))
        out.append(("screen_f0_pct", max(abs(r["f0"][2]) for r in rows)))
    if reach:
        fin = bench_params()["fin_c"] / 1e9
        for row, code, sign in (("trim_up", 0, 1), ("trim_down", TOP_CODE, -1)):
            est = values.get((row, screen, NOMINAL), math.nan)
            f = values.get((f"f0_code{code}", full, NOMINAL), math.nan)
            meas = sign * 100 * (f / fin - 1)
            d = meas - est
            print(f"  trim reach at {NOMINAL}: {row} from the AC sweep {est:.2f} %, from fr at code {code} on the full view "
                  f"{meas:.2f} % (f0 {f:.4f} GHz): {d:+.2f} points (fr - AC within {REACH_TOL[0]}..{REACH_TOL[1]})")
            if not REACH_TOL[0] <= d <= REACH_TOL[1]:
                fails.append(f"{row}: AC estimate {est:.2f} % vs fr {meas:.2f} %")
    for f in fails:
        print("  MISS " + f)
    return out, fails


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("pick", "check"))
    ap.add_argument("--results", action="append", required=True)
    ap.add_argument("--reach", default=None)
    ap.add_argument("--view", default="screen")
    ap.add_argument("--full", default="extracted")
    ap.add_argument("--least", type=int, default=5)
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    values = load(a.results + ([a.reach] if a.reach else []))
    corners = binding_corners()
    if a.what == "pick":
        print(",".join(pick(values, a.view, corners, a.least)))
        return 0
    out, fails = check(values, a.view, a.full, a.least, a.reach)
    if a.out:
        write_tsv(a.out, ["row\tview\tcorner\tvalue"] + [f"{r}\t{a.full}\t-\t{v:.6g}" for r, v in out])
    print("screen check: " + ("ok" if not fails else f"{len(fails)} MISS"))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
