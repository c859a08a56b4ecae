#!/usr/bin/env python3
"""The plot and check scripts of issue 7 against committed cases, without ngspice:

- scripts/step_check.py --meas (the judging path of the time-step check) on tests/cases/step_*.tsv: every change
  0.49 dB must pass; 0.51 dB on gain at the worst corner, and -0.51 dB on FM-to-AM at tt, must fail, and the rows
  step_gain_db / step_fmam_db carry the sizes of the changes; a missing figure fails. --corners-from picks tt and
  the worst corner (smallest gain/fm_am margin, not a corner with no number) with their codes.
- scripts/fmam_response.py with tests/fake_run_bench.py standing in for bench/run_bench.py (gains from the committed
  response tests/cases/fmam_response_tt.tsv): the sweep holds the spec's tones exactly and puts each into another
  instance than the flow's env run; the cross-check passes against the committed reference
  (tests/cases/fmam_meas.tsv) and a planted disagreement of 0.09 dB, fails at 0.11 dB, on a reference at another
  code, on a tone the deck did not take, and on a failed run.
- scripts/fmam_plot.py and scripts/corner_map.py (with $PLOTPY, default Debian's /usr/bin/python3 with matplotlib)
  draw their PNGs from the committed cases; corner_map names the right worst corners (not the schematic's, not a
  cell without a number) and refuses a corner it has no file for.
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import specdb  # noqa: E402
import fmam_response  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
S = lambda name: os.path.join(ROOT, "scripts", name)
PLOTPY = os.environ.get("PLOTPY", "/usr/bin/python3")
RESPONSE = os.path.join(CASES, "fmam_response_tt.tsv")
FAKE = os.path.join(ROOT, "tests", "fake_run_bench.py")
table, bad = [], []


def record(gate, case, expected, got, note=""):
    ok = expected == got
    table.append((gate, case, expected, got, "yes" if ok else "NO", note))
    if not ok:
        bad.append(f"{gate}/{case}")


def run(cmd, env=None):
    p = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, **(env or {})))
    return p.returncode, p.stdout + p.stderr


def is_png(path):
    return os.path.isfile(path) and os.path.getsize(path) > 10000 and open(path, "rb").read(8) == b"\x89PNG\r\n\x1a\n"


with tempfile.TemporaryDirectory() as d:
    # --- time-step check: the gate on |change| <= 0.5 dB
    for case, expect, rows in (("step_inside", "pass", {("tt", "step_gain_db"): 0.49, ("tt", "step_fmam_db"): 0.49,
                                                        ("ss_wcs_85", "step_gain_db"): 0.49, ("ss_wcs_85", "step_fmam_db"): 0.49}),
                               ("step_past_gain", "fail", {("ss_wcs_85", "step_gain_db"): 0.51}),
                               ("step_past_fmam", "fail", {("tt", "step_fmam_db"): 0.51})):
        out = os.path.join(d, case + ".tsv")
        rc, log = run([sys.executable, S("step_check.py"), "--meas", os.path.join(CASES, case + ".tsv"), "--out", out])
        got = "pass" if rc == 0 else "fail" if rc == 1 else f"exit {rc}"
        vals = {(r["corner"].split("#")[0], r["row"]): float(r["value"]) for r in specdb.read_tsv(out)} if os.path.exists(out) else {}
        wrong = [f"{k}={vals.get(k)}" for k, v in rows.items() if vals.get(k) is None or abs(vals[k] - v) > 1e-9]
        if len(vals) != 4:
            wrong.append(f"{len(vals)} rows")
        record("step_check", case, expect, got if not wrong else "rows " + ",".join(wrong))
        if got != expect:
            print(log)
    # a missing figure (the fine env run of the worst corner gave no FM-to-AM) fails
    rows = [r for r in specdb.read_tsv(os.path.join(CASES, "step_inside.tsv"))
            if not (r["corner"] == "ss_wcs_85" and r["tstep"] == "1p" and r["name"] == "fmam_db")]
    miss = os.path.join(d, "step_missing.tsv")
    head = list(rows[0])
    specdb.write_tsv(miss, ["\t".join(head)] + ["\t".join(r[k] for k in head) for r in rows])
    rc, _ = run([sys.executable, S("step_check.py"), "--meas", miss])
    record("step_check", "missing_figure", "fail", "pass" if rc == 0 else "fail" if rc == 1 else f"exit {rc}")

    # --- the caller's corners: tt and the corner of the smallest gain/fm_am margin, each with its trim code
    import step_check  # noqa: E402
    picked, wm = step_check.pick_corners(os.path.join(CASES, "corner_map_results.tsv"))
    got = " ".join(f"{c}:{k}" for c, k in picked) + f" {wm:+.2f}"
    record("step_check", "corners_from", "tt:16 ss_wcs_85:9 -1.21", got)

    # --- the response's sweep: the spec's tones exactly, each in another instance than in the flow's env run
    pts = fmam_response.grid(4.0, 5.0, 0.05)
    bp = specdb.bench_params()
    slot = {}
    for g in fmam_response.groups(pts):
        for s, f in zip(fmam_response.ORDER, g):
            slot.setdefault(f, s)
    own = {"fin_lo": "L", "fin_c": "A", "fin_hi": "H"}
    where = {k: slot.get(int(round(bp[k]))) for k in own}
    ok = len(pts) == 21 and all(where[k] not in (None, own[k]) for k in own)
    record("fmam_response", "sweep_grid", "ok", "ok" if ok else f"{len(pts)} points, tones in {where}")

    # --- the response's cross-check, end to end with the stand-in bench
    ref = {int(round(float(r["f_GHz"]) * 1e9)): float(r["gain_dB"]) for r in specdb.read_tsv(RESPONSE)}
    tones = [ref[int(round(bp[k]))] for k in ("fin_lo", "fin_c", "fin_hi")]
    dut = os.path.join(CASES, "pex_canon_a.spice")   # any file: the stand-in does not read it
    base = [sys.executable, S("fmam_response.py"), "--dut", dut, "--run-bench", FAKE, "--jobs", "2"]
    env = {"FAKE_RESPONSE": RESPONSE}
    codes = os.path.join(CASES, "corner_map_results.tsv")      # trim_code extracted tt 16
    for case, expect, extra, fenv in (
            ("ref_meas", "pass", ["--meas", os.path.join(CASES, "fmam_meas.tsv"), "--code-from", codes], {}),
            ("ref_inside_0.09", "pass", ["--ref", f"{tones[0]:.4f},{tones[1] - 0.09:.4f},{tones[2]:.4f}"], {}),
            ("ref_past_0.11", "fail", ["--ref", f"{tones[0]:.4f},{tones[1]:.4f},{tones[2] + 0.11:.4f}"], {}),
            ("ref_other_code", "exit 2", ["--meas", os.path.join(CASES, "fmam_meas.tsv"), "--code", "17"], {}),
            ("tone_not_taken", "fail", ["--ref", ",".join(f"{t:.4f}" for t in tones)], {"FAKE_MODE": "tone_stuck"}),
            ("run_failed", "fail", ["--ref", ",".join(f"{t:.4f}" for t in tones)], {"FAKE_MODE": "fail_run"})):
        out = os.path.join(d, f"resp_{case}.tsv")
        rc, log = run(base + extra + ["--out", out, "--sim-dir", os.path.join(d, "sim_" + case)], dict(env, **fenv))
        got = "pass" if rc == 0 else "fail" if rc == 1 else f"exit {rc}"
        if got == "pass":   # the written response is the stand-in's: every point, the table's values
            back = {int(round(float(r["f_GHz"]) * 1e9)): float(r["gain_dB"]) for r in specdb.read_tsv(out)}
            if back.keys() != ref.keys() or any(abs(back[f] - ref[f]) > 1e-3 for f in ref):
                got = "response differs"
        record("fmam_response", case, expect, got)
        if got != expect:
            print(log)

    # --- the PNGs
    png = os.path.join(d, "fmam.png")
    rc, log = run([PLOTPY, S("fmam_plot.py"), "--tsv", RESPONSE, "--out", png])
    record("fmam_plot", "response_tt", "png", "png" if rc == 0 and is_png(png) else f"exit {rc}")
    if rc:
        print(log)
    png = os.path.join(d, "corner_map.png")
    rc, log = run([PLOTPY, S("corner_map.py"), "--results", os.path.join(CASES, "corner_map_results.tsv"),
                   "--corner-dir", os.path.join(CASES, "corners_map"), "--out", png])
    want = ["fm_am: 6 cells; worst ss_wcs_85 margin -1.21 dB", "gain: 6 cells; worst sf_typ_85 margin -0.80 dB"]
    got = "png" if rc == 0 and is_png(png) else f"exit {rc}"
    got += "".join(f" (no '{w}')" for w in want if w not in log)
    record("corner_map", "results_8_corners", "png", got)
    if got != "png":
        print(log)
    res = os.path.join(d, "results_unknown.tsv")
    with open(res, "w") as f:
        f.write(open(os.path.join(CASES, "corner_map_results.tsv")).read() + "fm_am\textracted\tno_such_corner\t9\n")
    rc, _ = run([PLOTPY, S("corner_map.py"), "--results", res, "--corner-dir", os.path.join(CASES, "corners_map"),
                 "--out", os.path.join(d, "x.png")])
    record("corner_map", "unknown_corner", "exit 2", f"exit {rc}")

cols = ("gate", "case", "expected", "got", "ok", "note")
w = [max(len(str(t[i])) for t in [cols] + table) for i in range(len(cols))]
for n, t in enumerate([cols] + table):
    print("  " + "  ".join(str(c).ljust(w[i]) for i, c in enumerate(t)))
    if n == 0:
        print("  " + "  ".join("-" * x for x in w))
if bad:
    print("test_plots: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_plots: ok ({len(table)} cases)")
