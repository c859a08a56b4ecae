#!/usr/bin/env python3
"""A block's datasheet, written by the flow from what its stages measured: build/<block>/datasheet.md.

    datasheet.py --block B --dir build/B

Reads DIR/rows.tsv, DIR/spec.tsv and DIR/unmet.tsv (flow/spec_table.py), the block's declaration and specification
(conditions, corner sets), the block's own tables DIR/tables/*.tsv, the stage times (build/stages.tsv) and the PNGs
under DIR. Writes the conditions, the
specification table (figure, limit, nominal value, worst value and its corner and view, margin, status), the
per-corner table of every binding view, the block's UNMET rows, the plots and the stage times. Never edited by
hand: the README points here.
"""
import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import blocks, corners, spec  # noqa: E402
from flow.spec_table import fmt  # noqa: E402
from flow.tables import read_tsv  # noqa: E402


def md_table(rows):
    out = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    out += ["| " + " | ".join(c.replace("|", "/") for c in r) + " |" for r in rows[1:]]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", required=True)
    ap.add_argument("--dir", required=True)
    a = ap.parse_args()
    b = blocks.load(a.block)
    rows, cond = spec.load(b)
    meta = {r["row"]: r for r in rows}
    got = read_tsv(os.path.join(a.dir, "rows.tsv"))
    values = read_tsv(os.path.join(a.dir, "spec.tsv"))
    unmet = read_tsv(os.path.join(a.dir, "unmet.tsv"))
    cset = corners.corner_set(b.corner("binding"))
    nominal = b.corner("nominal")
    text = [f"# {b.name} datasheet", "",
            f"{b.summary}.", "",
            f"Written by the flow (`flow/datasheet.py`) from the figures `make sro` measured in `{a.dir}`; never edited "
            f"by hand. The specification table is `blocks/{b.name}/spec.tsv`; the corners `flow/corners.tsv`.", "",
            "## Conditions", ""]
    conds = [f"- supply {cond['vdd']:g} V (the corners' supply)"]
    for r in read_tsv(b.spec_path):
        if r["kind"] == "cond" and r["row"] != "vdd":
            v = cond[r["row"]]
            conds.append(f"- {r['quantity']} (`{r['row']}`): " + (", ".join(v) if isinstance(v, list) else f"{v:g} {r['unit']}"))
    line = (f"- binding corners: set `{b.corner('binding')}` ({len(cset)} corners), nominal "
            f"{corners.legend(corners.corner(nominal))}")
    if "cover" in b.corners:
        line += (f"; the specification's PVT set `{b.corner('cover')}` "
                 f"({len(corners.corner_set(b.corner('cover')))} corners)")
    conds.append(line)
    text += conds + ["", "## Specification", "",
                     "Worst over the binding views (extracted, screen, layout, silicon) and their corners; `nominal` is "
                     f"the value at {nominal}.", ""]
    table = [["row", "quantity", "unit", "figure", "limit", "nominal", "worst", "at", "margin", "status"]]
    for g in got:
        q = meta[g["row"]]["quantity"] if g["row"] in meta else ""
        table.append([f"`{g['row']}`", q, g["unit"], g["figure"], g["limit"], g["nominal"], g["worst"], g["at"],
                      g["margin"], f"**{g['status']}**" if g["status"] == "FAIL" else g["status"]])
    text += md_table(table)
    per = {}
    for v in values:
        if v["corner"] in cset and v["status"] in ("pass", "FAIL", "info"):
            per.setdefault(v["view"], {}).setdefault(v["corner"], {})[v["row"]] = v
    for view, cs in sorted(per.items()):
        if len(cs) < 2:
            continue
        crow = [r["row"] for r in rows if any(r["row"] in cs[c] for c in cs)]
        text += ["", f"## Per corner, {view} view ({len(cs)} corners; `!` past the limit)", ""]
        t = [["corner"] + [f"{r} ({meta[r]['unit']})" for r in crow]]
        for c in [c for c in cset if c in cs]:
            t.append([c] + [(fmt(float(cs[c][r]["value"]), meta[r]["unit"]) + (" !" if cs[c][r]["status"] == "FAIL" else ""))
                            if r in cs[c] else "" for r in crow])
        text += md_table(t)
    # The block's own tables (DIR/tables/*.tsv, written by its stages): a '# ' first line is the heading.
    for tsv in sorted(glob.glob(os.path.join(a.dir, "tables", "*.tsv"))):
        first = open(tsv).readline()
        title = first[2:].strip() if first.startswith("# ") else os.path.basename(tsv)
        rows_t = read_tsv(tsv)
        if rows_t:
            text += ["", f"## {title}", ""] + md_table([list(rows_t[0])] + [list(r.values()) for r in rows_t])
    text += ["", "## Not met (in the one UNMET list of the summary)", ""]
    text += [f"- `{u['row']}` {u['what']}" for u in unmet] or ["none"]
    pngs = sorted(glob.glob(os.path.join(a.dir, "**", "*.png"), recursive=True))
    if pngs:
        text += ["", "## Plots", ""]
        text += [f"![{os.path.relpath(p, a.dir)}]({os.path.relpath(p, a.dir)})" for p in pngs]
    stages = os.path.join(os.path.dirname(os.path.abspath(a.dir)), "stages.tsv")
    if os.path.exists(stages):
        times = [l.rstrip("\n").split("\t") for l in open(stages) if l.startswith(b.name + "/")]
        if times:
            text += ["", "## Stage times (s)", ""] + md_table([["stage", "s", "status"]] + times)
    out = os.path.join(a.dir, "datasheet.md")
    with open(out, "w") as f:
        f.write("\n".join(text) + "\n")
    print(f"datasheet: {out}")


if __name__ == "__main__":
    main()
