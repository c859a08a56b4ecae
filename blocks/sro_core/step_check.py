#!/usr/bin/env python3
"""Time-step convergence of the envelope bench: halving the step moves gain and FM-to-AM by less than the limit.

    step_check.py --dut NETLIST --wrap CELL --corner tt_typ_typ_27:17 --corner ss_wcs_typ_85:9 \\
                  [--steps 2p,1p] [--jobs 2] [--sim-dir DIR] [--out OUT] [--view extracted] [--set nq=1 ...]
    step_check.py --dut ... --wrap ... --corners-from RESULTS --codes FILE:VIEW ...   (nominal and worst corner)
    step_check.py --meas DIR/step_meas.tsv --out OUT                                  (judge recorded runs only)

--corner NAME[:CODE]: a corner and its calibrated trim code; without CODE (or with CODE '-') no code is set.
--corners-from RESULTS picks them instead: the nominal corner and the corner of --view with the smallest margin
over the rows gain and fm_am (value - spec limit, dB), each at its code in the calibration file (--codes). For each
corner the env and fr benches run at the coarse and the fine step (flow/bench.py sro_core BENCH CORNER --set
tstep=STEP [--set code=CODE] [--set ...]), one run folder each (SIM_DIR/<corner>/<step>/<bench>), one ngspice
thread each, --jobs at once (default 2). Every MEAS line goes to SIM_DIR/step_meas.tsv (`corner code tstep bench
name value`); --meas judges such a file without running anything (the gate cases in tests/cases/step_*.tsv take
this path).

Prints per corner: code, gain at both steps and its change, FM-to-AM at both steps and its change, the limit and
the status, and the free-running f0 change in % (information only), and each run's time. Writes OUT with rows
`row view corner value`: step_gain_db and step_fmam_db, the absolute changes in dB, for the spec table (rows of the
same names, kind max; the limit is read from the spec). Exit 1 if a change exceeds the limit or a figure is
missing; 2 on bad arguments; 3 (nokit) as flow/bench.py.
"""
import argparse
import concurrent.futures as cf
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blockenv import BLOCK, NOMINAL, corners, read_tsv, runner, spec_rows, write_tsv  # noqa: E402

RUN_BENCH = runner.RUN_BENCH
ROWS = (("step_gain_db", "gain_db", "gain"), ("step_fmam_db", "fmam_db", "FM-to-AM"))
MEAS_HEAD = ["corner", "code", "tstep", "bench", "name", "value"]


def limit_of(row):
    """The spec row's limit (kind max)."""
    return float(spec_rows()[row]["lim"]), "spec.tsv"


def parse_corner(text):
    name, _, code = text.partition(":")
    code = code.strip() or "-"
    if code != "-" and not code.isdigit():
        raise ValueError(f"--corner {text}: code must be an integer (or '-')")
    corners.corner(name)   # refuses an unknown corner
    return name, code


def pick_corners(results, codes, view="extracted"):
    """The nominal corner and the worst corner of VIEW in a results file (`row view corner value`): the corner whose
    smallest margin over the rows gain and fm_am (value - the spec's limit, dB) is lowest; each with its calibrated
    code from `codes` ({corner: code}, the calibration file). Corners with no number are passed over; seed labels
    (name#seed) too."""
    lims = {r["row"]: r["lim"] for r in spec_rows().values() if r["row"] in ("gain", "fm_am")}
    margin = {}
    for r in read_tsv(results):
        if r["view"] != view or "#" in r["corner"] or r["corner"] == "-":
            continue
        try:
            v = float(r["value"])
        except ValueError:
            continue
        if math.isnan(v):
            continue
        if r["row"] in lims:
            margin[r["corner"]] = min(margin.get(r["corner"], math.inf), v - lims[r["row"]])
    if NOMINAL not in margin:
        raise ValueError(f"{results}: no gain/fm_am of {view} at {NOMINAL}")
    worst = min(margin, key=lambda c: (margin[c], c))
    picked = [NOMINAL] if worst == NOMINAL else [NOMINAL, worst]
    return [(c, str(runner.code_at(codes, c))) for c in picked], margin[worst]


def run_one(run_bench, dut, wrap, corner, code, step, bench, sim_dir, sets):
    wd = os.path.abspath(os.path.join(sim_dir, corner, step, bench))
    allsets = [f"tstep={step}"] + ([f"{BLOCK.code['param']}={code}"] if code != "-" else []) + list(sets)
    rc, meas, log = runner.run_deck(run_bench, BLOCK.name, bench, corner, dut, wd, wrap, allsets)
    return corner, code, step, bench, rc, meas, log.strip()


def num(x):
    try:
        v = float(x)
    except (TypeError, ValueError):
        return float("nan")
    return v


