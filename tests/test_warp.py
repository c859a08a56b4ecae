#!/usr/bin/env python3
"""The screening view's frequency-warping map (flow/warp.py) against the measured shifts and its own inverse.

Cases: the warping at 1, 2 and 5 ps is (pi f h)^2 / 3 within 1 %; the 5 ps -> 2 ps map gives the fr measured at
2 ps within 0.01 %, while mapping the wrong way misses it by more than 0.2 % (a sign error is caught); the inverse
undoes the map; tones move down at a coarser step and stay at the same step; the step notation reads as seconds;
untone() undoes tone(). Prints the table of cases; exit 1 on any failure.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import warp  # noqa: E402

table = []


def check(name, ok, got=""):
    table.append((name, "yes" if ok else "NO", got))


f = 4.5e9
# The series: 1 - (pi f h)^2 / 3.
for h in (1e-12, 2e-12, 5e-12):
    rel = 1 - warp.warped(f, h) / f
    ratio = rel / ((math.pi * f * h) ** 2 / 3)
    check(f"warping at {h * 1e12:.0f} ps is (pi f h)^2/3 within 1 %", abs(ratio - 1) < 0.01, f"ratio {ratio:.5f}")
# Measured on the extracted core (fr at the nominal corner, code 16): 5 ps 4.44985 GHz, 2 ps 4.45592 GHz: -0.136 %.
mapped = warp.f0_at_ref(4.44985e9, 5e-12, 2e-12)
check("5 ps -> 2 ps map gives the 2 ps fr within 0.01 %", abs(mapped / 4.45592e9 - 1) < 1e-4,
      f"{100 * (mapped / 4.45592e9 - 1):+.4f} %")
# A sign error (mapping the wrong way) is caught:
wrong = 4.44985e9 * warp.warped(4.45e9, 5e-12) / warp.warped(4.45e9, 2e-12)
check("mapping the wrong way misses the 2 ps fr by more than 0.2 %", abs(wrong / 4.45592e9 - 1) > 2e-3,
      f"{100 * (wrong / 4.45592e9 - 1):+.4f} %")
check("inverse: unwarped(warped(f)) = f", abs(warp.unwarped(warp.warped(f, 5e-12), 5e-12) / f - 1) < 1e-12)
check("tones move down at a coarser step", warp.tone(4.75e9, 5e-12, 2e-12) < 4.75e9,
      f"{warp.tone(4.75e9, 5e-12, 2e-12):.6g}")
check("same step: tone unchanged", warp.tone(4.25e9, 2e-12, 2e-12) == 4.25e9)
check("'5p' reads as 5e-12, '2e-12' as 2e-12", warp.seconds("5p") == 5e-12 and warp.seconds("2e-12") == 2e-12)
back = warp.untone(warp.tone(4.75e9, 5e-12, 2e-12), 5e-12, 2e-12)
check("untone(tone(f)) = f", abs(back / 4.75e9 - 1) < 1e-9, f"{back:.9g}")

w = max(len(t[0]) for t in table)
print("Warping map cases (flow/warp.py):")
print(f"  {'case'.ljust(w)}  ok   got")
for name, ok, got in table:
    print(f"  {name.ljust(w)}  {ok:3s}  {got}")
bad = [t[0] for t in table if t[1] != "yes"]
if bad:
    print("test_warp: FAILED " + "; ".join(bad))
    sys.exit(1)
print(f"test_warp: ok ({len(table)} cases)")
