#!/usr/bin/env python3
"""Hold every measured figure of a block against its specification table, and print the block's table.

    spec_table.py --block B --results RESULTS --out-dir DIR [--spec SPEC] [--strict]

RESULTS (written by the benches and measurements, never by hand): `row view corner value` (the row's unit; 'nan'
when a run gave no number). Prints, per row: unit, the specification's figure, the limit, the value of each
information view (e.g. the schematic at the nominal corner), the binding view's value at the block's nominal
corner, the worst value over the binding views' corners and the view/corner it sits at, margin, status (an info
row: its range over the corners, and where its ends sit); then, per corner of each binding view, every per-corner
figure in one line (a figure past its limit marked `!`); then `Not met (B):`, the block's rows not met (a binding row with no value
at all is unmet too; a stretch row not measured is listed as such), which flow/summary.py gathers with every
other block's into the one UNMET list.

Writes DIR/spec.tsv (`row view corner value limit status`, every view and corner), DIR/rows.tsv (a line per spec
row: `row binding unit figure limit nominal worst at margin status`) and DIR/unmet.tsv (`row what`), which
flow/summary.py and flow/datasheet.py read. Exit 0 unless --strict (from the first release on) and a binding row is
unmet; 2 on bad input (a table whose limit is not its figure, an unknown corner, a malformed results file).
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import blocks, corners, spec  # noqa: E402
from flow.tables import read_tsv, write_tsv  # noqa: E402

# the views the specification binds (after extraction; the layout's area; the spiral model against silicon)
BINDING_VIEWS = ("extracted", "screen", "layout", "silicon")
# the screening view stands in for the full extracted view where that has no figure
SCREEN, FULL = "screen", "extracted"
DECIMALS = {"GHz": 4, "dB": 2, "mA": 4, "mm2": 4, "corners": 0, "%": 2, "code": 0}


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


def fmt(v, unit=""):
    if v is None or math.isnan(v):
        return "n/a"
    return f"{v:.{DECIMALS.get(unit, 3)}f}"


def show(rows, indent="  "):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    for n, row in enumerate(rows):
        print(indent + "  ".join(c.ljust(widths[i]) for i, c in enumerate(row)).rstrip())
        if n == 0:
            print(indent + "  ".join("-" * w for w in widths))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", required=True)
    ap.add_argument("--results", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--spec", default=None, help="the specification table (default: the block's spec.tsv)")
    ap.add_argument("--strict", action="store_true", help="fail when a binding row is unmet (release mode)")
    a = ap.parse_args()
    try:
        block = blocks.load(a.block)
        rows, cond = spec.load_file(a.spec) if a.spec else spec.load(block)
        cset = corners.corner_set(block.corner("binding"))
        nominal = block.corner("nominal")
        res = read_tsv(a.results) if os.path.exists(a.results) else []
        values = {}
        for x in res:
            v = float(x["value"]) if x["value"] not in ("", "nan") else float("nan")
            values.setdefault(x["row"], []).append((x["view"], x["corner"], v))
        legend = {}
        for x in res:
            name = x["corner"].split("#")[0]
            if name != "-" and name not in legend:
                legend[name] = corners.legend(corners.corner(name))
    except (OSError, ValueError, KeyError) as e:
        print(f"spec_table: bad input: {e}", file=sys.stderr)
        sys.exit(2)

    order = lambda c: (cset.index(c), "") if c in cset else (len(cset), c)
    info_cols = []          # (view, corner) of the information views, printed beside the binding figures
    bind_corners = {}       # binding view -> its corners
    for r in rows:
        for view, corner, _ in values.get(r["row"], []):
            if view in BINDING_VIEWS:
                bind_corners.setdefault(view, set()).add(corner)
            elif (view, corner) not in info_cols:
                info_cols.append((view, corner))
    out_lines = ["row\tview\tcorner\tvalue\tlimit\tstatus"]
    row_lines = ["row\tbinding\tunit\tfigure\tlimit\tnominal\tworst\tat\tmargin\tstatus"]
    unmet = []
    head = (["row", "unit", "figure", "limit"] + [f"{v[:3]}/{c}" for v, c in info_cols]
            + ["nominal", "worst", "at", "margin", "status"])
    table = [head]
    per_corner = {}         # (binding view, corner) -> {row: (value, passes)}
    for r in rows:
        kind, lim, unit = r["kind"], r["lim"], r["unit"]
        got = {(v, c): x for v, c, x in values.get(r["row"], [])}
        cells = [fmt(got[k], unit) if k in got else "" for k in info_cols]
        held_all = {k: x for k, x in got.items() if k[0] in BINDING_VIEWS}
        # The full view's figure where it has one; the screening view's elsewhere.
        held = {k: x for k, x in held_all.items() if not (k[0] == SCREEN and (FULL, k[1]) in held_all)}
        nominal_vals = [x for (v, c), x in held.items() if c == nominal]
        nom = fmt(nominal_vals[0], unit) if len(nominal_vals) == 1 else ""
        for (v, c), x in held.items():
            if c in cset:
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
            table.append([r["row"], unit, r["figure"], "-"] + cells + [nom, rng, at, "-", status])
            row_lines.append("\t".join([r["row"], r["binding"], unit, r["figure"], r["limit"], nom or "-", rng, at, "-",
                                        status]))
            for (view, corner), x in got.items():
                out_lines.append(f"{r['row']}\t{view}\t{corner}\t{x:.6g}\t-\tinfo")
            if r["binding"] == "stretch" and not got:
                unmet.append((r["row"], f"{r['quantity']} ({r['binding']}): not measured"))
            continue
        # A row measured at one of the set's corners on a binding view must be measured at all of them (the full
        # view may hold a subset where the screening view holds them all).
        covered = {c for (v, c) in held}
        vs = {k[0] for k in held}
        missing = sorted({f"{v}/{c}" for v in vs for c in cset
                          if any(k[1] in cset for k in held if k[0] == v) and (v, c) not in held
                          and not (v == FULL and SCREEN in vs) and not (v == SCREEN and c in covered)})
        w = worst_of(kind, lim, list(held.values()))
        wk = [k for k, x in held.items() if w is not None and x == w]
        wk = min(wk, key=lambda k: (k[0], order(k[1]))) if wk else None
        ok = bool(held) and not missing and all(passes(kind, lim, x) for x in held.values())
        status = "pass" if ok else ("no data" if not held else "FAIL")
        for (view, corner), x in got.items():
            st = ("pass" if passes(kind, lim, x) else "FAIL") if (view, corner) in held else (
                "info-pass" if passes(kind, lim, x) else "info-fail")
            out_lines.append(f"{r['row']}\t{view}\t{corner}\t{x:.6g}\t{r['limit']}\t{st}")
        at = "-" if wk is None else (wk[1] if len(set(BINDING_VIEWS) & {k[0] for k in held}) == 1 else f"{wk[0]}/{wk[1]}")
        nans = [k for k, x in held.items() if math.isnan(x)]
        if nans and at != "-":
            at += f" (no number at {len(nans)})"
        table.append([r["row"], unit, r["figure"], r["limit"]] + cells
                     + [nom, fmt(w, unit), at, margin(kind, lim, w, unit), status])
        row_lines.append("\t".join([r["row"], r["binding"], unit, r["figure"], r["limit"], nom or "-", fmt(w, unit), at,
                                    margin(kind, lim, w, unit), status]))
        if r["binding"] == "binding" and not ok:
            bad = [f"{v}/{c}={fmt(x, unit)} {unit}" for (v, c), x in sorted(held.items(), key=lambda i: (i[0][0], order(i[0][1])))
                   if not passes(kind, lim, x)]
            bad += [f"{m}: no measurement" for m in missing]
            unmet.append((r["row"], f"{r['figure']}: " + (", ".join(bad) if bad else "no measurement")))

    print(f"Specification table of {block.name}: worst, margin and status over the binding views ("
          + ", ".join(BINDING_VIEWS) + f") and their corners; `nominal` is the binding view's value at {nominal}"
          + (f"; {', '.join(sorted({v for v, _ in info_cols}))} printed for information" if info_cols else ""))
    names = sorted(legend, key=order)
    print(f"  corners (flow/corners.tsv), {len(names)}:")
    for i in range(0, len(names), 3):
        print("    " + "; ".join(legend[c] for c in names[i:i + 3]))
    tones = [k for k in ("fin_c", "fin_lo", "fin_hi") if k in cond]
    print(f"  conditions ({os.path.relpath(block.spec_path, blocks.ROOT)} cond rows): VDD {cond['vdd']:g} V"
          + (f"; tones {' / '.join(f'{cond[k]:g}' for k in tones)} GHz" if tones else "")
          + (f" at {cond['vin']:g} uV peak differential" if "vin" in cond else "")
          + f"; binding corners: the set {block.corner('binding')} ({len(cset)})")
    show(table)
    crows = [r for r in rows if any((v, c) in per_corner and r["row"] in per_corner[(v, c)]
                                    for v in bind_corners for c in cset)]
    units = {r["row"]: r["unit"] for r in crows}
    for v in sorted(bind_corners):
        cs = [c for c in cset if (v, c) in per_corner]
        if len(cs) < 2:
            continue
        print(f"Per corner, {v} view ({len(cs)} corners; `!` past the limit):")
        table_c = [["corner"] + [f"{r['row']} {r['unit']}" for r in crows]]
        for c in cs:
            d = per_corner[(v, c)]
            table_c.append([c] + [(fmt(d[r["row"]][0], units[r["row"]]) + ("" if d[r["row"]][1] else " !"))
                                  if r["row"] in d else "" for r in crows])
        show(table_c)
    print(f"Not met ({block.name}): " + ("none" if not unmet else ""))
    for row, what in unmet:
        print(f"  - {row} {what}")
    os.makedirs(a.out_dir, exist_ok=True)
    write_tsv(os.path.join(a.out_dir, "spec.tsv"), out_lines)
    write_tsv(os.path.join(a.out_dir, "rows.tsv"), row_lines)
    write_tsv(os.path.join(a.out_dir, "unmet.tsv"), ["row\twhat"] + [f"{r}\t{w}" for r, w in unmet])
    strict_unmet = [u for u in unmet if next(r for r in rows if r["row"] == u[0])["binding"] == "binding"]
    sys.exit(1 if (a.strict and strict_unmet) else 0)


if __name__ == "__main__":
    main()
