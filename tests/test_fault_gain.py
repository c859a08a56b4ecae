#!/usr/bin/env python3
"""The gain fault is caught only by a gain figure past its limit: a simulation that fails is an error.

flow/faults.py's spec-row gate (row_gate, as the fault runner judges the gain fault of sro_core: the row on the
screening view at the block's nominal corner, through flow/runner.py and flow/spec_table.py) on a stand-in bench, no
ngspice: the bench crashes (exit 1), prints a NaN gain, prints no gain, or prints a gain just past (34.99 dB) or just
inside (35.01 dB) the spec's 35 dB. Expected: error, error, error, fail (caught), pass; a judged case's evidence
names the screening view at the nominal corner. Prints the table of cases; exit 1 on any failure.
"""
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks, faults, spec  # noqa: E402

FAKE = '''import os, sys
mode = os.environ["FAKE_GAIN"]
if mode == "crash":
    print("ERROR planted crash", file=sys.stderr)
    sys.exit(1)
if mode != "none":
    print("MEAS gain_db " + mode)
print("MEAS fmam_db 15\\nMEAS itot_a 0.00012\\nMEAS f_osc_hz 4.5e9\\nMEAS runtime_s 0.01")
'''
CASES = [("crash", "error"), ("nan", "error"), ("none", "error"), ("34.99", "fail"), ("35.01", "pass")]

block = blocks.load("sro_core")
lim = spec.row(block, "gain")["lim"]
table, bad = [], []
if lim != 35.0:
    bad.append(f"spec row gain: limit {lim}, the cases are built around 35 dB")
where = f"screen/{block.corner('nominal')}"
with tempfile.TemporaryDirectory() as d:
    bench = os.path.join(d, "fake_bench.py")
    open(bench, "w").write(FAKE)
    net = os.path.join(d, "dut.spice")
    open(net, "w").write(f".subckt {block.top}_pex VDD VSS\n.ends\n")
    for mode, want in CASES:
        wd = os.path.join(d, mode)
        os.makedirs(wd)
        os.environ["FAKE_GAIN"] = mode
        got, ev = faults.row_gate(block, wd, net, "gain", run_bench=bench)
        ok = got == want and (got == "error" or where in ev)
        table.append((mode, want, got, "yes" if ok else "NO", ev[:100]))
        if not ok:
            bad.append(f"{mode}: expected {want} (evidence naming {where}), got {got}: {ev}")
print(f"Gain gate of the faults (flow/faults.py row_gate, row gain, {where}) on a stand-in bench:")
head = ("gain bench", "expected", "got", "ok", "evidence")
w = [max(len(t[i]) for t in table + [head]) for i in range(4)]
for t in [head] + table:
    print("  " + "  ".join(t[i].ljust(w[i]) for i in range(4)) + "  " + t[4])
if bad:
    print("test_fault_gain: FAILED\n  " + "\n  ".join(bad))
    sys.exit(1)
print(f"test_fault_gain: ok ({len(CASES)} cases)")
