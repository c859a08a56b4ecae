#!/usr/bin/env python3
"""The spec table script against a hand-written results file (tests/cases/results_gain_miss.tsv):
a binding miss (gain at ss) lands in UNMET with its corner, an info-view miss (schematic f0) does not,
--strict turns UNMET into a failure, and a malformed results file is refused without output."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "spec_table.py")
SPEC = os.path.join(ROOT, "spec", "spec.tsv")
CASE = os.path.join(ROOT, "tests", "cases", "results_gain_miss.tsv")


def run(results, out, *extra):
    return subprocess.run([sys.executable, SCRIPT, "--spec", SPEC, "--results", results, "--out", out, *extra],
                          capture_output=True, text=True)


with tempfile.TemporaryDirectory() as d:
    out = os.path.join(d, "spec.tsv")
    p = run(CASE, out)
    assert p.returncode == 0, p.stderr
    unmet = p.stdout.split("UNMET:", 1)[1]
    assert "gain" in unmet and "extracted/ss=33.0 dB" in unmet, unmet
    assert "f0" not in unmet, "a schematic (information) value must not enter UNMET"
    rows = [l.rstrip("\n").split("\t") for l in open(out)]
    assert rows[0] == ["row", "view", "corner", "value", "limit", "status"], rows[0]
    assert ["gain", "extracted", "ss", "33", "35", "FAIL"] in rows, rows
    assert run(CASE, out, "--strict").returncode == 1
    bad = os.path.join(d, "bad.tsv")
    open(bad, "w").write("row\tview\tcorner\tvalue\ngain\textracted\n")
    out2 = os.path.join(d, "never.tsv")
    p = run(bad, out2)
    assert p.returncode == 2 and "bad input" in p.stderr and not os.path.exists(out2), p.stderr
print("test_spec_table: ok")
