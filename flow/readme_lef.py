#!/usr/bin/env python3
"""readme_lef.py LEF README TOP: rewrite the README's placement section from the LEF (macro size, FOREIGN origin,
every pin row's layer and rectangle, the spiral keep-out box), for a designer after a layout change; the flow's
flow/lef_check.py then holds the README to the LEF. Pins are ordered as the rows are; a pin with no row is
reported, not invented."""
import re
import sys

lef, readme, top = sys.argv[1:4]
text = open(lef).read()
s = open(readme).read()
head, sec = s.split("## Placing the block (LEF)", 1)
sec, tail = (sec.split("\n## ", 1) + [""])[:2]
w, h = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M).groups()
fx, fy = re.search(r"^\s*FOREIGN\s+\S+\s+(\S+)\s+(\S+)\s*;", text, re.M).groups()
sec = re.sub(r"CLASS BLOCK, \S+ × \S+ µm", f"CLASS BLOCK, {w} × {h} µm", sec)
sec = re.sub(rf"`FOREIGN {top} \S+ \S+`", f"`FOREIGN {top} {fx} {fy}`", sec)
missing = []
for pin in re.findall(r"^\s*PIN\s+(\S+)", text, re.M):
    body = re.search(rf"^\s*PIN\s+{re.escape(pin)}\s*$(.*?)^\s*END\s+{re.escape(pin)}\s*$", text, re.M | re.S).group(1)
    lay, x0, y0, x1, y1 = re.search(r"LAYER\s+(\S+)\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body).groups()
    pat = rf"^(\|\s*{re.escape(pin)}\s*\|[^|]*\|)\s*\S+\s*\|\s*\([^)]*\)–\([^)]*\)"
    sec, n = re.subn(pat, lambda m: f"{m.group(1)} {lay} | ({x0}, {y0})–({x1}, {y1})", sec, flags=re.M)
    if n != 1:
        missing.append(pin)
obs = re.search(r"LAYER\s+Metal1\s*;.*?RECT\s+0\.000\s+(\S+)\s+(\S+)\s+(\S+)\s*;", text, re.S)
if obs:
    y0, x1, y1 = obs.groups()
    sec = re.sub(r"\(0\.000, \S+\)–\(\S+, \S+\), the top \S+ µm of the block",
                 f"(0.000, {y0})–({x1}, {y1}), the top {float(y1) - float(y0):.0f} µm of the block", sec)
open(readme, "w").write(head + "## Placing the block (LEF)" + sec + ("\n## " + tail if tail else ""))
print("README placement section rewritten from " + lef + ("; pins without a row: " + ", ".join(missing) if missing else ""))
