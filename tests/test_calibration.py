#!/usr/bin/env python3
"""The trim calibration (issue 7): the rule a chip applies, `calibrate()` in scripts/run_benches.py, on committed
cases (tests/cases/calibration.tsv: per code the AC prediction and the fr f0; calibration_expect.tsv: what must
come out), without ngspice.

- a stuck trim (every code gives 4.62 GHz) is reported: no code lands within 1 % of fin_c, status FAIL, the end of
  the range taken, 'the trim does not move f0', in two fr runs;
- the gate: a code 0.99 % off passes, 1.01 % off fails, above and below fin_c; the ends of the range are taken and
  said so; a fine ladder whose AC prediction is 1.5 % off still ends on the closest code in at most 4 fr runs; an AC
  prediction that rises with the code is reported;
- every monotonic case ends on the code a brute force over all 32 fr values picks, and fr never runs twice at a code;
- the gate is the spec's (row f0_cal, 1 %), and fin_c the spec's;
- end to end: `run_benches.py --calibrate` with a stand-in bench (tests/fake_cal_bench.py) on the stuck case and on
  the just-inside case (with a second view at the mid code only, `--mid-only`, as the flow runs the schematic): the run folders and meas.tsv labels (cal, fr_c<code>, env_c<code>, calib), the rows, the
  FAIL / pass in its calibration table, and the spec table on them (the stuck case puts f0_cal in UNMET and
  --strict exits 1; the just-inside case leaves UNMET empty).
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import run_benches  # noqa: E402
import specdb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
errors, table = [], []


def check(ok, msg):
    if not ok:
        errors.append(msg)
    return ok


ladders = {}
for r in specdb.read_tsv(os.path.join(CASES, "calibration.tsv")):
    ladders.setdefault(r["case"], {})[int(r["code"])] = (float(r["fac_hz"]), float(r["fr_hz"]))
fin = specdb.bench_params()["fin_c"]
tol = run_benches.cal_tolerance()
check(tol == 1.0, f"spec row f0_cal: limit {tol} %, the cases are built around 1 %")
check(fin == 4.5e9, f"fin_c {fin}, the cases are built around 4.5 GHz")

for e in specdb.read_tsv(os.path.join(CASES, "calibration_expect.tsv")):
    lad = ladders[e["case"]]
    calls = []

    def measure(c):
        calls.append(c)
        return lad[c][1]

    r = run_benches.calibrate({c: x[0] for c, x in lad.items()}, measure, fin, tol)
    rep = run_benches.report(e["case"], r)
    print(rep)
    where = f"case {e['case']}"
    got = (r["status"], str(r["code"]), r["case"])
    want = (e["status"], e["code"], e["kind"])
    ok = check(got == want, f"{where}: status/code/kind {got}, expected {want}")
    ok &= check(len(calls) == len(set(calls)), f"{where}: fr ran twice at a code: {calls}")
    ok &= check(len(calls) <= int(e["max_fr"]), f"{where}: {len(calls)} fr runs, at most {e['max_fr']} expected")
    ok &= check(e["note"] == "-" or e["note"] in rep, f"{where}: the report does not say '{e['note']}'")
    ok &= check(abs(r["err_pct"] - float(e["err"])) < 5e-4, f"{where}: error {r['err_pct']:.4f} %, expected {e['err']} %")
    frs = [x[1] for x in lad.values()]
    monotonic = all(a > b for a, b in zip(frs, frs[1:]))
    if monotonic:
        best = min(abs(x - fin) for x in frs)
        ok &= check(abs(abs(r["f0"] - fin) - best) < 1.0, f"{where}: chose {r['code']}, another code is closer to fin_c")
    table.append((e["case"], f"{e['status']} code {e['code']}", f"{r['status']} code {r['code']}", ok))


def end_to_end(case, corner, d, extra=()):
    """run_benches.py --calibrate on the stand-in bench; returns (exit code, stdout, results rows, meas rows, runs)."""
    env = dict(os.environ, FAKE_CAL_FILE=os.path.join(CASES, "calibration.tsv"), FAKE_CAL_CASE=case,
               FAKE_CAL_LOG=os.path.join(d, "runs.txt"))
    out = os.path.join(d, "results.tsv")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "run_benches.py"), "--calibrate", "--jobs", "1",
                        "--view", f"extracted={os.path.join(CASES, 'calibration.tsv')}", "--corners", corner,
                        "--out", out, "--sim-dir", os.path.join(d, "sim"), "--run-bench",
                        os.path.join(ROOT, "tests", "fake_cal_bench.py"), *extra], capture_output=True, text=True, env=env)
    res = specdb.read_tsv(out) if os.path.exists(out) else []
    meas = specdb.read_tsv(os.path.join(d, "sim", "meas.tsv")) if os.path.exists(os.path.join(d, "sim", "meas.tsv")) else []
    runs = open(os.path.join(d, "runs.txt")).read().split("\n") if os.path.exists(os.path.join(d, "runs.txt")) else []
    return p.returncode, p.stdout + p.stderr, res, meas, [x for x in runs if x]


def spec_on(rows, d):
    """The spec table on tests/cases/results_base.tsv with the extracted rows of rows' corners replaced."""
    # The stand-in bench's AC prediction is a coarse grid (its trim_* reach rows are not what this test is about).
    repl = {(r["row"], r["view"], r["corner"]): r["value"] for r in rows if not r["row"].startswith("trim_") or r["row"] == "trim_code"}
    base = [l for l in open(os.path.join(CASES, "results_base.tsv")) if not l.startswith("#")]
    out = [base[0]]
    for l in base[1:]:
        c = l.rstrip("\n").split("\t")
        key = tuple(c[:3])
        out.append("\t".join(c[:3] + [repl.pop(key)]) + "\n" if key in repl else l)
    out += ["\t".join(list(k) + [v]) + "\n" for k, v in repl.items()]
    path = os.path.join(d, "composed.tsv")
    open(path, "w").writelines(out)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spec_table.py"), "--spec", specdb.SPEC,
                        "--results", path, "--out", os.path.join(d, "spec.tsv"), "--strict"],
                       capture_output=True, text=True)
    return p.returncode, p.stdout.split("UNMET:", 1)[-1].strip()


