#!/usr/bin/env python3
"""The cross-check (blocks/sro_core/crosscheck.py) passes on a real run's figures (tests/cases/crosscheck_base.tsv, the
MEAS lines of one flow run, with the calibration's run labels: fr_c<code> / env_c<code>, and the diag decks lin, cur,
mc as <bench>_c<code> at the nominal corner's code) and trips on each planted disagreement of
tests/cases/crosscheck_cases.tsv, with the just-inside case of each tolerance beside it. Each case changes values of
the base (value `x<k>` multiplies the base value by k, `rel:<bench>:<name>:<k>` sets it to k times another figure of
the run, `relv:<view>:<k>` / `addv:<view>:<k>` to k times / k plus the same figure of another view, `swap:<name>`
swaps it with the named figure of the same run, `=<v>` sets it; `recompute_min` sets fmam_db to the ratio over the
smaller envelope). expect names the check that must fail, or `pass`. Prints the table of cases; exit 1 on any
failure."""
import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow.tables import read_tsv  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def load_base():
    return [dict(r) for r in read_tsv(os.path.join(CASES, "crosscheck_base.tsv"))]


def apply(rows, view, corner, bench, name, how):
    key = lambda r: (r["view"], r["corner"], r["bench"], r["name"])
    idx = {key(r): r for r in rows}
    r = idx[(view, corner, bench, name)]
    if how.startswith("x"):
        r["value"] = repr(float(r["value"]) * float(how[1:]))
    elif how.startswith("swap:"):
        other = idx[(view, corner, bench, how[5:])]
        r["value"], other["value"] = other["value"], r["value"]
    elif how.startswith("rel:"):
        _, b, n, k = how.split(":")
        r["value"] = repr(float(idx[(view, corner, b, n)]["value"]) * float(k))
    elif how.startswith("relv:") or how.startswith("addv:"):
        _, v, k = how.split(":")
        other = float(idx[(v, corner, bench, name)]["value"])
        r["value"] = repr(other * float(k) if how.startswith("relv:") else other + float(k))
    elif how.startswith("="):
        r["value"] = how[1:]
    elif how == "recompute_min":
        g = lambda n: float(idx[(view, corner, bench, n)]["value"])
        r["value"] = repr(20 * math.log10(g("env_c_v") / min(g("env_lo_v"), g("env_hi_v"))))
    else:
        raise ValueError(how)


def run(rows, d):
    path = os.path.join(d, "meas.tsv")
    with open(path, "w") as f:
        f.write("view\tcorner\tbench\tname\tvalue\n")
        f.write("".join(f"{r['view']}\t{r['corner']}\t{r['bench']}\t{r['name']}\t{r['value']}\n" for r in rows))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "blocks", "sro_core", "crosscheck.py"), "--meas", path,
                        "--out", os.path.join(d, "x.tsv")], capture_output=True, text=True)
    failed = []
    if os.path.exists(os.path.join(d, "x.tsv")):
        failed = sorted({l.split("\t")[0] for l in open(os.path.join(d, "x.tsv")).read().splitlines()[1:]
                         if l.split("\t")[-1] == "FAIL"})
    return p.returncode, failed, p.stdout


cases = {}
for c in read_tsv(os.path.join(CASES, "crosscheck_cases.tsv")):
    cases.setdefault((c["case"], c["expect"]), []).append(c)
table, bad = [], []
with tempfile.TemporaryDirectory() as d:
    rc, failed, out = run(load_base(), d)
    table.append(("base", "pass", "pass" if rc == 0 and not failed else ",".join(failed) or f"exit {rc}"))
    if rc != 0:
        print(out)
    for (case, expect), changes in cases.items():
        rows = load_base()
        for ch in changes:
            apply(rows, ch["view"], ch["corner"], ch["bench"], ch["name"], ch["how"])
        rc, failed, out = run(rows, d)
        got = "pass" if rc == 0 and not failed else ",".join(failed) or f"exit {rc}"
        table.append((case, expect, got))
print("Cross-check cases (tests/cases/crosscheck_*.tsv, blocks/sro_core/crosscheck.py):")
w = max(len(c) for c, _, _ in table)
print(f"  {'case'.ljust(w)}  {'expected':16s} {'got':16s} ok")
for case, expect, got in table:
    ok = got == expect
    print(f"  {case.ljust(w)}  {expect:16s} {got:16s} {'yes' if ok else 'NO'}")
    if not ok:
        bad.append(case)
if bad:
    print("test_crosscheck: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_crosscheck: ok ({len(table)} cases)")
