#!/usr/bin/env python3
"""The router check (signoff/route_lef.py) catches the old LEF, and its connectivity test catches an open.

* tests/cases/route_old_macro_semicolon.lef: sro.lef as lef21 wrote it before issue 5 item 7
  (`MACRO sro_core ;`): OpenROAD discards the macro. `route_lef.py --lef <it> --top sro_core
  --run-dir D` must exit 1; with --expect-fail it exits 0 ("caught").
* tests/cases/route_old_bbox_obs.lef: the same with the MACRO line corrected; its whole-bounding-box
  obstructions bury outp/outn, and OpenROAD finds no access point (DRT-0073). Same commands.
* connected(): a routed net whose wire misses one via is reported as not routed.
Needs openroad and the ORFS ihp-sg13g2 platform; without them route_lef.py says `nokit:` (exit 3),
and so does this test."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True  # no __pycache__ in signoff/ from this import
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import route_lef  # noqa: E402

CASES = [
    ("route_old_macro_semicolon.lef", "LEF not read"),
    ("route_old_bbox_obs.lef", "DRT-0073"),
]
errors = []

# connected(): two pins joined by Metal2 - via - Metal3; without the via the net is open.
m2 = ("Metal2", (0, 0, 200, 5000), "1")
via = [("Metal2", (0, 4800, 200, 5100), "2"), ("Via2", (5, 4805, 195, 4995), "2"), ("Metal3", (0, 4800, 300, 5000), "2")]
m3 = ("Metal3", (0, 4800, 9000, 5000), "3")
terms = [[("Metal2", (0, 0, 200, 400))], [("Metal3", (8800, 4800, 9000, 5000))]]
if not route_lef.connected([m2, *via, m3], terms):
    errors.append("connected(): a joined net reads as open")
if route_lef.connected([m2, m3], terms):
    errors.append("connected(): a net without its via reads as routed")
if route_lef.connected([], terms):
    errors.append("connected(): a net without wire reads as routed")

with tempfile.TemporaryDirectory() as d:
    for case, reason in CASES:
        lef = os.path.join(ROOT, "tests", "cases", case)
        for expect in (False, True):
            cmd = [sys.executable, os.path.join(ROOT, "signoff", "route_lef.py"), "--lef", lef, "--top", "sro_core",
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
            if p.returncode != want or reason not in out:
                errors.append(f"{case}{' --expect-fail' if expect else ''}: exit {p.returncode} (want {want}), "
                              f"'{reason}' {'found' if reason in out else 'missing'}: {out.strip()[-400:]}")
            else:
                key = "route check caught" if expect else "  FAIL:"
                line = next((l for l in out.splitlines() if l.startswith(key)), "")
                print(f"  {case:32s} {'--expect-fail ' if expect else ''}exit {p.returncode}  {line.strip()[:110]}")
if errors:
    print("test_route_lef: FAILED")
    for e in errors:
        print("  " + e)
    sys.exit(1)
print("test_route_lef: ok (the old LEF fails the router check both ways; an open net is caught)")
