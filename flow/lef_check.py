#!/usr/bin/env python3
"""lef_check.py LEF GDS CDL TOP [README]: KLayout reads the LEF back; its macro matches the GDS bounding box and
carries exactly the block's ports (the CDL's .SUBCKT TOP line) as pins. With README, the placement section's
macro size, FOREIGN origin and pin table (layer and rectangle of every pin) must be what the LEF says, so the
instructions a user reads cannot go stale. Exit 1 on any difference."""
import re
import sys

import klayout.db as db

if len(sys.argv) not in (5, 6):
    sys.exit("usage: lef_check.py LEF GDS CDL TOP [README]")
lef, gds, cdl, top = sys.argv[1:5]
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
if len(sys.argv) == 6:
    text = open(lef).read()
    readme = open(sys.argv[5]).read()
    sec = readme.split("## Placing the block (LEF)", 1)
    if len(sec) != 2:
        errors.append("README has no section '## Placing the block (LEF)'")
    else:
        sec = sec[1].split("\n## ", 1)[0]
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
        foreign = re.search(r"^\s*FOREIGN\s+\S+\s+(\S+)\s+(\S+)\s*;", text, re.M)
        if not size or f"{size.group(1)} × {size.group(2)} µm" not in sec:
            errors.append("README placement section does not give the LEF's SIZE")
        if not foreign or f"FOREIGN {top} {foreign.group(1)} {foreign.group(2)}" not in sec:
            errors.append("README placement section does not give the LEF's FOREIGN origin")
        for pin in ports:
            body = re.search(rf"^\s*PIN\s+{re.escape(pin)}\s*$(.*?)^\s*END\s+{re.escape(pin)}\s*$", text, re.M | re.S)
            lay = re.search(r"LAYER\s+(\S+)\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body.group(1)) if body else None
            row = re.search(rf"^\|\s*{re.escape(pin)}\s*\|[^|]*\|\s*(\S+)\s*\|\s*\(([^,]+), ([^)]+)\)–\(([^,]+), ([^)]+)\)",
                            sec, re.M)
            if not lay or not row or row.groups() != lay.groups():
                errors.append(f"README pin {pin}: {row.groups() if row else 'no row'} vs LEF "
                              f"{lay.groups() if lay else 'no pin'}")
if errors:
    print("LEF check FAILED: " + "; ".join(errors))
    sys.exit(1)
print(f"LEF {top}: KLayout reads it back, {lb.width():.3f} x {lb.height():.3f} um = GDS, pins {' '.join(pins)}")
