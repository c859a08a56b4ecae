#!/usr/bin/env python3
"""Hold every measured figure against the specification table and print the datasheet table.

    spec_table.py --spec spec/spec.tsv --results build/results.tsv --out build/spec.tsv [--strict]

results.tsv (written by the benches and the area measurement, never by hand):
    row  view  corner  value          (value in the row's unit; 'nan' when a run gave no number)
Prints, per row: unit, brief figure, limit, the value of each information view (e.g. the schematic at tt), the
binding view's value at the nominal corner tt, the worst value over the binding views' corners and the view/corner
it sits at, margin, status (an info row: its range over the corners, and where its ends sit); then, per corner of
the binding view (45 with the trim's PVT set), every per-corner figure in one line (a figure past its limit marked
`!`); then the ONE list `UNMET:` of binding rows not met (a binding row with no value at all is unmet too). Writes
out.tsv with header `row view corner value limit status` (every view and corner). Exit 0 unless --strict (from the
first release on) and a binding row is unmet, or the inputs are bad (exit 2).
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


DECIMALS = {"GHz": 4, "dB": 2, "mA": 4, "mm2": 4, "corners": 0, "%": 2, "code": 0}
NOMINAL = "tt"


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
    ap.add_argument("--binding-views", default="extracted,screen,layout,silicon",
                    help="views whose figures are held against the limits (the brief binds after extraction); "
                         "other views are printed beside them for information")
    ap.add_argument("--screen", default="screen=extracted",
                    help="SCREEN=FULL: the screening view stands in for the full view at the corners where the full "
                         "view has no figure; where both have one, the full view's is held (and the screen's printed)")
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
    screen, _, full = a.screen.partition("=")
    order = cname_order(corners)
    info_cols = []          # (view, corner) of the information views, printed beside the binding figures
    bind_corners = {}       # binding view -> its corners
    for r in spec:
        for view, corner, _ in values.get(r["row"], []):
            if view in binding_views:
                bind_corners.setdefault(view, set()).add(corner)
            elif (view, corner) not in info_cols:
                info_cols.append((view, corner))
    out_lines = ["row\tview\tcorner\tvalue\tlimit\tstatus"]
    unmet = []
    head = (["row", "unit", "brief", "limit"] + [f"{v[:3]}/{c}" for v, c in info_cols]
            + [NOMINAL, "worst", "at", "margin", "status"])
    table = [head]
    per_corner = {}         # (binding view, corner) -> {row: (value, passes)}
    for r in spec:
        kind, lim, unit = r["kind"], r["lim"], r["unit"]
        got = {(v, c): x for v, c, x in values.get(r["row"], [])}
        cells = [fmt(got[k], unit) if k in got else "" for k in info_cols]
        held_all = {k: x for k, x in got.items() if k[0] in binding_views}
        # The full view's figure where it has one; the screening view's elsewhere.
        held = {k: x for k, x in held_all.items() if not (k[0] == screen and (full, k[1]) in held_all)}
        nominal = [x for (v, c), x in held.items() if c == NOMINAL]
        nom = fmt(nominal[0], unit) if len(nominal) == 1 else ""
        for (v, c), x in held.items():
            if c in corners:
                per_corner.setdefault((v, c), {})[r["row"]] = (x, kind == "info" or passes(kind, lim, x))
        if kind == "info":
            nums = {k: x for k, x in held.items() if not math.isnan(x)}
            status = "not measured" if not got else "info"
            if nums:
                lo, hi = min(nums, key=lambda k: (nums[k], order(k[1]))), max(nums, key=lambda k: (nums[k], order(k[1])))
                rng = f"{fmt(nums[lo], unit)}..{fmt(nums[hi], unit)}"
                at = f"{lo[1]}..{hi[1]}" if len({k[0] for k in nums}) == 1 else f"{lo[0]}/{lo[1]}..{hi[0]}/{hi[1]}"
            else:
                rng, at = "-", "-"
            table.append([r["row"], unit, r["brief_figure"], "-"] + cells + [nom, rng, at, "-", status])
            for (view, corner), x in got.items():
                out_lines.append(f"{r['row']}\t{view}\t{corner}\t{x:.6g}\t-\tinfo")
            continue
        # A row measured at one of the table's corners on a binding view must be measured at all of them (the
        # full view may hold a subset where the screening view holds them all).
        covered = {c for (v, c) in held}
        vs = {k[0] for k in held}
        missing = sorted({f"{v}/{c}" for v in vs for c in corners
                          if any(k[1] in corners for k in held if k[0] == v) and (v, c) not in held
                          and not (v == full and screen in vs) and not (v == screen and c in covered)})
        w = worst_of(kind, lim, list(held.values()))
        wk = [k for k, x in held.items() if w is not None and x == w]
        wk = min(wk, key=lambda k: (k[0], order(k[1]))) if wk else None
        ok = bool(held) and not missing and all(passes(kind, lim, x) for x in held.values())
        status = "pass" if ok else ("no data" if not held else "FAIL")
        for (view, corner), x in got.items():
            st = ("pass" if passes(kind, lim, x) else "FAIL") if (view, corner) in held else (
                "info-pass" if passes(kind, lim, x) else "info-fail")
            out_lines.append(f"{r['row']}\t{view}\t{corner}\t{x:.6g}\t{r['limit']}\t{st}")
        limit_txt = r["limit"] if r["limit"] == r["brief_limit"] else f"{r['limit']} (brief {r['brief_limit']}: {r['reason']})"
        at = "-" if wk is None else (wk[1] if len(binding_views & {k[0] for k in held}) == 1 else f"{wk[0]}/{wk[1]}")
        nans = [k for k, x in held.items() if math.isnan(x)]
        if nans and at != "-":
            at += f" (no number at {len(nans)})"
        table.append([r["row"], unit, r["brief_figure"], limit_txt] + cells
                     + [nom, fmt(w, unit), at, margin(kind, lim, w, unit), status])
        if r["binding"] == "binding" and not ok:
            bad = [f"{v}/{c}={fmt(x, unit)} {unit}" for (v, c), x in sorted(held.items(), key=lambda i: (i[0][0], order(i[0][1])))
                   if not passes(kind, lim, x)]
            bad += [f"{m}: no measurement" for m in missing]
            unmet.append(f"{r['row']} ({r['brief_figure']}): " + (", ".join(bad) if bad else "no measurement"))

    def show(rows):
        widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
        for n, row in enumerate(rows):
            print("  " + "  ".join(c.ljust(widths[i]) for i, c in enumerate(row)).rstrip())
            if n == 0:
                print("  " + "  ".join("-" * w for w in widths))

    info = sorted({v for v, _ in info_cols})
    print("Specification table: worst, margin and status over the binding views (" + ", ".join(sorted(binding_views))
          + f") and their corners; `{NOMINAL}` is the binding view's value at the nominal corner"
          + (f"; {', '.join(info)} printed for information" if info else ""))
    names = sorted(legend, key=order)
    print(f"  corners (bench/corners/*.inc), {len(names)}:")
    for i in range(0, len(names), 3):
        print("    " + "; ".join(legend[c] for c in names[i:i + 3]))
    print(f"  conditions (spec cond rows): VDD {cond['vdd']} V; tones {cond['fin_c']} / {cond['fin_lo']} / "
          f"{cond['fin_hi']} GHz at {cond['vin']} uV peak differential; binding corners: the spec's {len(corners)}")
    show(table)
    # Per corner of each binding view: the per-corner rows side by side (rows measured at the table's corners).
    crows = [r for r in spec if any((v, c) in per_corner and r["row"] in per_corner[(v, c)]
                                    for v in bind_corners for c in corners)]
    for v in sorted(bind_corners):
        cs = [c for c in corners if (v, c) in per_corner]
        if len(cs) < 2:
            continue
        print(f"Per corner, {v} view ({len(cs)} corners; `!` past the limit):")
        units = {r["row"]: r["unit"] for r in crows}
        rows = [["corner"] + [f"{r['row']} {r['unit']}" for r in crows]]
        for c in cs:
            d = per_corner[(v, c)]
            rows.append([c] + [(fmt(d[r["row"]][0], units[r["row"]]) + ("" if d[r["row"]][1] else " !"))
                               if r["row"] in d else "" for r in crows])
        show(rows)
    print("UNMET: " + ("none" if not unmet else ""))
    for u in unmet:
        print(f"  - {u}")
    specdb.write_tsv(a.out, out_lines)
    sys.exit(1 if (a.strict and unmet) else 0)


if __name__ == "__main__":
    main()