def judge(meas_rows, steps, corners=None):
    """meas_rows: dicts with MEAS_HEAD keys. Returns (table rows, failures). A row: corner, code, and for gain,
    FM-to-AM and f0 the coarse value, the fine value and the change (fine - coarse; f0 in %)."""
    coarse, fine = steps
    got, codes, order = {}, {}, []
    for r in meas_rows:
        got[(r["corner"], r["tstep"], r["bench"], r["name"])] = r["value"]
        if r["corner"] not in order:
            order.append(r["corner"])
        codes.setdefault(r["corner"], set()).add(r["code"])
    table, fails = [], []
    for c in (corners or order):
        if len(codes.get(c, ())) > 1:
            fails.append(f"{c}: runs at different codes {sorted(codes[c])}")
        row = {"corner": c, "code": ",".join(sorted(codes.get(c, {"-"})))}
        for key, name, bench in (("gain", "gain_db", "env"), ("fmam", "fmam_db", "env"), ("f0", "f0_hz", "fr")):
            a, b = num(got.get((c, coarse, bench, name))), num(got.get((c, fine, bench, name)))
            d = (b - a) if key != "f0" else 100.0 * (b - a) / a if a else float("nan")
            row[key] = (a, b, d)
            if key != "f0" and math.isnan(d):
                fails.append(f"{c}: no {name} at {coarse if math.isnan(a) else fine}")
        for key in ("rt_env", "rt_fr"):
            bench = key[3:]
            row[key] = (num(got.get((c, coarse, bench, "runtime_s"))), num(got.get((c, fine, bench, "runtime_s"))))
        table.append(row)
    return table, fails


