#!/usr/bin/env python3
"""lef_check.py LEF GDS CDL TOP: KLayout reads the LEF back; its macro matches the GDS bounding box and
carries exactly the block's ports (the CDL's .SUBCKT TOP line) as pins. Exit 1 on any difference."""
import re
import sys

import klayout.db as db

if len(sys.argv) != 5:
    sys.exit("usage: lef_check.py LEF GDS CDL TOP")
lef, gds, cdl, top = sys.argv[1:]
sub = re.search(rf"^\s*\.SUBCKT\s+{re.escape(top)}\s+(.*)$", open(cdl).read(), re.M | re.I)
if not sub:
    sys.exit(f"lef_check: no .SUBCKT {top} in {cdl}")
ports = [p for p in sub.group(1).split() if "=" not in p]
ll = db.Layout()
ll.read(lef)
if not ll.has_cell(top):
    sys.exit(f"LEF {lef}: KLayout finds no macro {top}")
lg = db.Layout()
lg.read(gds)
gb, lb = lg.cell(top).dbbox(), ll.cell(top).dbbox()
errors = []
if abs(gb.width() - lb.width()) > 1e-3 or abs(gb.height() - lb.height()) > 1e-3:
    errors.append(f"macro {lb.width():.3f} x {lb.height():.3f} um, GDS {gb.width():.3f} x {gb.height():.3f} um")
pins = re.findall(r"^\s*PIN\s+(\S+)", open(lef).read(), re.M)
if sorted(pins) != sorted(ports):
    errors.append(f"pins {sorted(pins)} != ports {sorted(ports)}")
if errors:
    print("LEF check FAILED: " + "; ".join(errors))
    sys.exit(1)
print(f"LEF {top}: KLayout reads it back, {lb.width():.3f} x {lb.height():.3f} um = GDS, pins {' '.join(pins)}")
