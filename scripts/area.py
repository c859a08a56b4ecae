#!/usr/bin/env python3
"""area.py GDS TOP OUT.tsv: the block's area as the bounding box of its GDS top cell, in mm2 (read back from
the GDS with KLayout, not taken from the generator), written as a results row `area layout - <mm2>`."""
import os
import sys

import klayout.db as db

if len(sys.argv) != 4:
    sys.exit("usage: area.py GDS TOP OUT.tsv")
gds, top, out = sys.argv[1:]
ly = db.Layout()
ly.read(gds)
if not ly.has_cell(top):
    sys.exit(f"area.py: no cell {top} in {gds}")
box = ly.cell(top).dbbox()
mm2 = box.width() * box.height() / 1e6
print(f"area: {box.width():.2f} x {box.height():.2f} um = {mm2:.4f} mm2 (GDS bounding box of {top})")
with open(out + ".tmp", "w") as f:
    f.write("row\tview\tcorner\tvalue\n")
    f.write(f"area\tlayout\t-\t{mm2:.6f}\n")
os.replace(out + ".tmp", out)
