#!/usr/bin/env python3
"""The corners, temperatures, supplies and tones the benches use are the ones the spec table prints and the
READMEs list: one place each (bench/corners/*.inc for corners, spec/spec.tsv cond rows for conditions).

- every corner file holds one .lib per model file and one .temp, and its header names no other section or
  temperature;
- for every bench at every corner of the spec, the deck run_bench.py writes (--dry-run) includes that corner
  file, sets vdd / fin_c / fin_lo / fin_hi / vin exactly once to the spec's values, and gives the PTAT quench
  the corner's own temperature (corner_temp = .temp);
- the Makefile takes its corners and seeds from the spec;
- the spec table's corner legend is the corner files' content;
- the corner tables in README.md (the table's corners) and bench/README.md (every corner file) agree with
  the files.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import specdb  # noqa: E402

BENCHES = ("fr", "env", "cur", "lin", "mc")
errors = []


def check(ok, msg):
    if not ok:
        errors.append(msg)


def readme_corners(path):
    """Rows of the markdown table headed | corner | MOS | MIM | RES | T |."""
    rows, on = {}, False
    for line in open(path):
        cells = [c.strip().strip("`") for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[:5] == ["corner", "MOS", "MIM", "RES", "T"]:
            on = True
            continue
        if on and line.startswith("|"):
            if set(cells[0]) <= set("-: "):
                continue
            m = re.fullmatch(r"(-?\d+(?:\.\d+)?) C", cells[4])
            check(m is not None, f"{path}: corner {cells[0]}: temperature '{cells[4]}' is not 'N C'")
            rows[cells[0]] = {"mos": cells[1].split()[0], "cap": cells[2].split()[0], "res": cells[3].split()[0],
                              "temp": float(m.group(1)) if m else None}
        elif on:
            break
    return rows


names = sorted(f[:-4] for f in os.listdir(specdb.CORNER_DIR) if f.endswith(".inc"))
facts = {}
for n in names:
    try:
        facts[n] = c = specdb.read_corner(n)
    except ValueError as e:
        errors.append(str(e))
        continue
    head = " ".join(l for l in open(specdb.corner_path(n)) if l.startswith("*"))
    for t in re.findall(r"(-?\d+)\s*C\b", head):
        check(float(t) == c["temp"], f"corner {n}: header says {t} C, .temp is {c['temp']:g}")
    for s in re.findall(r"\b((?:mos_(?:tt|ss|ff|sf|fs)|cap_(?:typ|wcs|bcs)|res_(?:typ|wcs|bcs))(?:_mismatch)?)\b", head):
        check(s in (c["mos"], c["cap"], c["res"]), f"corner {n}: header names {s}, the file loads "
                                                     f"{c['mos']}/{c['cap']}/{c['res']}")

cond = specdb.conditions()
corners = specdb.binding_corners()
check(corners and all(c in facts for c in corners), f"spec corners {corners} not all in bench/corners")
want = specdb.bench_params()
with tempfile.TemporaryDirectory() as d:
    for c in corners + ["tt_mm"]:
        for b in BENCHES:
            wd = os.path.join(d, f"{b}_{c}")
            p = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "run_bench.py"), b, c, "--dry-run",
                                "--workdir", wd], capture_output=True, text=True)
            if p.returncode != 0:
                errors.append(f"run_bench.py {b} {c} --dry-run: {p.stderr.strip() or p.stdout.strip()}")
                continue
            deck = open(os.path.join(wd, "deck.cir")).read()
            inc = re.findall(r"(?m)^\.include\s+(\S+corners/\S+)$", deck)
            check(inc == [specdb.corner_path(c)], f"{b}/{c}: deck includes {inc}, not its corner file")
            check(not re.search(r"(?mi)^\.temp", deck), f"{b}/{c}: the deck sets .temp itself")
            for k, v in want.items():
                vals = re.findall(rf"(?m)^\.param\s+{k}\s*=\s*(\S+)\s*$", deck)
                check(len(vals) == 1 and abs(float(vals[0]) / v - 1) < 1e-9 if vals else False,
                      f"{b}/{c}: .param {k} = {vals}, spec says {v:g}")
            ct = re.findall(r"(?m)^\.param\s+corner_temp\s*=\s*(\S+)\s*$", deck)
            check(ct == [f"{facts[c]['temp']:g}"], f"{b}/{c}: corner_temp {ct}, corner .temp {facts[c]['temp']:g}")

mk = open(os.path.join(ROOT, "Makefile")).read()
check(re.search(r"(?m)^CORNERS\s*\?=\s*\$\(shell \$\(SPECQ\) corners\)", mk) is not None,
      "Makefile: CORNERS is not taken from the spec")
check(re.search(r"(?m)^SEEDS\s*:=\s*\$\(shell \$\(SPECQ\) seeds\)", mk) is not None,
      "Makefile: SEEDS is not taken from the spec")

with tempfile.TemporaryDirectory() as d:
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spec_table.py"), "--spec", specdb.SPEC,
                        "--results", os.path.join(ROOT, "tests", "cases", "results_base.tsv"),
                        "--out", os.path.join(d, "o.tsv")], capture_output=True, text=True)
    legend = next((l for l in p.stdout.splitlines() if l.strip().startswith("corners (")), "")
    for c in corners + ["tt_mm"]:
        check(specdb.corner_legend(facts[c]) in legend, f"spec table legend lacks '{specdb.corner_legend(facts[c])}'")
    check(f"VDD {cond['vdd']} V" in p.stdout, "spec table does not print the spec's VDD")

for path, expect in ((os.path.join(ROOT, "README.md"), corners),
                     (os.path.join(ROOT, "bench", "README.md"), names)):
    rows = readme_corners(path)
    check(sorted(rows) == sorted(expect), f"{os.path.relpath(path, ROOT)}: corner table lists {sorted(rows)}, "
                                          f"expected {sorted(expect)}")
    for n, r in rows.items():
        if n in facts:
            f = facts[n]
            check((r["mos"], r["cap"], r["res"], r["temp"]) == (f["mos"], f["cap"], f["res"], f["temp"]),
                  f"{os.path.relpath(path, ROOT)}: corner {n} lists {r}, the file has {f}")

if errors:
    print("test_conditions: FAILED")
    for e in errors:
        print("  " + e)
    sys.exit(1)
print(f"test_conditions: ok ({len(names)} corner files, {len(corners)} table corners x {len(BENCHES)} benches, "
      f"VDD {cond['vdd']} V, tones {cond['fin_lo']}/{cond['fin_c']}/{cond['fin_hi']} GHz)")
