#!/usr/bin/env python3
"""A stand-in for flow/bench.py's env bench of sro_core (tests/test_plots.py, no ngspice): answers
`fake_run_bench.py sro_core env CORNER --set fin_lo=F --set fin_hi=F --set fin_c=F [--set ...] [--workdir DIR]` with the
MEAS lines of the three instances, each instance's gain read from the response table in $FAKE_RESPONSE
(`f_GHz env_V gain_dB`, the committed case tests/cases/fmam_response_tt.tsv). $FAKE_MODE plants a fault:
  tone_stuck  the H instance ignores its --set and stays at the spec's 4.75 GHz (the echo must give it away)
  fail_run    the run exits 1 with no MEAS lines
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import spec  # noqa: E402
from flow.tables import read_tsv  # noqa: E402

args = sys.argv[1:]
sets = dict(args[i + 1].split("=", 1) for i, x in enumerate(args) if x == "--set")
mode = os.environ.get("FAKE_MODE", "")
if mode == "fail_run":
    print("ERROR fake run", file=sys.stderr)
    sys.exit(1)
table = {round(float(r["f_GHz"]) * 1e9): float(r["gain_dB"]) for r in read_tsv(os.environ["FAKE_RESPONSE"])}
bp = spec.bench_params("sro_core")
vin = bp["vin"]
tone = {k: float(sets.get(k, bp[k])) for k in ("fin_lo", "fin_c", "fin_hi")}
if mode == "tone_stuck":
    tone["fin_hi"] = bp["fin_hi"]
out = {}
for k, e, g in (("fin_lo", "env_lo_v", "gain_lo_db"), ("fin_c", "env_c_v", "gain_db"), ("fin_hi", "env_hi_v", "gain_hi_db")):
    gd = table[round(tone[k])]
    out[e] = vin * 10 ** (gd / 20)
    out[g] = gd
    out[k + "_hz"] = tone[k]
out["fmam_db"] = 20 * math.log10(out["env_c_v"] / max(out["env_lo_v"], out["env_hi_v"]))
for k, v in out.items():
    print(f"MEAS {k} {v:.9g}")
print("MEAS runtime_s 0.01")
