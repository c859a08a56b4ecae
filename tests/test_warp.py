#!/usr/bin/env python3
"""The screening view's frequency-warping map (scripts/warp.py) against the measured shifts and its own inverse."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import warp  # noqa: E402

fails = []


def check(name, ok):
    print(f"  {'ok  ' if ok else 'FAIL'} {name}")
    if not ok:
        fails.append(name)


f = 4.5e9
# The series: 1 - (pi f h)^2 / 3.
for h in (1e-12, 2e-12, 5e-12):
    rel = 1 - warp.warped(f, h) / f
    check(f"warping at {h*1e12:.0f} ps is (pi f h)^2/3 within 1 %", abs(rel / ((3.14159265 * f * h) ** 2 / 3) - 1) < 0.01)
# Measured on the extracted core (fr at tt, code 16): 5 ps 4.44985 GHz, 2 ps 4.45592 GHz: -0.136 %.
check("5 ps -> 2 ps map gives the 2 ps fr within 0.01 %",
      abs(warp.f0_at_ref(4.44985e9, 5e-12, 2e-12) / 4.45592e9 - 1) < 1e-4)
# A sign error (mapping the wrong way) or a factor of 2 in the exponent is caught:
wrong = 4.44985e9 * warp.warped(4.45e9, 5e-12) / warp.warped(4.45e9, 2e-12)
check("mapping the wrong way misses the 2 ps fr by more than 0.2 %", abs(wrong / 4.45592e9 - 1) > 2e-3)
check("inverse: unwarped(warped(f)) = f", abs(warp.unwarped(warp.warped(f, 5e-12), 5e-12) / f - 1) < 1e-12)
check("tones move down at a coarser step", warp.tone(4.75e9, 5e-12, 2e-12) < 4.75e9)
check("same step: tone unchanged", warp.tone(4.25e9, 2e-12, 2e-12) == 4.25e9)
check("'5p' reads as 5e-12", warp.seconds("5p") == 5e-12 and warp.seconds("2e-12") == 2e-12)
if fails:
    sys.exit(f"test_warp: {len(fails)} failed")
print("test_warp: all passed")
