#!/usr/bin/env python3
"""How much of the brief's PVT set the table's corners cover, as a results row for spec row `pvt_cover`.

    pvt_cover.py --results build/results_sim.tsv --view extracted --out build/results_pvt.tsv

A corner counts when the view has a number for every binding per-corner row there (f0, gain, fm_am, i_avg)
and its corner file (bench/corners/<name>.inc: MOS/CAP/RES sections and .temp) is a point of the brief's set
(spec cond rows pvt_mos x pvt_cap x pvt_res x pvt_temp). Paired corners that shift in opposite directions
count as what they are: one point each.
"""
import argparse
import math
import sys

import specdb

PER_CORNER_ROWS = ("f0", "gain", "fm_am", "i_avg")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", required=True)
    ap.add_argument("--view", default="extracted")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    have = {}
    for x in specdb.read_tsv(a.results):
        if x["view"] == a.view and x["row"] in PER_CORNER_ROWS and not math.isnan(float(x["value"])):
            have.setdefault(x["corner"], set()).add(x["row"])
    brief = specdb.brief_pvt_set()
    points = {}
    for corner, rows in have.items():
        if rows == set(PER_CORNER_ROWS):
            p = specdb.pvt_tuple(specdb.read_corner(corner))
            if p in brief:
                points[p] = corner
    print(f"PVT cover ({a.view}): {len(points)} of {len(brief)} corners of the brief's set: "
          + ", ".join(f"{c} = {'/'.join(p[:3])} {p[3]:g} C" for p, c in sorted(points.items(), key=lambda i: i[1])))
    specdb.write_tsv(a.out, ["row\tview\tcorner\tvalue", f"pvt_cover\t{a.view}\t-\t{len(points)}"])


if __name__ == "__main__":
    sys.exit(main())
