#!/usr/bin/env python3
"""The block's specification table against the one the flow printed before the blocks became folders.

    compare_table.py --fixture tests/fixtures/sro_core_table_422c48c.tsv --table build/sro_core/spec.tsv

Both are `row view corner value limit status` tables (flow/spec_table.py's spec.tsv). The fixture names its corners
the old way, <mos>_<mim>_<temp> at res_typ (tt for the nominal one, tt_mm for Monte Carlo, tt#vdd1.14 for a supply
run); they are mapped onto flow/corners.tsv's names (by their sections, temperature and supply, never by guessing).
Every (row, view, corner) of either table must be in the other, each value equal to the digit the table prints
(the row's unit's decimals: GHz 4, dB 2, mA 4, mm2 4, % 2, corners and codes 0, others 3), and limit and status
equal. Prints every difference; exit 1 on any.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blockenv import corners, read_tsv, spec_rows  # noqa: E402

DECIMALS = {"GHz": 4, "dB": 2, "mA": 4, "mm2": 4, "corners": 0, "%": 2, "code": 0}


def new_name(old):
    """The corner table's name of an old corner label (suffixes #step kept)."""
    base, hash_, tail = old.partition("#")
    if base == "-":
        return old
    vdd = None
    m = re.fullmatch(r"vdd(\d+(?:\.\d+)?)", tail)
    if m:
        vdd, hash_, tail = float(m.group(1)), "", ""
    mm = base.endswith("_mm")
    if mm:
        base = base[:-3]
    parts = ["tt", "typ", "27"] if base == "tt" else base.split("_")
    if len(parts) != 3:
        raise ValueError(f"old corner {old}: not <mos>_<mim>_<temp>")
    mos, mim, temp = parts
    temp = -40.0 if temp == "m40" else float(temp)
    want = (f"mos_{mos}" + ("_mismatch" if mm else ""), f"cap_{mim}" + ("_mismatch" if mm else ""), "res_typ", temp)
    hits = [n for n, c in corners.table().items() if (c["mos"], c["mim"], c["res"], c["temp"]) == want
            and (c["vdd"] == vdd if vdd is not None else "supply" not in c["sets"])]
    if len(hits) != 1:
        raise ValueError(f"old corner {old}: {len(hits)} corners of the table match {want} at {vdd or 'nominal'} V")
    return hits[0] + hash_ + tail


def rounded(value, unit):
    try:
        v = float(value)
    except ValueError:
        return value
    return "nan" if v != v else f"{v:.{DECIMALS.get(unit, 3)}f}"


def compare(fixture, table, units):
    old = {}
    for r in fixture:
        old[(r["row"], r["view"], new_name(r["corner"]))] = r
    new = {(r["row"], r["view"], r["corner"]): r for r in table}
    diffs = []
    for k in sorted(set(old) | set(new)):
        if k not in new:
            diffs.append(f"{'/'.join(k)}: in the fixture ({old[k]['value']}), not in the table")
            continue
        if k not in old:
            diffs.append(f"{'/'.join(k)}: in the table ({new[k]['value']}), not in the fixture")
            continue
        u = units.get(k[0], "")
        a, b = rounded(old[k]["value"], u), rounded(new[k]["value"], u)
        if a != b:
            diffs.append(f"{'/'.join(k)}: {b} {u}, the fixture {a} {u}")
        for col in ("limit", "status"):
            if old[k][col] != new[k][col]:
                diffs.append(f"{'/'.join(k)}: {col} {new[k][col]}, the fixture {old[k][col]}")
    return diffs, len(old)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fixture", required=True)
    ap.add_argument("--table", required=True)
    a = ap.parse_args()
    units = {r: x["unit"] for r, x in spec_rows().items()}
    try:
        diffs, n = compare(read_tsv(a.fixture), read_tsv(a.table), units)
    except (OSError, ValueError) as e:
        print(f"compare_table: bad input: {e}", file=sys.stderr)
        return 2
    print(f"Table against {os.path.basename(a.fixture)}: {n} values (row, view, corner), to the printed digit")
    for d in diffs:
        print(f"  DIFFERS {d}")
    print("compare_table: " + ("equal" if not diffs else f"{len(diffs)} differences"))
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
