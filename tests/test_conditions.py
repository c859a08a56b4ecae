#!/usr/bin/env python3
"""The corners, temperatures, supplies and tones the benches use are the ones the spec table prints and the
READMEs list: one place each (bench/corners/*.inc for corners, spec/spec.tsv cond rows for conditions).

- every corner file holds one .lib per model file and one .temp, and its header names no other section or
  temperature;
- the spec's corners (issue 7) are the brief's MOS x MIM x temperature set at res_typ (pvt_mos x pvt_cap x
  pvt_temp), 45 files, named <mos>_<mim>_<temp> after their content (temp m40/27/85), the nominal one `tt`;
- every bench at tt and tt_mm, and one bench in turn at every other corner of the spec: the deck run_bench.py
  writes (--dry-run) includes that corner file, sets vdd / fin_c / fin_lo / fin_hi / vin exactly once to the
  spec's values, and gives the PTAT quench the corner's own temperature (corner_temp = .temp);
- every deck: the 12-port core (VDD VSS outp outn rfp rfn q trim0..trim4) on every sro_core instance, the trim
  pins driven by the ideal sources Vtrim0..4 of stimulus.inc whose bits give back the code for every code 0..31
  (`--set code=N`), one `.param tstep` and every `tran` at that step (fixed step, max step), klu and trap, and
  each quench deck its own `.param nq` above the stimulus;
- the Makefile takes its corners and seeds from the spec;
- the spec table's corner legend is the corner files' content;
- the corner table in bench/README.md (every corner file) agrees with the files, and README.md names the set.
"""
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import specdb  # noqa: E402

BENCHES = ("fr", "env", "cur", "lin", "mc", "cal")
PORTS = "VDD VSS outp outn rfp rfn q trim0 trim1 trim2 trim3 trim4".split()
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
# the set: MOS x MIM x temperature of the brief at res_typ, named after the content
tname = lambda t: "m40" if t == -40 else f"{t:g}"
want_set = {(m, cap, "res_typ", float(t)) for m in cond["pvt_mos"].split(",") for cap in cond["pvt_cap"].split(",")
            for t in cond["pvt_temp"].split(",")}
got_set = {(facts[c]["mos"], facts[c]["cap"], facts[c]["res"], facts[c]["temp"]) for c in corners if c in facts}
check(got_set == want_set and len(corners) == len(want_set),
      f"spec corners: {len(corners)} corners covering {len(got_set & want_set)} of the {len(want_set)} MOS x MIM x T "
      f"points at res_typ")
for c in corners:
    if c not in facts:
        continue
    f = facts[c]
    sys_name = f"{f['mos'][4:]}_{f['cap'][4:]}_{tname(f['temp'])}"
    check(c == sys_name or (c == "tt" and sys_name == "tt_typ_27"), f"corner {c} holds {sys_name}: name and content differ")
check("tt" in corners and corners[0] == "tt", "spec corners: the nominal corner tt first")
want = specdb.bench_params()
runs = [(b, c) for c in ("tt", "tt_mm") for b in BENCHES]
runs += [(BENCHES[i % len(BENCHES)], c) for i, c in enumerate(c for c in corners if c != "tt")]


def param(deck, k):
    return re.findall(rf"(?m)^\.param\s+{k}\s*=\s*(\S+)\s*$", deck)


def bits_of(deck, code):
    """The trim sources' values for `code`, from the deck's own bit expressions (floor(code/2^k) - 2 floor(...))."""
    vdd = float(param(deck, "vdd")[0])
    vals = []
    for k in range(5):
        src = re.findall(rf"(?m)^Vtrim{k}\s+trim{k}\s+0\s+\{{vdd\*b{k}\}}\s*$", deck)
        expr = param(deck, f"b{k}")
        if len(src) != 1 or len(expr) != 1:
            return None
        e = expr[0].strip("{}").replace("floor", "math.floor")
        vals.append(vdd * eval(e, {"math": math, "code": code}))
    return vals


with tempfile.TemporaryDirectory() as d:
    for b, c in runs:
        if True:
            wd = os.path.join(d, f"{b}_{c}")
            p = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "run_bench.py"), b, c, "--dry-run",
                                "--workdir", wd], capture_output=True, text=True)
            if p.returncode != 0:
                errors.append(f"run_bench.py {b} {c} --dry-run: {p.stderr.strip() or p.stdout.strip()}")
                continue
            deck = open(os.path.join(wd, "deck.cir")).read()
            if c == "tt":
                xs = re.findall(r"(?mi)^X\w*\s+(.*?)\s+sro_core\b", deck)
                check(xs and all(len(x.split()) == len(PORTS) for x in xs),
                      f"{b}: sro_core instances with {[len(x.split()) for x in xs]} pins, not the 12 of {PORTS}")
                check(all(x.split()[7:] == PORTS[7:] for x in xs), f"{b}: trim pins not on the nets trim0..trim4")
                for code in range(32):
                    v = bits_of(deck, code)
                    got = None if v is None else sum(2 ** k for k in range(5) if abs(v[k] - float(param(deck, "vdd")[0])) < 1e-9)
                    ok0 = v is not None and all(abs(x) < 1e-9 or abs(x - float(param(deck, "vdd")[0])) < 1e-9 for x in v)
                    check(ok0 and got == code, f"{b}: the trim sources give code {got} for code {code}")
                check(len(param(deck, "code")) == 1 and param(deck, "code")[0] == "16", f"{b}: .param code {param(deck, 'code')}, mid code 16 by default")
                check(len(param(deck, "tstep")) == 1, f"{b}: .param tstep {param(deck, 'tstep')}")
                trans = re.findall(r"(?m)^\s*tran\s+(.*)$", deck)
                check(all(re.fullmatch(r"\$&tstep\s+\S+\s+0\s+\$&tstep", t.strip()) for t in trans),
                      f"{b}: tran lines {trans} not at the fixed step tstep")
                check(b == "cal" or trans, f"{b}: no tran")
                opts = re.findall(r"(?mi)^\.options\s+(.*)$", deck)
                check(any("klu" in o.split() and "method=trap" in o.split() for o in opts), f"{b}: .options {opts} without trap and klu")
                if b in ("env", "cur", "lin", "mc"):
                    nq = param(deck, "nq")
                    check(len(nq) == 1 and deck.index(".param nq") < deck.index("* Common stimulus"),
                          f"{b}: .param nq {nq} not once above the stimulus")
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
    out = p.stdout.splitlines()
    at = next((i for i, l in enumerate(out) if l.strip().startswith("corners (")), None)
    legend = "" if at is None else " ".join([out[at]] + [l for l in out[at + 1:] if l.startswith("    ")][:40])
    for c in corners + ["tt_mm"]:
        check(specdb.corner_legend(facts[c]) in legend, f"spec table legend lacks '{specdb.corner_legend(facts[c])}'")
    check(f"VDD {cond['vdd']} V" in p.stdout, "spec table does not print the spec's VDD")

readme = open(os.path.join(ROOT, "README.md")).read()
check(re.search(rf"\b{len(corners)} corners\b", readme) is not None and "<mos>_<mim>_<temp>" in readme,
      f"README.md does not name the table's {len(corners)} corners and their naming <mos>_<mim>_<temp>")
for path, expect in ((os.path.join(ROOT, "bench", "README.md"), names),):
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
print(f"test_conditions: ok ({len(names)} corner files, {len(corners)} table corners, {len(runs)} decks of {len(BENCHES)} benches, "
      f"VDD {cond['vdd']} V, tones {cond['fin_lo']}/{cond['fin_c']}/{cond['fin_hi']} GHz)")
