#!/usr/bin/env python3
"""The router check (signoff/route_lef.py) catches the old LEF, and its connectivity test catches an open.

* tests/cases/route_old_macro_semicolon.lef: the core's LEF as lef21 once wrote it (`MACRO sro_core ;`): OpenROAD
  discards the macro. `route_lef.py --lef <it> --top sro_core --run-dir D` must exit 1; with --expect-fail it
  exits 0 ("caught").
* tests/cases/route_old_bbox_obs.lef: the same with the MACRO line corrected; its whole-bounding-box obstructions
  bury outp/outn, and OpenROAD finds no access point (DRT-0073). Same commands.
* connected(): a routed net joined through its via reads as routed; one whose wire misses the via, and one with no
  wire, read as not routed.
The top cell is the declaration's (blocks/sro_core/block.toml). Needs openroad and the ORFS ihp-sg13g2 platform;
without them route_lef.py says `nokit:` (exit 3), and so does this test. Prints the table of cases; exit 1 on any
failure.
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True  # no __pycache__ in signoff/ from this import
sys.path.insert(0, os.path.join(ROOT, "signoff"))
sys.path.insert(0, ROOT)
import route_lef  # noqa: E402
from flow import blocks  # noqa: E402

TOP = blocks.load("sro_core").top
CASES = [
    ("route_old_macro_semicolon.lef", "LEF not read"),
    ("route_old_bbox_obs.lef", "DRT-0073"),
]
table = []


def record(case, expected, got, note=""):
    table.append((case, expected, got, "yes" if expected == got else "NO", note))


# connected(): two pins joined by Metal2 - via - Metal3; without the via the net is open.
m2 = ("Metal2", (0, 0, 200, 5000), "1")
via = [("Metal2", (0, 4800, 200, 5100), "2"), ("Via2", (5, 4805, 195, 4995), "2"), ("Metal3", (0, 4800, 300, 5000), "2")]
m3 = ("Metal3", (0, 4800, 9000, 5000), "3")
terms = [[("Metal2", (0, 0, 200, 400))], [("Metal3", (8800, 4800, 9000, 5000))]]
rd = lambda ok: "routed" if ok else "open"
record("connected: joined through the via", "routed", rd(route_lef.connected([m2, *via, m3], terms)))
record("connected: via missing", "open", rd(route_lef.connected([m2, m3], terms)))
record("connected: no wire", "open", rd(route_lef.connected([], terms)))

with tempfile.TemporaryDirectory() as d:
    for case, reason in CASES:
        lef = os.path.join(ROOT, "tests", "cases", case)
        for expect in (False, True):
            cmd = [sys.executable, os.path.join(ROOT, "signoff", "route_lef.py"), "--lef", lef, "--top", TOP,
                   "--run-dir", os.path.join(d, case + ("_x" if expect else "")), "--threads", "1"]
            if expect:
                cmd.append("--expect-fail")
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
            out = p.stdout + p.stderr
            nokit = next((l for l in out.splitlines() if l.startswith("nokit:")), None)
            if nokit:
                print(nokit)
                sys.exit(3)
            want = 0 if expect else 1
            key = "route check caught" if expect else "  FAIL:"
            line = next((l for l in out.splitlines() if l.startswith(key)), "").strip()[:100]
            got = f"exit {p.returncode}" + ("" if reason in out else f", no '{reason}'")
            record(case + (" --expect-fail" if expect else ""), f"exit {want}", got, line or out.strip()[-200:])

print("Router check (signoff/route_lef.py) and its connectivity test:")
head = ("case", "expected", "got", "ok", "note")
w = [max(len(t[i]) for t in table + [head]) for i in range(4)]
for t in [head] + table:
    print("  " + "  ".join(t[i].ljust(w[i]) for i in range(4)) + "  " + t[4])
bad = [t[0] for t in table if t[3] != "yes"]
if bad:
    print("test_route_lef: FAILED " + ", ".join(bad))
    sys.exit(1)
print("test_route_lef: ok (the old LEF fails the router check both ways; an open net is caught)")
