#!/usr/bin/env python3
"""The trim calibration: the rule a chip applies, `calibrate()` in blocks/sro_core/calibrate.py, on committed cases
(tests/cases/calibration.tsv: per code the AC prediction and the fr f0; calibration_expect.tsv: what must come out),
without ngspice.

- a stuck trim (every code gives 4.62 GHz) is reported: no code lands within 1 % of fin_c, status FAIL, the end of
  the range taken, 'the trim does not move f0', in two fr runs;
- the gate: a code 0.99 % off passes, 1.01 % off fails, above and below fin_c; the ends of the range are taken and
  said so; a fine ladder whose AC prediction is 1.5 % off still ends on the closest code in at most 4 fr runs; an AC
  prediction that rises with the code is reported;
- every monotonic case ends on the code a brute force over all 32 fr values picks, and fr never runs twice at a code,
  starting at the declared mid code and starting where a prior fr/AC ratio (the flow's --cal-prior 1.025) points;
- the gate is the spec's (row f0_cal, 1 %), fin_c the spec's, the mid code the declaration's (16 of 0..31);
- end to end: calibrate.py with a stand-in bench (tests/fake_cal_bench.py) on the stuck case and on the just-inside
  case: the run folders and meas.tsv labels (cal, fr_c<code>, env_c<code>, calib), the rows, the FAIL / pass in its
  calibration table, the calibrated codes file (--codes-out), and the spec table on them (flow/spec_table.py: the
  stuck case puts f0_cal in UNMET and --strict exits 1; the just-inside case leaves UNMET empty); on the just-inside
  case a second view (the schematic) runs at the calibrated codes (--at-codes FILE:extracted), at the nominal corner
  and at a supply corner that takes its nominal twin's code: fr and env at that code only, no search.
Prints the table of cases; exit 1 on any failure.
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "blocks", "sro_core"))
sys.path.insert(0, ROOT)
import calibrate  # noqa: E402
from flow import blocks, corners, spec  # noqa: E402
from flow.tables import read_tsv  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CALIBRATE = os.path.join(ROOT, "blocks", "sro_core", "calibrate.py")
FAKE = os.path.join(ROOT, "tests", "fake_cal_bench.py")
BLOCK = blocks.load("sro_core")
NOMINAL = BLOCK.corner("nominal")
SUPPLY = corners.corner_set(BLOCK.corner("supply"))
MID = BLOCK.code["mid"]
errors, table = [], []


def check(ok, msg):
    if not ok:
        errors.append(msg)
    return ok


ladders = {}
for r in read_tsv(os.path.join(CASES, "calibration.tsv")):
    ladders.setdefault(r["case"], {})[int(r["code"])] = (float(r["fac_hz"]), float(r["fr_hz"]))
fin = spec.bench_params(BLOCK)["fin_c"]
tol = calibrate.cal_tolerance()
check(tol == 1.0, f"spec row f0_cal: limit {tol} %, the cases are built around 1 %")
check(fin == 4.5e9, f"fin_c {fin}, the cases are built around 4.5 GHz")
check(MID == 16 and BLOCK.code["top"] == 31, f"code mid {MID} top {BLOCK.code['top']}, the cases are built around 16 of 0..31")
check(all(sorted(lad) == list(range(32)) for lad in ladders.values()), "a case of calibration.tsv lacks a code of 0..31")

for e in read_tsv(os.path.join(CASES, "calibration_expect.tsv")):
    lad = ladders[e["case"]]
    frs = [x[1] for x in lad.values()]
    monotonic = all(a > b for a, b in zip(frs, frs[1:]))
    for prior in (None, 1.025):
        calls = []

        def measure(c):
            calls.append(c)
            return lad[c][1]

        fac = {c: x[0] for c, x in lad.items()}
        r = calibrate.calibrate(fac, measure, fin, tol, MID, prior=prior)
        rep = calibrate.report(e["case"], r)
        where = f"case {e['case']}" + (f" (prior {prior})" if prior else "")
        got = (r["status"], str(r["code"]), r["case"])
        want = (e["status"], e["code"], e["kind"])
        ok = check(len(calls) == len(set(calls)), f"{where}: fr ran twice at a code: {calls}")
        if prior is None:
            print(rep)
            ok &= check(got == want, f"{where}: status/code/kind {got}, expected {want}")
            ok &= check(calls[0] == MID, f"{where}: the first fr run at code {calls[0]}, not the mid code {MID}")
            ok &= check(len(calls) <= int(e["max_fr"]), f"{where}: {len(calls)} fr runs, at most {e['max_fr']} expected")
            ok &= check(e["note"] == "-" or e["note"] in rep, f"{where}: the report does not say '{e['note']}'")
            ok &= check(abs(r["err_pct"] - float(e["err"])) < 5e-4, f"{where}: error {r['err_pct']:.4f} %, expected {e['err']} %")
        else:
            first = min(fac, key=lambda c: (abs(fac[c] * prior - fin), abs(c - MID), c))
            ok &= check(calls[0] == first, f"{where}: the first fr run at code {calls[0]}, the prior points to {first}")
            if monotonic:
                ok &= check(got == want, f"{where}: status/code/kind {got}, expected {want} as from the mid code")
        if monotonic:
            best = min(abs(x - fin) for x in frs)
            ok &= check(abs(abs(r["f0"] - fin) - best) < 1.0, f"{where}: chose {r['code']}, another code is closer to fin_c")
        table.append((e["case"] + (" prior" if prior else ""), f"{e['status']} code {e['code']}",
                      f"{r['status']} code {r['code']} ({len(calls)} fr)", ok))


def calibrate_run(case, d, args, sim):
    """calibrate.py on the stand-in bench; returns (exit code, stdout, results rows, meas rows, runs)."""
    log = os.path.join(d, f"runs_{sim}.txt")
    env = dict(os.environ, FAKE_CAL_FILE=os.path.join(CASES, "calibration.tsv"), FAKE_CAL_CASE=case, FAKE_CAL_LOG=log)
    out = os.path.join(d, f"results_{sim}.tsv")
    p = subprocess.run([sys.executable, CALIBRATE, "--jobs", "1", *args, "--out", out, "--sim-dir",
                        os.path.join(d, sim), "--run-bench", FAKE], capture_output=True, text=True, env=env)
    meas_path = os.path.join(d, sim, "meas.tsv")
    res = read_tsv(out) if os.path.exists(out) else []
    meas = read_tsv(meas_path) if os.path.exists(meas_path) else []
    runs = open(log).read().split("\n") if os.path.exists(log) else []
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
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "spec_table.py"), "--block", BLOCK.name,
                        "--results", path, "--out-dir", os.path.join(d, "spec"), "--strict"],
                       capture_output=True, text=True)
    return p.returncode, p.stdout.split(f"Not met ({BLOCK.name}):", 1)[-1].strip()


for case, corner, want in (("stuck", "ss_wcs_typ_85", "FAIL"), ("inside_high", NOMINAL, "pass")):
    with tempfile.TemporaryDirectory() as d:
        codes = os.path.join(d, "calibration.tsv")
        rc, out, res, meas, runs = calibrate_run(case, d, ["--view", f"extracted={os.path.join(CASES, 'calibration.tsv')}",
                                                           "--corners", corner, "--codes-out", codes], "sim")
        where = f"calibrate.py, case {case}"
        ok = check(rc == 0, f"{where}: exit {rc} (the calibration holds no limit; a failed run would exit 1)\n{out}")
        line = next((l for l in out.splitlines() if l.startswith(f"  cal extracted/{corner}")), "")
        ok &= check(f" {want} " in line, f"{where}: the calibration line does not say {want}: {line!r}")
        if want == "FAIL":
            ok &= check("no code lands within 1 % of fin_c" in line, f"{where}: no 'no code lands within 1 %': {line!r}")
        rows = {r["row"]: r["value"] for r in res if r["view"] == "extracted" and r["corner"] == corner}
        exp_code = "31" if case == "stuck" else "10"
        ok &= check(rows.get("trim_code") == exp_code, f"{where}: trim_code {rows.get('trim_code')}, expected {exp_code}")
        for row in ("f0", "gain", "fm_am", "i_avg", "f0_cal", "f0_mid", "gain_mid", "fm_am_mid", "trim_up", "trim_down",
                    "trim_step"):
            ok &= check(row in rows and rows[row] != "nan", f"{where}: no row {row}")
        labels = {r["bench"] for r in meas}
        need = {"cal", f"fr_c{exp_code}", f"env_c{exp_code}", f"fr_c{MID}", f"env_c{MID}", "calib"}
        ok &= check(need <= labels, f"{where}: meas.tsv benches {sorted(labels)}, missing {sorted(need - labels)}")
        for b in need - {"calib"}:
            ok &= check(os.path.isdir(os.path.join(d, "sim", "extracted", corner, b)), f"{where}: no run folder {b}")
        ok &= check(len(runs) == len(set(runs)), f"{where}: a bench ran twice at one code: {runs}")
        cal = [r for r in read_tsv(codes)] if os.path.exists(codes) else []
        ok &= check([(r["view"], r["corner"], r["code"], r["status"]) for r in cal] == [("extracted", corner, exp_code, want)],
                    f"{where}: --codes-out holds {cal}, expected extracted {corner} {exp_code} {want}")
        src, unmet = spec_on([r for r in res if r["view"] == "extracted"], d)
        if want == "FAIL":
            ok &= check(src == 1 and unmet.startswith("- f0_cal") and f"extracted/{corner}=2.67" in unmet
                        and unmet.count("\n  - ") == 0,
                        f"{where}: spec table --strict exit {src}, UNMET {unmet!r}; expected f0_cal alone")
        else:
            ok &= check(src == 0 and unmet == "none", f"{where}: spec table --strict exit {src}, UNMET {unmet!r}")
        table.append((f"e2e {case}", f"{want}, spec {'f0_cal UNMET' if want == 'FAIL' else 'UNMET none'}",
                      f"{'FAIL' if ' FAIL ' in line else 'pass'} code {rows.get('trim_code')}, spec exit {src}", ok))
        if want != "pass":
            continue
        # a second view at the codes calibrated on the first: the schematic at the nominal corner and a supply corner
        at = [NOMINAL, SUPPLY[0]]
        rc, out, sres, smeas, sruns = calibrate_run(case, d, ["--at-codes", f"{codes}:extracted", "--view",
                                                              f"schematic={os.path.join(CASES, 'calibration.tsv')}",
                                                              "--corners", ",".join(at)], "sim_sch")
        where = f"calibrate.py --at-codes {os.path.basename(codes)}:extracted, schematic view"
        ok = check(rc == 0, f"{where}: exit {rc}\n{out}")
        for c in at:
            srows = {r["row"]: r["value"] for r in sres if r["view"] == "schematic" and r["corner"] == c}
            ok &= check(set(srows) == {"f0", "gain", "fm_am", "i_avg", "trim_code", "f0_cal"}
                        and all(v != "nan" for v in srows.values()), f"{where}: {c}: rows {srows}")
            ok &= check(srows.get("trim_code") == exp_code, f"{where}: {c}: trim_code {srows.get('trim_code')}, expected {exp_code}")
            ok &= check(abs(float(srows.get("f0_cal", "nan")) - 0.99) < 1e-6, f"{where}: {c}: f0_cal {srows.get('f0_cal')}, expected 0.99")
            sb = {r["bench"] for r in smeas if r["view"] == "schematic" and r["corner"] == c}
            ok &= check(sb == {f"fr_c{exp_code}", f"env_c{exp_code}", "calib"}, f"{where}: {c}: runs {sorted(sb)}")
            for b in (f"fr_c{exp_code}", f"env_c{exp_code}"):
                ok &= check(os.path.isdir(os.path.join(d, "sim_sch", "schematic", c, b)), f"{where}: {c}: no run folder {b}")
        ok &= check(sorted(x.split()[0] + " " + x.split()[1] for x in sruns) == sorted([f"env {exp_code}", f"fr {exp_code}"] * 2),
                    f"{where}: runs {sruns}, expected fr and env at code {exp_code} at each corner, nothing else")
        table.append((f"e2e {case} schematic --at-codes", f"code {exp_code} at {', '.join(at)}",
                      "code " + ",".join(sorted({r['value'] for r in sres if r['row'] == 'trim_code'})), ok))

print("Calibration cases (tests/cases/calibration*.tsv):")
w = max(len(t[0]) for t in table)
print(f"  {'case'.ljust(w)}  {'expected':36s} {'got':36s} ok")
for case, want, got, ok in table:
    print(f"  {case.ljust(w)}  {want:36s} {got:36s} {'yes' if ok else 'NO'}")
if errors:
    print("test_calibration: FAILED")
    for e in errors:
        print("  " + e)
    sys.exit(1)
print(f"test_calibration: ok ({len(table)} cases)")
