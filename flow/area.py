#!/usr/bin/env python3
"""area.py GDS TOP OUT.tsv [LEF MEAS.tsv]: the block's area as the bounding box of its GDS top cell, in mm2
(read back from the GDS with KLayout, not taken from the generator), written as a results row
`area layout - <mm2>`. With a LEF, its macro SIZE is read as text (the abstract a placer sees) and both
areas go to MEAS.tsv (`view corner bench name value`) for the block's cross-check."""
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow.tables import write_tsv as write  # noqa: E402

if len(sys.argv) not in (4, 6):
    sys.exit("usage: area.py GDS TOP OUT.tsv [LEF MEAS.tsv]")
gds, top, out = sys.argv[1:4]
ly = db.Layout()
ly.read(gds)
if not ly.has_cell(top):
    sys.exit(f"area.py: no cell {top} in {gds}")
box = ly.cell(top).dbbox()
mm2 = box.width() * box.height() / 1e6
print(f"area: {box.width():.2f} x {box.height():.2f} um = {mm2:.4f} mm2 (GDS bounding box of {top})")


write(out, ["row\tview\tcorner\tvalue", f"area\tlayout\t-\t{mm2:.6f}"])
if len(sys.argv) == 6:
    lef, meas = sys.argv[4:6]
    text = open(lef).read()
    mac = re.search(rf"^\s*MACRO\s+{re.escape(top)}\b(.*?)^\s*END\s+{re.escape(top)}\b", text, re.M | re.S)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", mac.group(1), re.M) if mac else None
    if not size:
        sys.exit(f"area.py: no MACRO {top} with a SIZE in {lef}")
    w, h = float(size.group(1)), float(size.group(2))
    print(f"LEF SIZE: {w:.3f} x {h:.3f} um = {w * h / 1e6:.4f} mm2")
    write(meas, ["view\tcorner\tbench\tname\tvalue", f"layout\t-\tgds\tarea_mm2\t{mm2:.9f}",
                 f"layout\t-\tlef\tarea_mm2\t{w * h / 1e6:.9f}"])
