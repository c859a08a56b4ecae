#!/usr/bin/env python3
"""Hold every measured figure against the specification table and print the datasheet table.

    spec_table.py --spec spec/spec.tsv --results build/results.tsv --out build/spec.tsv [--strict]

results.tsv (written by the benches and the area measurement, never by hand):
    row  view  corner  value          (value in the row's unit; 'nan' when a run gave no number)
Prints, per row: brief figure, limit, the value at every view/corner, worst, margin, status; then the ONE
list `UNMET:` of binding rows not met (a binding row with no value at all is unmet too). Writes out.tsv with
header `row view corner value limit status`. Exit 0 unless --strict (from the first release on) and a
binding row is unmet, or the inputs are bad (exit 2).
"""
import argparse
import math
import os
import sys

import specdb


def passes(kind, lim, v):
    if v is None or math.isnan(v):
        return False
    if kind == "min":
        return v >= lim
    if kind == "max":
        return v <= lim
    if kind == "range":
        return lim[0] <= v <= lim[1]
    return True


def margin(kind, lim, v, unit):
    """Distance to the limit in the row's unit (dB rows) or in percent of the limit (others)."""
    if v is None or math.isnan(v):
        return "-"
    if kind == "range":
        d = min(v - lim[0], lim[1] - v)
        centre = (lim[0] + lim[1]) / 2
        if unit == "%" or centre == 0:
            return f"{d:+.1f} {unit} to the nearer edge"
        return f"{100 * d / centre:+.1f} % of centre"
    d = v - lim if kind == "min" else lim - v
    return f"{d:+.2f} {unit}" if unit == "dB" else f"{100 * d / lim:+.1f} %"


def worst_of(kind, lim, vals):
    vals = [v for v in vals if v is not None and not math.isnan(v)]
    if not vals:
        return None
    if kind == "min":
        return min(vals)
    if kind == "max":
        return max(vals)
    if kind == "range":
        return min(vals, key=lambda v: min(v - lim[0], lim[1] - v))
    return vals[0]


DECIMALS = {"GHz": 4, "dB": 2, "mA": 4, "mm2": 4, "corners": 0, "%": 1}


def cname_order(corners):
    """Sort key: the table's corners in spec order first, then the others by name."""
    return lambda c: (corners.index(c), "") if c in corners else (len(corners), c)


def fmt(v, unit=""):
    if v is None or math.isnan(v):
        return "n/a"
    return f"{v:.{DECIMALS.get(unit, 3)}f}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", required=True)
    ap.add_argument("--results", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--strict", action="store_true", help="fail when a binding row is unmet (release mode)")
    ap.add_argument("--binding-views", default="extracted,layout,silicon",
                    help="views whose figures are held against the limits (the brief binds after extraction); "
                         "other views are printed beside them for information")
    a = ap.parse_args()
    try:
        spec, cond = specdb.load_spec(a.spec)
        corners = [c for c in cond["corners"].split(",") if c]
        res = specdb.read_tsv(a.results) if os.path.exists(a.results) else []
        values = {}
        for x in res:
            v = float(x["value"]) if x["value"] not in ("", "nan") else float("nan")
            values.setdefault(x["row"], []).append((x["view"], x["corner"], v))
        legend = {}
        for x in res:
            name = x["corner"].split("#")[0]
            if name != "-" and name not in legend:
                legend[name] = specdb.corner_legend(specdb.read_corner(name))
    except (OSError, ValueError, KeyError) as e:
        print(f"spec_table: bad input: {e}", file=sys.stderr)
        sys.exit(2)

    binding_views = set(a.binding_views.split(","))
    cols = []
    for r in spec:
        for view, corner, _ in values.get(r["row"], []):
            if (view, corner) not in cols:
                cols.append((view, corner))
    out_lines = ["row\tview\tcorner\tvalue\tlimit\tstatus"]
    unmet = []
    head = ["row", "unit", "brief", "limit"] + [f"{v[:3]}/{c}" for v, c in cols] + ["worst", "margin", "status"]
    table = [head]
    for r in spec:
        kind, lim, unit = r["kind"], r["lim"], r["unit"]
        got = {(v, c): x for v, c, x in values.get(r["row"], [])}
        cells = [fmt(got[k], unit) if k in got else "" for k in cols]
        if kind == "info":
            status = "not measured" if not got else "info"
            table.append([r["row"], unit, r["brief_figure"], "-"] + cells + ["-", "-", status])
            continue
        held = {k: x for k, x in got.items() if k[0] in binding_views}
        # A row measured at one of the table's corners on a binding view must be measured at all of them.
        missing = sorted({f"{v}/{c}" for v in {k[0] for k in held} for c in corners
                          if any(k[1] in corners for k in held if k[0] == v) and (v, c) not in held})
        w = worst_of(kind, lim, list(held.values()))
        ok = bool(held) and not missing and all(passes(kind, lim, x) for x in held.values())
        status = "pass" if ok else ("no data" if not held else "FAIL")
        for (view, corner), x in got.items():
            st = ("pass" if passes(kind, lim, x) else "FAIL") if view in binding_views else (
                "info-pass" if passes(kind, lim, x) else "info-fail")
            out_lines.append(f"{r['row']}\t{view}\t{corner}\t{x:.6g}\t{r['limit']}\t{st}")
        limit_txt = r["limit"] if r["limit"] == r["brief_limit"] else f"{r['limit']} (brief {r['brief_limit']}: {r['reason']})"
        table.append([r["row"], unit, r["brief_figure"], limit_txt] + cells + [fmt(w, unit), margin(kind, lim, w, unit), status])
        if r["binding"] == "binding" and not ok:
            bad = [f"{v}/{c}={fmt(x, unit)} {unit}" for (v, c), x in held.items() if not passes(kind, lim, x)]
            bad += [f"{m}: no measurement" for m in missing]
            unmet.append(f"{r['row']} ({r['brief_figure']}): " + (", ".join(bad) if bad else "no measurement"))

    widths = [max(len(row[i]) for row in table) for i in range(len(head))]
    info = sorted({v for v, _ in cols} - binding_views)
    print("Specification table: value per view/corner; worst, margin and status over the binding views ("
          + ", ".join(sorted(binding_views)) + ")" + (f"; {', '.join(info)} printed for information" if info else ""))
    print(f"  corners (bench/corners/*.inc): {'; '.join(legend[c] for c in sorted(legend, key=cname_order(corners)))}")
    print(f"  conditions (spec cond rows): VDD {cond['vdd']} V; tones {cond['fin_c']} / {cond['fin_lo']} / "
          f"{cond['fin_hi']} GHz at {cond['vin']} uV peak differential; binding corners {', '.join(corners)}")
    for n, row in enumerate(table):
        print("  " + "  ".join(c.ljust(widths[i]) for i, c in enumerate(row)))
        if n == 0:
            print("  " + "  ".join("-" * w for w in widths))
    print("UNMET: " + ("none" if not unmet else ""))
    for u in unmet:
        print(f"  - {u}")
    specdb.write_tsv(a.out, out_lines)
    sys.exit(1 if (a.strict and unmet) else 0)


if __name__ == "__main__":
    main()
