#!/usr/bin/env python3
"""The plot and check scripts of blocks/sro_core against committed cases, without ngspice:

- step_check.py --meas (the judging path of the time-step check) on tests/cases/step_*.tsv: every change 0.49 dB
  must pass; 0.51 dB on gain at the worst corner, and -0.51 dB on FM-to-AM at the nominal corner, must fail, and the
  rows step_gain_db / step_fmam_db (labelled <corner>#step) carry the sizes of the changes; a missing figure fails.
  --corners-from picks the nominal and the worst corner (smallest gain/fm_am margin, not a corner with no number),
  each with its code from the calibrated codes (--codes tests/cases/calibration_codes.tsv:extracted, not the
  screening view's codes beside them); --corners-from without --codes is refused (exit 2).
- fmam_response.py with tests/fake_run_bench.py standing in for flow/bench.py (gains from the committed response
  tests/cases/fmam_response_tt.tsv): the sweep holds the spec's tones exactly and puts each into another instance
  than the flow's env run; the cross-check passes against the committed reference (tests/cases/fmam_meas.tsv, at the
  code of --codes; also with the run labelled env_c<code> as the runner labels a calibrated run) and a planted
  disagreement of 0.09 dB, fails at 0.11 dB, on a reference at another code (exit 2), on a tone the deck did not
  take, and on a failed run.
- fmam_plot.py and corner_map.py (with $PLOTPY, default Debian's /usr/bin/python3 with matplotlib) draw their PNGs
  from the committed cases; corner_map places each corner by the corner table it is given (--corners
  tests/cases/corners_map.tsv), names the right worst corners (not the schematic's, not a cell without a number),
  leaves out a corner the table puts off the grid, and refuses a corner the table lacks (one unknown anywhere, and
  one of flow/corners.tsv that the given table does not hold).
Prints the table of cases; exit 1 on any failure.
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SC = os.path.join(ROOT, "blocks", "sro_core")
sys.path.insert(0, SC)
sys.path.insert(0, ROOT)
import fmam_response  # noqa: E402
import step_check  # noqa: E402
from flow import blocks, runner, spec  # noqa: E402
from flow.tables import read_tsv, write_tsv  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
S = lambda name: os.path.join(SC, name)
PLOTPY = os.environ.get("PLOTPY", "/usr/bin/python3")
RESPONSE = os.path.join(CASES, "fmam_response_tt.tsv")
CODES = os.path.join(CASES, "calibration_codes.tsv") + ":extracted"
CMAP = os.path.join(CASES, "corner_map_results.tsv")
CTABLE = os.path.join(CASES, "corners_map.tsv")
FAKE = os.path.join(ROOT, "tests", "fake_run_bench.py")
BLOCK = blocks.load("sro_core")
NOMINAL = BLOCK.corner("nominal")
WORST = "ss_wcs_typ_85"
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
    for case, expect, rows in (("step_inside", "pass", {(NOMINAL, "step_gain_db"): 0.49, (NOMINAL, "step_fmam_db"): 0.49,
                                                        (WORST, "step_gain_db"): 0.49, (WORST, "step_fmam_db"): 0.49}),
                               ("step_past_gain", "fail", {(WORST, "step_gain_db"): 0.51}),
                               ("step_past_fmam", "fail", {(NOMINAL, "step_fmam_db"): 0.51})):
        out = os.path.join(d, case + ".tsv")
        rc, log = run([sys.executable, S("step_check.py"), "--meas", os.path.join(CASES, case + ".tsv"), "--out", out])
        got = "pass" if rc == 0 else "fail" if rc == 1 else f"exit {rc}"
        res = read_tsv(out) if os.path.exists(out) else []
        vals = {(r["corner"].split("#")[0], r["row"]): float(r["value"]) for r in res}
        wrong = [f"{k}={vals.get(k)}" for k, v in rows.items() if vals.get(k) is None or abs(vals[k] - v) > 1e-9]
        if len(vals) != 4:
            wrong.append(f"{len(vals)} rows")
        wrong += [f"label {r['corner']}" for r in res if not r["corner"].endswith("#step")]
        record("step_check", case, expect, got if not wrong else "rows " + ",".join(wrong))
        if got != expect:
            print(log)
    # a missing figure (the fine env run of the worst corner gave no FM-to-AM) fails
    rows = [r for r in read_tsv(os.path.join(CASES, "step_inside.tsv"))
            if not (r["corner"] == WORST and r["tstep"] == "1p" and r["name"] == "fmam_db")]
    miss = os.path.join(d, "step_missing.tsv")
    head = list(rows[0])
    write_tsv(miss, ["\t".join(head)] + ["\t".join(r[k] for k in head) for r in rows])
    rc, _ = run([sys.executable, S("step_check.py"), "--meas", miss])
    record("step_check", "missing_figure", "fail", "pass" if rc == 0 else "fail" if rc == 1 else f"exit {rc}")

    # --- the caller's corners: the nominal one and the corner of the smallest gain/fm_am margin, each at its code
    picked, wm = step_check.pick_corners(CMAP, runner.read_codes(CODES))
    got = " ".join(f"{c}:{k}" for c, k in picked) + f" {wm:+.2f}"
    record("step_check", "corners_from", f"{NOMINAL}:16 {WORST}:9 -1.21", got)
    rc, log = run([sys.executable, S("step_check.py"), "--corners-from", CMAP, "--codes", CODES, "--meas",
                   os.path.join(CASES, "step_inside.tsv")])
    line = next((l for l in log.splitlines() if l.startswith("step_check: corners from")), "")
    record("step_check", "corners_from_cli", "exit 0, picked", f"exit {rc}" + (", picked" if f"{NOMINAL}:16, {WORST}:9" in line
                                                                         else f", line {line!r}"))
    rc, log = run([sys.executable, S("step_check.py"), "--corners-from", CMAP, "--meas",
                   os.path.join(CASES, "step_inside.tsv")])
    record("step_check", "corners_from_no_codes", "exit 2", f"exit {rc}", (log.strip().splitlines() or ["-"])[-1])

    # --- the response's sweep: the spec's tones exactly, each in another instance than in the flow's env run
    pts = fmam_response.grid(4.0, 5.0, 0.05)
    bp = spec.bench_params(BLOCK)
    slot = {}
    for g in fmam_response.groups(pts):
        for s, f in zip(fmam_response.ORDER, g):
            slot.setdefault(f, s)
    own = {"fin_lo": "L", "fin_c": "A", "fin_hi": "H"}
    where = {k: slot.get(int(round(bp[k]))) for k in own}
    ok = len(pts) == 21 and all(where[k] not in (None, own[k]) for k in own)
    record("fmam_response", "sweep_grid", "ok", "ok" if ok else f"{len(pts)} points, tones in {where}")

    # --- the response's cross-check, end to end with the stand-in bench
    ref = {int(round(float(r["f_GHz"]) * 1e9)): float(r["gain_dB"]) for r in read_tsv(RESPONSE)}
    tones = [ref[int(round(bp[k]))] for k in ("fin_lo", "fin_c", "fin_hi")]
    dut = os.path.join(CASES, "pex_canon_a.spice")   # any file: the stand-in does not read it
    base = [sys.executable, S("fmam_response.py"), "--dut", dut, "--run-bench", FAKE, "--jobs", "2"]
    env = {"FAKE_RESPONSE": RESPONSE}
    meas = os.path.join(CASES, "fmam_meas.tsv")
    relabelled = os.path.join(d, "fmam_meas_c16.tsv")   # the env run as the runner labels a run at code 16
    mrows = read_tsv(meas)
    write_tsv(relabelled, ["view\tcorner\tbench\tname\tvalue"] + [
        "\t".join([r["view"], r["corner"], "env_c16" if r["view"] == "extracted" else r["bench"], r["name"], r["value"]])
        for r in mrows])
    for case, expect, extra, fenv in (
            ("ref_meas", "pass", ["--meas", meas, "--codes", CODES], {}),
            ("ref_meas_env_c16", "pass", ["--meas", relabelled, "--codes", CODES], {}),
            ("ref_inside_0.09", "pass", ["--ref", f"{tones[0]:.4f},{tones[1] - 0.09:.4f},{tones[2]:.4f}"], {}),
            ("ref_past_0.11", "fail", ["--ref", f"{tones[0]:.4f},{tones[1]:.4f},{tones[2] + 0.11:.4f}"], {}),
            ("ref_other_code", "exit 2", ["--meas", meas, "--code", "17"], {}),
            ("tone_not_taken", "fail", ["--ref", ",".join(f"{t:.4f}" for t in tones)], {"FAKE_MODE": "tone_stuck"}),
            ("run_failed", "fail", ["--ref", ",".join(f"{t:.4f}" for t in tones)], {"FAKE_MODE": "fail_run"})):
        out = os.path.join(d, f"resp_{case}.tsv")
        rc, log = run(base + extra + ["--out", out, "--sim-dir", os.path.join(d, "sim_" + case)], dict(env, **fenv))
        got = "pass" if rc == 0 else "fail" if rc == 1 else f"exit {rc}"
        note = ""
        if got == "pass":   # the written response is the stand-in's: every point, the table's values
            back = {int(round(float(r["f_GHz"]) * 1e9)): float(r["gain_dB"]) for r in read_tsv(out)}
            if back.keys() != ref.keys() or any(abs(back[f] - ref[f]) > 1e-3 for f in ref):
                got = "response differs"
            code = next((l.split("\t")[1].strip() for l in open(out) if l.startswith("# code\t")), "?")
            if "--codes" in extra and code != "16":
                got = f"code {code}, not the calibrated 16"
            note = f"code {code}"
        if case == "ref_other_code" and "not 17" not in log:
            got += " (not the code check)"
        record("fmam_response", case, expect, got, note)
        if got != expect:
            print(log)

    # --- the PNGs
    png = os.path.join(d, "fmam.png")
    rc, log = run([PLOTPY, S("fmam_plot.py"), "--tsv", RESPONSE, "--out", png])
    record("fmam_plot", "response_tt", "png", "png" if rc == 0 and is_png(png) else f"exit {rc}")
    if rc:
        print(log)
    png = os.path.join(d, "corner_map.png")
    cm = [PLOTPY, S("corner_map.py"), "--corners", CTABLE]
    rc, log = run(cm + ["--results", CMAP, "--out", png])
    want = [f"fm_am: 6 cells; worst {WORST} margin -1.21 dB", "gain: 6 cells; worst sf_typ_typ_85 margin -0.80 dB"]
    got = "png" if rc == 0 and is_png(png) else f"exit {rc}"
    got += "".join(f" (no '{w}')" for w in want if w not in log)
    record("corner_map", "results_8_corners", "png", got)
    if got != "png":
        print(log)
    # placed by the table, never by the name: the table puts ss_wcs_typ_m40 at 0 C, off the grid
    moved = os.path.join(d, "corners_moved.tsv")
    with open(moved, "w") as f:
        for l in open(CTABLE):
            c = l.rstrip("\n").split("\t")
            f.write("\t".join(c[:4] + ["0"] + c[5:]) + "\n" if c[0] == "ss_wcs_typ_m40" else l)
    rc, log = run([PLOTPY, S("corner_map.py"), "--corners", moved, "--results", CMAP, "--out", os.path.join(d, "m.png")])
    want = ["not on the grid: ss_wcs_typ_m40 (ss/wcs/0 C", "fm_am: 5 cells", "gain: 5 cells"]
    record("corner_map", "placed_by_table", "exit 0", f"exit {rc}" + "".join(f" (no '{w}')" for w in want if w not in log))
    for case, corner in (("unknown_corner", "no_such_corner"), ("corner_not_in_table", "tt_typ_bcs_27")):
        res = os.path.join(d, f"results_{case}.tsv")
        with open(res, "w") as f:
            f.write(open(CMAP).read() + f"fm_am\textracted\t{corner}\t9\n")
        rc, log = run(cm + ["--results", res, "--out", os.path.join(d, "x.png")])
        record("corner_map", case, "exit 2", f"exit {rc}" + ("" if corner in log else f" (no '{corner}')"),
               (log.strip().splitlines() or ["-"])[-1][:90])

cols = ("gate", "case", "expected", "got", "ok", "note")
w = [max(len(str(t[i])) for t in [cols] + table) for i in range(len(cols) - 1)]
print("Plot and check scripts of blocks/sro_core on committed cases:")
for n, t in enumerate([cols] + table):
    print("  " + "  ".join(str(c).ljust(w[i]) for i, c in enumerate(t[:-1])) + "  " + str(t[-1]))
    if n == 0:
        print("  " + "  ".join("-" * x for x in w))
if bad:
    print("test_plots: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_plots: ok ({len(table)} cases)")