def read_meas(path):
    rows = read_tsv(path)
    if rows and sorted(rows[0]) != sorted(MEAS_HEAD):
        raise ValueError(f"{path}: expected columns {' '.join(MEAS_HEAD)}")
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dut", help="netlist of the core")
    ap.add_argument("--wrap", default=None, help="the netlist's cell, connected by port name (flow/bench.py --wrap)")
    ap.add_argument("--corner", action="append", default=[], help="NAME[:CODE], e.g. tt_typ_typ_27:17 (repeat)")
    ap.add_argument("--corners-from", default=None, metavar="RESULTS",
                    help="take the nominal and the worst corner of --view (smallest gain/fm_am margin) from a results "
                         "file instead of --corner, each at its code of --codes")
    ap.add_argument("--codes", default=None, metavar="FILE:VIEW", help="the calibrated codes (with --corners-from)")
    ap.add_argument("--steps", default="2p,1p", help="coarse,fine time step (the fine one is usually half)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--sim-dir", default="build/sim_step")
    ap.add_argument("--out", default=None, help="TSV of the rows step_gain_db / step_fmam_db")
    ap.add_argument("--view", default="extracted", help="view name written in the rows")
    ap.add_argument("--benches", default="env,fr", help="benches run at both steps (fr's f0 change is printed only)")
    ap.add_argument("--coarse-from", default=None, metavar="MEAS",
                    help="take the coarse step's runs from this meas.tsv (flow/runner.py: view --view, bench "
                         "<bench>_c<code>) instead of running them again")
    ap.add_argument("--set", action="append", default=[], help="further bench parameter name=value (all runs)")
    ap.add_argument("--run-bench", default=RUN_BENCH, help="the single-run tool (a development copy of the benches)")
    ap.add_argument("--meas", default=None, help="judge this step_meas.tsv instead of running")
    a = ap.parse_args()
    steps = [s.strip() for s in a.steps.split(",")]
    if len(steps) != 2 or steps[0] == steps[1]:
        ap.error("--steps needs two different steps, coarse,fine")
    try:
        if a.corners_from:
            if a.corner:
                ap.error("--corner and --corners-from exclude each other")
            if not a.codes:
                ap.error("--corners-from needs --codes")
            picked, wm = pick_corners(a.corners_from, runner.read_codes(a.codes), a.view)
            print(f"step_check: corners from {a.corners_from}: " + ", ".join(f"{c}:{k}" for c, k in picked)
                  + f" (worst margin {wm:+.2f} dB at {picked[-1][0]})")
            a.corner = [f"{c}:{k}" for c, k in picked]
        corners = [parse_corner(c) for c in a.corner]
    except (OSError, ValueError) as e:
        ap.error(str(e))
    if len({c for c, _ in corners}) != len(corners):
        ap.error("a corner named twice")

    if a.meas:
        try:
            rows = read_meas(a.meas)
        except (OSError, ValueError) as e:
            print(f"step_check: bad input: {e}", file=sys.stderr)
            sys.exit(2)
        runfail = []
    else:
        if not a.dut or not corners:
            ap.error("--dut and at least one --corner are needed (or --meas)")
        if not os.path.isfile(a.dut):
            ap.error(f"--dut {a.dut}: no such file")
        rows, runfail = [], []
        run_steps = steps
        if a.coarse_from:
            # the coarse step's figures as the flow measured them (same netlist, code and step)
            run_steps = steps[1:]
            have = {(r["corner"], r["bench"], r["name"]): r["value"] for r in read_tsv(a.coarse_from)
                    if r["view"] == a.view}
            for c, code in corners:
                for b in a.benches.split(","):
                    got = {k[2]: v for k, v in have.items() if k[0] == c and k[1] == f"{b}_c{code}"}
                    if not got:
                        ap.error(f"--coarse-from {a.coarse_from}: no {b} run of {a.view}/{c} at code {code}")
                    rows += [dict(corner=c, code=code, tstep=steps[0], bench=b, name=k, value=v) for k, v in got.items()]
        jobs = [(c, code, s, b) for c, code in corners for s in run_steps for b in a.benches.split(",")]
        print(f"step_check: {len(jobs)} runs ({', '.join(f'{c}:{k}' for c, k in corners)} x {steps[0]}/{steps[1]} "
              f"x env/fr) on {a.jobs} workers" + (f", --set {' '.join(a.set)}" if a.set else ""))
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = [ex.submit(run_one, a.run_bench, a.dut, a.wrap, c, code, s, b, a.sim_dir, a.set)
                    for c, code, s, b in jobs]
            for f in cf.as_completed(futs):
                c, code, s, b, rc, meas, log = f.result()
                print(f"  sim {c:20s} {s:4s} {b:4s} {num(meas.get('runtime_s')):7.1f} s  {'ok' if rc == 0 else 'FAILED'}")
                if rc != 0:
                    if runner.nokit_line(log):
                        print(runner.nokit_line(log))
                        ex.shutdown(cancel_futures=True)
                        sys.exit(3)
                    runfail.append(f"{c}/{s}/{b}: " + (log.splitlines()[-1] if log else "no output"))
                for k, v in meas.items():
                    rows.append(dict(corner=c, code=code, tstep=s, bench=b, name=k, value=v))
        rows.sort(key=lambda r: ([c for c, _ in corners].index(r["corner"]), steps.index(r["tstep"]),
                                 r["bench"], r["name"]))
        write_tsv(os.path.join(a.sim_dir, "step_meas.tsv"),
                         ["\t".join(MEAS_HEAD)] + ["\t".join(r[k] for k in MEAS_HEAD) for r in rows])

    table, fails = judge(rows, steps, [c for c, _ in corners] or None)
    fails = runfail + fails
    lims = {row: limit_of(row) for row, _, _ in ROWS}
    lim_g, lim_f = lims["step_gain_db"][0], lims["step_fmam_db"][0]
    c0, c1 = steps
    head = ["corner", "code", f"gain {c0}", f"gain {c1}", "delta", f"FM-to-AM {c0}", f"FM-to-AM {c1}", "delta",
            "limit", "status", f"f0 {c0} GHz", f"f0 {c1} GHz", "f0 delta % (info)", "env s", "fr s"]
    out = [head]
    lines = ["row\tview\tcorner\tvalue"]
    f2 = lambda v, d=2: "n/a" if math.isnan(v) else f"{v:.{d}f}"
    sg = lambda v, d=2: "n/a" if math.isnan(v) else f"{v:+.{d}f}"
    for r in table:
        ga, gb, gd = r["gain"]
        fa, fb, fd = r["fmam"]
        oa, ob, od = r["f0"]
        ok = abs(gd) <= lim_g and abs(fd) <= lim_f   # NaN compares False: a missing figure fails
        if not ok:
            fails += [f"{r['corner']}: {what} moves {sg(d)} dB from {c0} to {c1} (limit {lim} dB)"
                      for what, d, lim in (("gain", gd, lim_g), ("FM-to-AM", fd, lim_f)) if not abs(d) <= lim]
        rt = lambda k: "/".join(f2(x, 0) for x in r[k])
        out.append([r["corner"], r["code"], f2(ga), f2(gb), sg(gd), f2(fa), f2(fb), sg(fd),
                    f"{lim_g:g}/{lim_f:g} dB", "pass" if ok else "FAIL", f2(oa * 1e-9, 4), f2(ob * 1e-9, 4),
                    sg(od, 3), rt("rt_env"), rt("rt_fr")])
        # labelled <corner>#step: a check at two corners, not a row of every corner of the table
        lines.append(f"step_gain_db\t{a.view}\t{r['corner']}#step\t{abs(gd):.6g}")
        lines.append(f"step_fmam_db\t{a.view}\t{r['corner']}#step\t{abs(fd):.6g}")
    src = sorted({s for _, s in lims.values()})
    print(f"Time-step check: {c0} -> {c1}, |change| of gain and FM-to-AM <= limit ({', '.join(src)}); "
          f"f0 (fr bench) for information; run times coarse/fine")
    w = [max(len(row[i]) for row in out) for i in range(len(head))]
    for n, row in enumerate(out):
        print("  " + "  ".join(x.ljust(w[i]) for i, x in enumerate(row)))
        if n == 0:
            print("  " + "  ".join("-" * x for x in w))
    if a.out:
        write_tsv(a.out, lines)
    for f in fails:
        print(f"step_check: FAIL {f}")
    if not fails:
        print("step_check: pass")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
