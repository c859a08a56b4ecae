#!/usr/bin/env python3
"""README.md speaks for the declarations: its blocks table lists every declared block (blocks/*/block.toml) once,
with the declaration's status and a link to the block's README, which exists; no other block is listed. A README
that lists a block under another status, leaves one out, or names one that is not declared fails.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks  # noqa: E402


def readme_blocks(text):
    """{block: (status text, link)} from the table headed | block | status | what it is | README |."""
    rows, on = {}, False
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[:2] == ["block", "status"]:
            on = True
            continue
        if on and line.startswith("|"):
            if set(cells[0]) <= set("-: "):
                continue
            link = re.search(r"\]\(([^)]+)\)", cells[-1])
            rows[cells[0].strip("`")] = (cells[1], link.group(1) if link else "")
        elif on:
            break
    return rows


def check(text):
    errors = []
    rows = readme_blocks(text)
    names = blocks.names()
    for n in names:
        b = blocks.load(n)
        if n not in rows:
            errors.append(f"block {n} is not in README.md's blocks table")
            continue
        status, link = rows[n]
        if not status.startswith(b.status) or (b.status == "built") != (status.split(" (")[0] == "built"):
            errors.append(f"block {n}: README says '{status}', the declaration '{b.status}'")
        if not link or not os.path.isfile(os.path.join(ROOT, link)):
            errors.append(f"block {n}: README links '{link}', no such file")
    errors += [f"README.md lists {n}, which is not declared" for n in rows if n not in names]
    return errors


text = open(os.path.join(ROOT, "README.md")).read()
cases = [("README.md as committed", text, True)]
first = next(n for n in blocks.names() if not blocks.load(n).built)
cases.append(("a planned block listed as built", re.sub(rf"(\| `{first}` \| )not built", r"\1built", text), False))
cases.append(("a block left out", "\n".join(l for l in text.splitlines() if not l.startswith(f"| `{first}` ")), False))
cases.append(("an undeclared block listed", text.replace(f"| `{first}` |", f"| `{first}` |", 1).replace(
    "| block | status | what it is | README |\n|---|---|---|---|",
    "| block | status | what it is | README |\n|---|---|---|---|\n| `nokit_block` | built | none | [x](README.md) |"), False))
bad = []
for name, t, want in cases:
    errs = check(t)
    ok = (not errs) == want
    print(f"  {name:34s} expected {'clean' if want else 'refused':7s} got {'clean' if not errs else 'refused':7s} "
          f"{'ok' if ok else 'NO'}  {errs[0] if errs else ''}")
    if not ok:
        bad.append(name)
if bad:
    print("test_readme: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_readme: ok ({len(cases)} cases)")
