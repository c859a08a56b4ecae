#!/usr/bin/env python3
"""A stand-in for flow/bench.py in the trim calibration's tests (tests/test_calibration.py, no ngspice):
answers `fake_cal_bench.py BLOCK cal|fr|env CORNER [--set code=N] [--workdir DIR] ...` from a committed case, the case
$FAKE_CAL_CASE of the table $FAKE_CAL_FILE (`case code fac_hz fr_hz`, tests/cases/calibration.tsv): cal gives every
code's fac_hz, fr the fr_hz of its code, env fixed figures (gain 50 dB, FM-to-AM 15 dB, 0.12 mA) at its code.
Every run is appended to $FAKE_CAL_LOG (`bench code workdir`), so the test can count the runs."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow.tables import read_tsv  # noqa: E402

args = sys.argv[2:]
bench = args[0]
sets = dict(args[i + 1].split("=", 1) for i, x in enumerate(args) if x == "--set")
code = int(sets.get("code", "16"))
table = {int(r["code"]): (r["fac_hz"], r["fr_hz"]) for r in read_tsv(os.environ["FAKE_CAL_FILE"])
         if r["case"] == os.environ["FAKE_CAL_CASE"]}
with open(os.environ["FAKE_CAL_LOG"], "a") as f:
    wd = args[args.index("--workdir") + 1] if "--workdir" in args else "-"
    f.write(f"{bench} {code} {wd}\n")
if bench == "cal":
    for c in sorted(table):
        print(f"MEAS fac_c{c} {table[c][0]}")
elif bench == "fr":
    print(f"MEAS f0_hz {table[code][1]}\nMEAS amp_diff_v 0.2\nMEAS f0_settle_ppm 0\nMEAS code {code}")
elif bench == "env":
    print(f"MEAS gain_db {50 + 0.1 * code}\nMEAS fmam_db 15\nMEAS itot_a 0.00012\nMEAS f_osc_hz {table[code][1]}\n"
          f"MEAS code {code}")
else:
    print(f"fake_cal_bench: no bench {bench}", file=sys.stderr)
    sys.exit(2)
print(f"MEAS bench {bench}\nMEAS corner {args[1]}\nMEAS runtime_s 0.01")
