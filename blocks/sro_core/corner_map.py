#!/usr/bin/env python3
"""Corner map: the FM-to-AM margin (and the gain margin) of one view over the specification's PVT grid, as a PNG.

    corner_map.py --results RESULTS [--view extracted] --out OUT.png [--figures fm_am,gain] [--corners TABLE]

RESULTS: `row view corner value` (rows fm_am, gain and trim_code are used). Each corner's MOS and MIM sections
and temperature come from the corner table (flow/corners.tsv, or --corners), never from its name. The grid
has the spec's pvt_mos corners as rows and pvt_mim x pvt_temp as columns (5 x 9); a cell is coloured by the margin
(value - limit, the limit from the block's spec row), and annotated with the corner, the margin in dB and the calibrated
trim code. Cells without data (or with no number) read 'n/a'; any subset of corners works (a corner off the grid, e.g. at
another temperature, is printed and left out; a corner the table lacks is bad input). The worst cell is
outlined and named in the panel's title. Two corners that fall into one cell (another RES section) show the worse
one, marked '(worst of N)'. One panel per figure (--figures), stacked in one PNG. Prints each panel's worst corner.
Needs matplotlib (Debian's python3-matplotlib; the Makefile's PLOTPY). Exit 2 on bad input.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blockenv import cond, read_tsv, spec_rows  # noqa: E402
from blockenv import corners as corner_table  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.colors as mcolors  # noqa: E402
import matplotlib.patches as mpatches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = {"fm_am": "FM-to-AM", "gain": "envelope gain"}


def short(section):
    """mos_tt -> tt, cap_wcs -> wcs (the section's corner part; a mismatch section maps to its global one)."""
    return section.replace("_mismatch", "").split("_", 1)[-1]


def collect(results, view, rows):
    """{row: {corner: value}} for the view; trim codes under 'trim_code'."""
    out = {r: {} for r in rows + ["trim_code"]}
    for x in results:
        if x["view"] != view or x["row"] not in out or "#" in x["corner"] or x["corner"] == "-":
            continue
        try:
            v = float(x["value"])
        except ValueError:
            v = float("nan")
        out[x["row"]][x["corner"]] = v
    return out


def place(corners, mos_axis, cap_axis, temp_axis, table):
    """{corner: (row, col)} from the corner table; corners outside the grid are reported and left out."""
    pos, skipped = {}, []
    for c in corners:
        f = corner_table.corner(c, table)      # an unknown corner is bad input (ValueError)
        m, cap, t = short(f["mos"]), short(f["mim"]), f["temp"]
        if m not in mos_axis or cap not in cap_axis or t not in temp_axis:
            skipped.append(f"{c} ({m}/{cap}/{t:g} C is not on the grid)")
            continue
        pos[c] = (mos_axis.index(m), cap_axis.index(cap) * len(temp_axis) + temp_axis.index(t))
    return pos, skipped


def panel(ax, fig, row, lim, unit, vals, codes, pos, mos_axis, cols, view):
    nrow, ncol = len(mos_axis), len(cols)
    cells = {}
    for c, rc in pos.items():
        if c in vals:
            cells.setdefault(rc, []).append(c)
    grid = [[float("nan")] * ncol for _ in range(nrow)]
    text = {}
    worst = None
    for (i, j), cs in cells.items():
        good = [c for c in cs if not math.isnan(vals[c])]
        if not good:
            text[(i, j)] = (", ".join(cs), "n/a", "")
            continue
        c = min(good, key=lambda k: vals[k] - lim)
        m = vals[c] - lim
        grid[i][j] = m
        code = codes.get(c)
        code_txt = "code n/a" if code is None or math.isnan(code) else f"code {code:.0f}"
        more = f" (worst of {len(cs)})" if len(cs) > 1 else ""
        text[(i, j)] = (c + more, f"{m:+.2f} dB", code_txt)
        if worst is None or m < worst[1]:
            worst = (c, m, (i, j))
    finite = [v for r in grid for v in r if not math.isnan(v)]
    # reds below the limit, greens above it, light at the limit: a cell just past it is still clearly red
    norm = mcolors.TwoSlopeNorm(vmin=min([-3.0] + finite), vcenter=0.0, vmax=max([3.0] + finite))
    cmap = mcolors.ListedColormap(list(plt.get_cmap("Reds")(np.linspace(0.65, 0.2, 128)))
                                  + list(plt.get_cmap("Greens")(np.linspace(0.2, 0.65, 128))))
    cmap.set_bad("#d9d9d9")
    im = ax.imshow(np.ma.masked_invalid(np.array(grid)), cmap=cmap, norm=norm, aspect="auto")
    for i in range(nrow):
        for j in range(ncol):
            name, mtxt, ctxt = text.get((i, j), ("", "n/a", ""))
            ax.text(j, i - 0.28, name, ha="center", va="center", fontsize=6.2, color="#333333")
            ax.text(j, i + 0.02, mtxt, ha="center", va="center", fontsize=8.5, weight="bold")
            ax.text(j, i + 0.3, ctxt, ha="center", va="center", fontsize=6.8)
    if worst:
        i, j = worst[2]
        ax.add_patch(mpatches.Rectangle((j - 0.47, i - 0.45), 0.94, 0.9, fill=False, lw=3, ec="#1030c0", zorder=5))
        ax.text(j + 0.44, i - 0.38, "worst", ha="right", va="top", fontsize=6.5, color="#1030c0", weight="bold")
    ax.set_xticks(range(ncol))
    ax.set_xticklabels(cols, fontsize=8)
    ax.set_yticks(range(nrow))
    ax.set_yticklabels([f"MOS {m}" for m in mos_axis], fontsize=8)
    ax.set_xticks([x - 0.5 for x in range(1, ncol)], minor=True)
    ax.set_yticks([y - 0.5 for y in range(1, nrow)], minor=True)
    ax.grid(which="minor", color="white", lw=1.5)
    ax.tick_params(which="minor", length=0)
    n = sum(1 for r in grid for v in r if not math.isnan(v))
    if worst:
        wtxt = f"worst {worst[0]}: {worst[1]:+.2f} dB ({'pass' if worst[1] >= 0 else 'FAIL'})"
    else:
        wtxt = "no data"
    ax.set_title(f"{NAMES.get(row, row)} margin = {row} - {lim:g} {unit} (limit >= {lim:g} {unit}), {view} view; "
                 f"{wtxt}; {n} of {nrow * ncol} cells with data", fontsize=9.5)
    cb = fig.colorbar(im, ax=ax, fraction=0.03, pad=0.01)
    cb.set_label(f"margin ({unit})", fontsize=8)
    return worst, n


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", required=True)
    ap.add_argument("--view", default="extracted")
    ap.add_argument("--out", required=True)
    ap.add_argument("--figures", default="fm_am,gain", help="spec rows to map, one panel each")
    ap.add_argument("--corners", default=corner_table.TABLE, help="the corner table (default flow/corners.tsv)")
    a = ap.parse_args()
    rows = [r for r in a.figures.split(",") if r]
    try:
        lims = {r["row"]: (r["lim"], r["unit"], r["kind"]) for r in spec_rows().values()}
        for r in rows:
            if r not in lims or lims[r][2] != "min":
                raise ValueError(f"spec row {r}: not a min row of the block's spec")
        c = cond()
        mos_axis = [short(x) for x in c["pvt_mos"]]
        cap_axis = [short(x) for x in c["pvt_mim"]]
        temp_axis = [float(x) for x in c["pvt_temp"]]
        results = read_tsv(a.results)
    except (OSError, ValueError, KeyError) as e:
        print(f"corner_map: bad input: {e}", file=sys.stderr)
        sys.exit(2)
    data = collect(results, a.view, rows)
    corners = sorted({c for r in rows for c in data[r]})
    try:
        pos, skipped = place(corners, mos_axis, cap_axis, temp_axis, a.corners)
    except ValueError as e:
        print(f"corner_map: bad input: {e}", file=sys.stderr)
        sys.exit(2)
    for s in skipped:
        print(f"corner_map: not on the grid: {s}")
    cols = [f"MIM {c}\n{t:g} C" for c in cap_axis for t in temp_axis]
    fig, axes = plt.subplots(len(rows), 1, figsize=(13, 4.3 * len(rows)), squeeze=False)
    for ax, r in zip(axes[:, 0], rows):
        lim, unit, _ = lims[r]
        worst, n = panel(ax, fig, r, lim, unit, data[r], data["trim_code"], pos, mos_axis, cols, a.view)
        if worst:
            print(f"corner_map: {r}: {n} cells; worst {worst[0]} margin {worst[1]:+.2f} {unit} (limit >= {lim:g} {unit})")
        else:
            print(f"corner_map: {r}: no data for view {a.view}")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out, dpi=100)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
