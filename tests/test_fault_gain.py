#!/usr/bin/env python3
"""The gain fault is caught only by a gain figure past its limit: a simulation that fails is an error.

scripts/faults.py's gain gate (gain_gate) on a stand-in bench, no ngspice: the bench crashes (exit 1), prints a
NaN gain, prints no gain, or prints a gain just past (34.99 dB) or just inside (35.01 dB) the spec's 35 dB.
Expected: error, error, error, fail (caught), pass.
"""
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import faults  # noqa: E402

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

bad = []
with tempfile.TemporaryDirectory() as d:
    bench = os.path.join(d, "fake_bench.py")
    open(bench, "w").write(FAKE)
    net = os.path.join(d, "dut.spice")
    open(net, "w").write(".subckt sro_core_pex VDD VSS\n.ends\n")
    for mode, want in CASES:
        wd = os.path.join(d, mode)
        os.makedirs(wd)
        os.environ["FAKE_GAIN"] = mode
        got, ev = faults.gain_gate(wd, net, run_bench=bench)
        print(f"  gain bench {mode:6s} expected {want:5s} got {got:5s} {'ok' if got == want else 'NO'}  {ev[:90]}")
        if got != want:
            bad.append(mode)
if bad:
    print("test_fault_gain: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_fault_gain: ok ({len(CASES)} cases)")
