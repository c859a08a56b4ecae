#!/usr/bin/env python3
"""Full-deck KLayout DRC of one block with the IHP SG13G2 kit.

Run with $PYTHON_EXE (the Python that has the `klayout` module):

    drc.py --gds X.gds --top TOP --run-dir D [--threads N]

Runs KIT/libs.tech/klayout/tech/drc/run_drc.py with
    --run_mode=deep --no_density --mp=1 --density_thr=N
and the extra deck (sg13g2_maximal.drc) ON (--disable_extra_rules is never passed).
--mp stays 1: with --mp>1 run_drc.py starts one KLayout per rule table (~38 of them)
and a small block takes ~5x longer.  --density_thr is, despite its name, the thread
count of every deck (run_drc.py defaults it to all cores); we default it to 2.

Result: D/<gds stem>_<TOP>_full.lyrdb (the merge of the main and the extra deck's
reports); errors are counted as <item> entries per category.

Exit codes (a planted fault is caught by this normal exit, flow/faults.py):
  0  no error
  1  DRC errors
  2  bad arguments
  3  nokit: kit, run_drc.py or klayout missing
  4  the DRC run itself failed (no report)
"""
import argparse
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from kitpaths import EXIT_FAIL, EXIT_OK, EXIT_TOOL, die, kit_klayout_script, log_tail, run_logged


def find_run_drc():
    return kit_klayout_script('drc/run_drc.py')


def top_cells(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return [c.name for c in ly.each_cell()], [c.name for c in ly.top_cells()]


def category_name(text):
    # Items name their category as 'LU.b' (quoted); nested ones as 'a'.'b'.
    text = (text or "").strip()
    parts = [p.strip("'\"") for p in text.split("'.'")] if "'.'" in text else [text.strip("'\"")]
    return ".".join(parts)


def parse_lyrdb(path):
    """Return (Counter rule -> item count, list of all category names in the report)."""
    root = ET.parse(path).getroot()
    cats = []

    def walk(node, prefix=""):
        for cat in node.findall("category"):
            name = (cat.findtext("name") or "").strip().strip("'\"")
            full = prefix + name
            cats.append(full)
            sub = cat.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    top = root.find("categories")
    if top is not None:
        walk(top)
    counts = Counter()
    items = root.find("items")
    if items is not None:
        for item in items.findall("item"):
            counts[category_name(item.findtext("category"))] += 1
    return counts, cats


def main():
    ap = argparse.ArgumentParser(description="Full-deck IHP SG13G2 KLayout DRC of one block.")
    ap.add_argument("--gds", required=True, help="layout (.gds/.gds.gz/.oas)")
    ap.add_argument("--top", required=True, help="top cell to check")
    ap.add_argument("--run-dir", required=True, help="run directory (created; old *.lyrdb in it are removed)")
    ap.add_argument("--threads", type=int, default=2,
                    help="KLayout threads per deck (run_drc.py --density_thr), default 2")
    args = ap.parse_args()
    script = find_run_drc()  # nokit first: without the kit nothing else matters

    gds = Path(args.gds)
    if not gds.is_file():
        ap.error(f"--gds {gds}: no such file")
    if not str(gds).lower().endswith((".gds", ".gds.gz", ".gds2", ".gds2.gz", ".oas")):
        ap.error(f"--gds {gds}: not a .gds/.gds.gz/.gds2/.oas file (run_drc.py refuses it)")
    if args.threads < 1:
        ap.error("--threads must be >= 1")

    try:
        cells, tops = top_cells(gds)
    except Exception as e:  # unreadable layout
        ap.error(f"--gds {gds}: cannot read layout: {e}")
    if args.top not in cells:
        ap.error(f"--top {args.top}: no such cell in {gds} (top cells: {', '.join(tops) or 'none'})")

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()

    cmd = [sys.executable, str(script), f"--path={gds.resolve()}", f"--topcell={args.top}",
           f"--run_dir={run_dir}", "--run_mode=deep", "--no_density", "--mp=1",
           f"--density_thr={args.threads}"]
    log = run_dir / "drc.out"
    rc, wall = run_logged(cmd, log)

    # run_drc.py names the merged report <stem>_<top>_full.lyrdb (stem = Path.stem).
    fulls = sorted(run_dir.glob("*_full.lyrdb"))
    if len(fulls) != 1:
        die(EXIT_TOOL, f"DRC {args.top}: run failed (run_drc.py exit {rc}, "
                       f"{len(fulls)} *_full.lyrdb in {run_dir}); log {log}:\n{log_tail(log)}")
    report = fulls[0]
    try:
        counts, cats = parse_lyrdb(report)
    except ET.ParseError as e:
        die(EXIT_TOOL, f"DRC {args.top}: cannot parse {report}: {e}")
    total = sum(counts.values())
    # run_drc.py exits 1 when violations exist; any other disagreement means trouble.
    if (rc == 0) != (total == 0):
        die(EXIT_TOOL, f"DRC {args.top}: run_drc.py exit {rc} disagrees with {total} items in {report}; see {log}")

    print(f"DRC {args.top}: {total} errors")
    if counts:
        width = max(len(r) for r in counts)
        print(f"  {'rule':<{width}}  count")
        for rule, n in sorted(counts.items()):
            print(f"  {rule:<{width}}  {n}")
    print(f"  report {report}  ({len(set(cats))} rules checked, wall {wall:.1f} s)")
    sys.exit(EXIT_OK if total == 0 else EXIT_FAIL)


if __name__ == "__main__":
    main()
