#!/usr/bin/env python3
"""One summary over the whole specification: every declared block (blocks/*/block.toml), a line per block and
specification row, and ONE UNMET list.

    summary.py [--strict] [--build build]

For a built block it reads what its flow wrote (build/<block>/rows.tsv and unmet.tsv from flow/spec_table.py,
build/<block>/faults/gates.tsv from flow/faults.py where the faults ran). UNMET holds:
  - every binding row of a built block that is not met (its worst figure and corner), and a stretch row not measured;
  - a built block whose table is missing (its flow did not run), a declared bench whose deck is not written, a
    declared fault the fault run did not catch as expected;
  - every block not built yet, and each of its rows, benches and faults, each with what is missing.
UNMET is empty only when every block is built and every row met. Writes build/summary.tsv and build/unmet.tsv.
Exit 0, or 1 with --strict (from the first release on) while UNMET holds anything.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import blocks, spec  # noqa: E402
from flow.spec_table import show  # noqa: E402
from flow.tables import read_tsv, write_tsv  # noqa: E402


def built_block(b, build):
    """(summary lines, unmet lines) of a built block."""
    lines, unmet = [], []
    d = os.path.join(build, b.name)
    rows_path, unmet_path = os.path.join(d, "rows.tsv"), os.path.join(d, "unmet.tsv")
    spec_rows = [r for r in spec.load(b)[0]]
    if not os.path.exists(rows_path):
        unmet.append(f"{b.name}: built, but no specification table in {rows_path} (its flow did not run)")
        for r in spec_rows:
            lines.append([b.name, r["row"], r["figure"], "-", "-", "-", "-", "not run"])
        return lines, unmet
    got = {r["row"]: r for r in read_tsv(rows_path)}
    for r in spec_rows:
        g = got.get(r["row"])
        if g is None:
            lines.append([b.name, r["row"], r["figure"], "-", "-", "-", "-", "no figure"])
            if r["binding"] == "binding":
                unmet.append(f"{b.name}/{r['row']} ({r['figure']}): no figure in {rows_path}")
            continue
        lines.append([b.name, r["row"], r["figure"], g["nominal"], g["worst"], g["at"], g["margin"], g["status"]])
    for u in read_tsv(unmet_path):
        unmet.append(f"{b.name}/{u['row']} {u['what']}")
    for bench in b.missing_benches():
        unmet.append(f"{b.name}: bench {bench} ({b.benches[bench]}) not written (no {os.path.relpath(b.bench_path(bench), blocks.ROOT)})")
    gates = os.path.join(d, "faults", "gates.tsv")
    if os.path.exists(gates):
        ran = {g["case"]: g for g in read_tsv(gates)}
        for c in read_tsv(b.faults_path):
            g = ran.get(c["case"])
            if g is None:
                unmet.append(f"{b.name}: fault {c['case']} ({c['change']}) not planted")
            elif g["ok"] != "yes":
                unmet.append(f"{b.name}: fault {c['case']} expected {c['expect']}, got {g['got']}: {g['evidence']}")
    return lines, unmet


def planned_block(b):
    """(summary lines, unmet lines) of a block not built yet: the block, each row, bench and fault."""
    rows = spec.load(b)[0]
    lines = [[b.name, r["row"], r["figure"], "-", "-", "-", "-", "not built"] for r in rows]
    unmet = [f"{b.name}: block not built ({b.summary}): no generator cell, layout, netlists or sign-off"]
    for r in rows:
        src = [bench for row, (bench, _, _) in b.measures.items() if row == r["row"]]
        unmet.append(f"{b.name}/{r['row']} ({r['figure']}, {r['binding']}): not built"
                     + (f"; measured by bench {src[0]}, not written" if src else ""))
    for bench, what in b.benches.items():
        unmet.append(f"{b.name}: bench {bench} ({what}): not written")
    if os.path.exists(b.faults_path):
        for c in read_tsv(b.faults_path):
            if c["case"] != "none":
                unmet.append(f"{b.name}: fault {c['case']} ({c['change']}; caught by {c['gate']}): not planted")
    return lines, unmet


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--strict", action="store_true")
    ap.add_argument("--build", default=os.path.join(blocks.ROOT, "build"))
    a = ap.parse_args()
    try:
        names = blocks.names()
        spec.check_all(names)
        decl = [blocks.load(n) for n in names]
    except ValueError as e:
        print(f"summary: bad input: {e}", file=sys.stderr)
        sys.exit(2)
    table = [["block", "row", "figure", "nominal", "worst", "at", "margin", "status"]]
    unmet = []
    for b in decl:
        lines, u = built_block(b, a.build) if b.built else planned_block(b)
        table += lines
        unmet += u
    print(f"Summary over the specification: {len(decl)} blocks declared ("
          + ", ".join(f"{b.name} {b.status}" for b in decl) + ")")
    show(table)
    print(f"UNMET ({len(unmet)}): " + ("none" if not unmet else ""))
    for u in unmet:
        print(f"  - {u}")
    os.makedirs(a.build, exist_ok=True)
    write_tsv(os.path.join(a.build, "summary.tsv"), ["\t".join(r) for r in table])
    write_tsv(os.path.join(a.build, "unmet.tsv"), ["unmet"] + unmet)
    sys.exit(1 if (a.strict and unmet) else 0)


if __name__ == "__main__":
    main()
