#!/usr/bin/env python3
"""blocks/sro_core/screen.py check: the screening view against the full view, each tolerance with a case just past
and one just inside (gain and FM-to-AM 0.5 dB, f0 0.3 %, at 5 corners or more, same code), and the trim reach's
one-sided band (fr - AC within -0.3..+1.0 points, both edges); plus `pick` naming the nominal corner first and the
worst corners. Cases change one value of tests/cases/screen_base.tsv. Prints the table of cases; exit 1 on any
failure."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks  # noqa: E402

BASE = os.path.join(ROOT, "tests", "cases", "screen_base.tsv")
SCREEN = os.path.join(ROOT, "blocks", "sro_core", "screen.py")
NOMINAL = blocks.load("sro_core").corner("nominal")

# (case, row, view, corner, new value or DROP, expected exit)
CASES = [
    ("base", None, None, None, None, 0),
    ("gain_past", "gain", "extracted", "ff_typ_typ_27", 47.2 + 0.51, 1),
    ("gain_inside", "gain", "extracted", "ff_typ_typ_27", 47.2 + 0.49, 0),
    ("fm_am_past", "fm_am", "extracted", "ss_bcs_typ_m40", 14.4 - 0.51, 1),
    ("fm_am_inside", "fm_am", "extracted", "ss_bcs_typ_m40", 14.4 - 0.49, 0),
    ("f0_past", "f0", "extracted", "sf_typ_typ_85", 4.5052 * 1.00301, 1),
    ("f0_inside", "f0", "extracted", "sf_typ_typ_85", 4.5052 * 1.00299, 0),
    ("f0_factor2", "f0", "extracted", "tt_typ_typ_27", 4.4892 * 2, 1),
    ("other_code", "trim_code", "extracted", "tt_typ_typ_27", 17, 1),
    ("four_corners", "gain", "extracted", "sf_typ_typ_85", "DROP", 1),
    ("reach_overstated", "trim_up", "screen", "tt_typ_typ_27", 11.65 + 0.31, 1),
    ("reach_overstated_inside", "trim_up", "screen", "tt_typ_typ_27", 11.65 + 0.29, 0),
    ("reach_understated_past", "trim_down", "screen", "tt_typ_typ_27", 8.36 - 1.01, 1),
    ("reach_understated_inside", "trim_down", "screen", "tt_typ_typ_27", 8.36 - 0.99, 0),
]


def compose(path, row, view, corner, value):
    out = []
    for l in open(BASE):
        c = l.rstrip("\n").split("\t")
        if row and c[:3] == [row, view, corner]:
            if value == "DROP":
                continue
            c[3] = f"{value:.9g}"
        out.append("\t".join(c) + "\n")
    open(path, "w").writelines(out)


table, fails = [], []
with tempfile.TemporaryDirectory() as d:
    for case, row, view, corner, value, want in CASES:
        p = os.path.join(d, "r.tsv")
        compose(p, row, view, corner, value)
        r = subprocess.run([sys.executable, SCREEN, "check", "--results", p, "--reach", p], capture_output=True,
                           text=True)
        change = "none" if row is None else f"{row} {view}/{corner} = {value if value == 'DROP' else f'{value:.6g}'}"
        ok = r.returncode == want
        table.append(("check", case, change, f"exit {want}", f"exit {r.returncode}", ok))
        if not ok:
            fails.append(case + ": " + r.stdout[-300:])
    r = subprocess.run([sys.executable, SCREEN, "pick", "--results", BASE], capture_output=True, text=True)
    got = r.stdout.strip().split(",")
    # the screen's worst gain (sf_typ_typ_85, 43.2 dB) and worst FM-to-AM (sf_typ_typ_85) are picked, the nominal first
    ok = r.returncode == 0 and got[0] == NOMINAL and "sf_typ_typ_85" in got and len(got) >= 5
    table.append(("pick", "worst_corners", "-", f"{NOMINAL} first, sf_typ_typ_85, >= 5", ",".join(got), ok))
    if not ok:
        fails.append("pick: " + r.stdout + r.stderr)
print("Screening view against the full view (blocks/sro_core/screen.py):")
head = ("what", "case", "change", "expected", "got")
w = [max(len(str(t[i])) for t in table + [head]) for i in range(5)]
for t in [head] + table:
    print("  " + "  ".join(str(t[i]).ljust(w[i]) for i in range(5)) + ("  ok" if t is head else ("  yes" if t[5] else "  NO")))
if fails:
    print("\n".join(fails))
    sys.exit(f"test_screen: {len(fails)} failed")
print(f"test_screen: ok ({len(table)} cases)")