for case, corner, want in (("stuck", "ss_wcs_85", "FAIL"), ("inside_high", "tt", "pass")):
    with tempfile.TemporaryDirectory() as d:
        sch = ("--view", f"schematic={os.path.join(CASES, 'calibration.tsv')}", "--view-corners", "schematic=tt",
               "--mid-only", "schematic") if want == "pass" else ()
        rc, out, res, meas, runs = end_to_end(case, corner, d, sch)
        where = f"run_benches --calibrate, case {case}"
        ok = check(rc == 0, f"{where}: exit {rc} (the runner holds no limit; a failed run would exit 1)\n{out}")
        line = next((l for l in out.splitlines() if l.startswith(f"  cal extracted/{corner}")), "")
        ok &= check(f" {want} " in line, f"{where}: the calibration line does not say {want}: {line!r}")
        if want == "FAIL":
            ok &= check("no code lands within 1 % of fin_c" in line, f"{where}: no 'no code lands within 1 %': {line!r}")
        rows = {r["row"]: r["value"] for r in res if r["view"] == "extracted" and r["corner"] == corner}
        exp_code = "31" if case == "stuck" else "10"
        ok &= check(rows.get("trim_code") == exp_code, f"{where}: trim_code {rows.get('trim_code')}, expected {exp_code}")
        for row in ("f0", "gain", "fm_am", "i_avg", "f0_cal", "f0_mid", "gain_mid", "fm_am_mid"):
            ok &= check(row in rows and rows[row] != "nan", f"{where}: no row {row}")
        labels = {r["bench"] for r in meas}
        need = {"cal", f"fr_c{exp_code}", f"env_c{exp_code}", "fr_c16", "env_c16", "calib"}
        ok &= check(need <= labels, f"{where}: meas.tsv benches {sorted(labels)}, missing {sorted(need - labels)}")
        for b in need - {"calib"}:
            ok &= check(os.path.isdir(os.path.join(d, "sim", "extracted", corner, b)), f"{where}: no run folder {b}")
        ok &= check(len(runs) == len(set(runs)), f"{where}: a bench ran twice at one code: {runs}")
        if sch:
            srows = {r["row"] for r in res if r["view"] == "schematic"}
            sbench = {r["bench"] for r in meas if r["view"] == "schematic"}
            ok &= check(srows == {"f0_mid", "gain_mid", "fm_am_mid"} and sbench == {"fr_c16", "env_c16"},
                        f"{where}: --mid-only schematic gave rows {sorted(srows)}, runs {sorted(sbench)}")
        src, unmet = spec_on([r for r in res if r["view"] == "extracted"], d)
        if want == "FAIL":
            ok &= check(src == 1 and unmet.startswith("- f0_cal") and f"extracted/{corner}=2.67" in unmet
                        and unmet.count("\n  - ") == 0,
                        f"{where}: spec table --strict exit {src}, UNMET {unmet!r}; expected f0_cal alone")
        else:
            ok &= check(src == 0 and unmet == "none", f"{where}: spec table --strict exit {src}, UNMET {unmet!r}")
        table.append((f"e2e {case}", f"{want}, spec {'f0_cal UNMET' if want == 'FAIL' else 'UNMET none'}",
                      f"{'FAIL' if ' FAIL ' in line else 'pass'}, spec exit {src}", ok))

print("Calibration cases (tests/cases/calibration*.tsv):")
for case, want, got, ok in table:
    print(f"  {case:18s} expected {want:28s} got {got:28s} {'ok' if ok else 'NO'}")
if errors:
    print("test_calibration: FAILED")
    for e in errors:
        print("  " + e)
    sys.exit(1)
print(f"test_calibration: ok ({len(table)} cases)")
