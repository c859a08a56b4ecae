#!/usr/bin/env python3
"""How much of the specification's PVT set a block's table covers, as the results row of spec row `pvt_cover`.

    pvt_cover.py --block B --results RESULTS --view screen --out OUT

A corner counts when the view has a number for every one of the block's per-corner measures there (the
declaration's [measures]: f0, gain, fm_am, i_avg) and it is a point of the specification's PVT set: the block's
conditions pvt_mos x pvt_mim x pvt_res x pvt_temp at vdd, which must be the corner set the declaration's
corners.cover names (flow/corners.tsv). Paired corners that shift in opposite directions count as what they are:
one point each.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import blocks, corners, spec  # noqa: E402
from flow.tables import read_tsv, write_tsv  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", required=True)
    ap.add_argument("--results", required=True)
    ap.add_argument("--view", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    block = blocks.load(a.block)
    per_corner = set(block.measures)
    pvt = corners.spec_pvt_set(spec.load(block)[1])
    cover = {corners.pvt_point(corners.corner(c)) for c in corners.corner_set(block.corner("cover"))}
    if cover != pvt:
        sys.exit(f"pvt_cover: corner set {block.corner('cover')} is not the specification's PVT set "
                 f"({len(cover)} points, {len(cover & pvt)} of the {len(pvt)})")
    have = {}
    for x in read_tsv(a.results):
        if x["view"] == a.view and x["row"] in per_corner and not math.isnan(float(x["value"])):
            have.setdefault(x["corner"], set()).add(x["row"])
    points = {}
    for corner, rows in have.items():
        if rows == per_corner and corner in corners.table():
            p = corners.pvt_point(corners.corner(corner))
            if p in pvt:
                points[p] = corner
    print(f"PVT cover ({a.view}): {len(points)} of {len(pvt)} corners of the specification's set")
    write_tsv(a.out, ["row\tview\tcorner\tvalue", f"pvt_cover\t{a.view}\t-\t{len(points)}"])


if __name__ == "__main__":
    sys.exit(main())
