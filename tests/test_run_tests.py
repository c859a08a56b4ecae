#!/usr/bin/env python3
"""The unit stage fails when any test script fails, wherever it sorts: flow/run_tests.py on planted folders.

- a failing script sorted first, a passing one last: exit 1 (a loop whose status is the last script's would pass);
- a script that raises (traceback, exit 1) in the middle: exit 1;
- a script killed by a signal: exit 1;
- a failing script sorted last: exit 1;
- every script passing: exit 0; an empty folder: exit 1 (nothing ran is not a pass).
Prints the table of cases; exit 1 on any failure.
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "flow", "run_tests.py")
PASS = "print('ok')\n"
FAIL = "import sys\nprint('planted failure')\nsys.exit(1)\n"
RAISE = "raise RuntimeError('planted exception')\n"
KILL = "import os, signal\nos.kill(os.getpid(), signal.SIGKILL)\n"

CASES = [
    ("failing_first", {"test_a.py": FAIL, "test_b.py": PASS, "test_c.py": PASS}, 1),
    ("raising_middle", {"test_a.py": PASS, "test_b.py": RAISE, "test_c.py": PASS}, 1),
    ("killed_first", {"test_a.py": KILL, "test_z.py": PASS}, 1),
    ("failing_last", {"test_a.py": PASS, "test_z.py": FAIL}, 1),
    ("all_pass", {"test_a.py": PASS, "test_b.py": PASS}, 0),
    ("empty", {}, 1),
]

table, bad = [], []
for name, files, want in CASES:
    with tempfile.TemporaryDirectory() as d:
        for f, body in files.items():
            with open(os.path.join(d, f), "w") as fh:
                fh.write(body)
        p = subprocess.run([sys.executable, RUNNER, d], capture_output=True, text=True)
        got = 1 if p.returncode != 0 else 0
        ok = got == want
        table.append((name, " ".join(sorted(files)) or "(none)", f"exit {want}", f"exit {p.returncode}", ok))
        if not ok:
            bad.append(f"{name}: {p.stdout[-400:]}")
print("flow/run_tests.py on planted folders:")
w = [max(len(str(t[i])) for t in table + [("case", "scripts", "expected", "got", "")]) for i in range(4)]
print("  " + "  ".join(h.ljust(w[i]) for i, h in enumerate(("case", "scripts", "expected", "got"))) + "  ok")
for t in table:
    print("  " + "  ".join(str(t[i]).ljust(w[i]) for i in range(4)) + ("  yes" if t[4] else "  NO"))
if bad:
    print("test_run_tests: FAILED\n" + "\n".join(bad))
    sys.exit(1)
print(f"test_run_tests: ok ({len(CASES)} cases)")
