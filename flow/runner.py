#!/usr/bin/env python3
"""The bench runner: a block's benches over views x corners (x seeds) in parallel, each figure mapped onto the
block's specification rows.

    runner.py --block B --view NAME=NETLIST[:CELL][@STEP] [--view ...] --corners C1,SET,... --benches fr,env
              --out RESULTS --sim-dir DIR [--codes FILE:VIEW] [--set name=value ...] [--seeds 1-20] [--rerun 1]
              [--rows f0,gain] [--suffix _vdd] [--jobs N] [--show MEAS,...] [--run-bench PATH]

--view     NAME=NETLIST[:CELL]: the DUT netlist and, where its cell is not the block's top cell with the declared
           ports (an extraction), that cell, connected by port name (flow/bench.py --wrap). @STEP makes it a
           screening view: the same netlist at a coarser fixed step; the block's declared tones ([screen] tones)
           are moved and its declared frequencies ([screen] freqs) mapped back through the trapezoidal rule's
           frequency warping onto the benches' step (flow/warp.py).
--corners  corner names and corner-set names of flow/corners.tsv
--codes    FILE:VIEW: each corner runs at the trim code calibrated for it on VIEW (FILE: `view corner code ...`,
           written by the block's calibration); a corner outside the calibration (a supply or Monte Carlo corner)
           takes the code of its twin at the nominal supply without mismatch (flow/corners.py nominal_twin). Such a
           run is labelled <bench>_c<code>.
--seeds    Monte Carlo: one run per seed and corner (label <corner>#<seed>); --rerun runs seeds a second time in
           their own folder (label <corner>#<seed>r), to show that a fixed seed gives a fixed result.
--rows     the spec rows to write (default: every row the block's [measures] maps from the benches run);
--suffix   appended to each row's name (rows f0_vdd, gain_vdd of the supply corners).

One run folder per run (SIM_DIR/<view>/<corner>/<bench>), one ngspice thread per run (the decks say so), --jobs
runs at once (default nproc). Writes RESULTS (`row view corner value`, the row's unit) and SIM_DIR/meas.tsv (every
MEAS line: `view corner bench name value`). Limits are never held here: flow/spec_table.py holds the figures.
Exit 1 if a run fails or lacks a figure, 2 on bad arguments, 3 (nokit) without the kit or ngspice.
"""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import blocks, corners, spec, warp  # noqa: E402
from flow.tables import read_tsv, write_tsv  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
RUN_BENCH = os.path.join(HERE, "bench.py")


class NoKit(Exception):
    pass


def parse_view(text):
    """NAME=NETLIST[:CELL][@STEP] -> (name, netlist, cell or None, step or None)."""
    if "=" not in text:
        raise ValueError(f"view {text}: expected NAME=NETLIST[:CELL][@STEP]")
    name, rest = text.split("=", 1)
    rest, _, step = rest.partition("@")
    dut, _, cell = rest.partition(":")
    if step:
        warp.seconds(step)
    return name, dut, cell or None, step or None


def expand_corners(text):
    """'tt_typ_typ_27,pvt_res_typ' -> the corners, sets expanded, in order, each once."""
    out = []
    for tok in (t for t in text.split(",") if t):
        names = [tok] if tok in corners.table() else corners.corner_set(tok)
        out += [n for n in names if n not in out]
    return out


def reference_step(block):
    """The benches' time step (the block's stimulus.inc `.param tstep=`), which a screening view is mapped onto."""
    for line in open(block.stimulus_path):
        t = line.split()
        if len(t) == 2 and t[0] == ".param" and t[1].startswith("tstep="):
            return t[1].split("=", 1)[1]
    raise ValueError(f"{block.stimulus_path}: no .param tstep=")


def screen_sets(block, step):
    """--set lines of a screening run: the step and the moved tones."""
    h, h_ref = warp.seconds(step), warp.seconds(reference_step(block))
    tones = spec.bench_params(block)
    return [f"tstep={step}"] + [f"{k}={warp.tone(tones[k], h, h_ref):.9g}" for k in block.screen["tones"]]


def screen_meas(block, meas, step):
    """Map a screening run's free-running frequencies to the reference step, and its tones' echoes (MEAS <tone>_hz)
    back to the tones they stand for (raw values kept as *_raw)."""
    h, h_ref = warp.seconds(step), warp.seconds(reference_step(block))
    want = spec.bench_params(block)
    for tone in block.screen["tones"]:
        k = tone + "_hz"
        if k in meas:
            try:
                meas[k + "_raw"] = meas[k]
                f = warp.untone(float(meas[k]), h, h_ref)
                # the deck echoes the moved tone to ngspice's 6 digits: the spec's tone when it is within that
                meas[k] = f"{want[tone] if abs(f / want[tone] - 1) < 1e-5 else f:.9g}"
            except ValueError:
                pass
    for k in block.screen["freqs"]:
        if k in meas:
            try:
                meas[k + "_raw"] = meas[k]
                meas[k] = f"{warp.f0_at_ref(float(meas[k]), h, h_ref):.9g}"
            except ValueError:
                pass
    return meas


def read_codes(text):
    """FILE:VIEW -> {corner: code} of the calibration file (`view corner code ...`)."""
    path, _, view = text.rpartition(":")
    codes = {}
    for r in read_tsv(path):
        if r["view"] == view and r["code"] not in ("", "nan", "-"):
            codes[r["corner"]] = int(r["code"])
    if not codes:
        raise ValueError(f"--codes {text}: no code of view {view} in {path}")
    return codes


def code_at(codes, corner):
    """The code a corner runs at: its own calibrated code, else its nominal twin's."""
    if corner in codes:
        return codes[corner]
    twin = corners.nominal_twin(corner)
    if twin in codes:
        return codes[twin]
    raise ValueError(f"no calibrated code for {corner} (nor its twin {twin})")


def run_deck(run_bench, block, bench, corner, dut, wd, cell=None, sets=(), extra=()):
    """One bench run through flow/bench.py in folder `wd`: (exit code, {MEAS name: value}, stdout + stderr).
    The one place that starts a run and reads its MEAS lines."""
    os.makedirs(wd, exist_ok=True)
    cmd = [sys.executable, run_bench, block, bench, corner, "--dut", os.path.abspath(dut), "--workdir", wd]
    if cell:
        cmd += ["--wrap", cell]
    for x in sets:
        cmd += ["--set", x]
    p = subprocess.run(cmd + list(extra), capture_output=True, text=True)
    meas = {}
    for line in p.stdout.splitlines():
        tok = line.split()
        if len(tok) == 3 and tok[0] == "MEAS":
            meas[tok[1]] = tok[2]
    return p.returncode, meas, p.stdout + p.stderr


def nokit_line(log):
    """The run's `nokit:` line (the kit or ngspice is missing), or None."""
    return next((l for l in log.splitlines() if l.startswith("nokit:")), None)


def run_one(block, view, dut, cell, corner, bench, sim_dir, sets=(), seed=None, rerun=False, code=None,
            run_bench=RUN_BENCH, step=None):
    """One run of a view: (view, corner label, bench label, exit code, meas, seconds, log)."""
    label = corner if seed is None else f"{corner}#{seed}" + ("r" if rerun else "")
    blabel = bench if code is None else f"{bench}_c{code}"
    wd = os.path.abspath(os.path.join(sim_dir, view, label.replace("#", "_seed"), blabel))
    allsets = list(sets) + ([f"{block.code['param']}={code}"] if code is not None else []) \
        + (screen_sets(block, step) if step else [])
    extra = ["--seed", str(seed)] if seed is not None else []
    t0 = time.time()
    rc, meas, log = run_deck(run_bench, block.name, bench, corner, dut, wd, cell, allsets, extra)
    if step:
        meas = screen_meas(block, meas, step)
    return view, label, blabel, rc, meas, time.time() - t0, log


def run_all(block, jobs, sim_dir, sets=(), run_bench=RUN_BENCH, workers=2):
    """Run jobs (view (name, netlist, cell, step), corner, bench, seed, rerun, code), `workers` at once, printing a
    line per run. Returns (results [(view, corner label, bench label, meas, seconds)], failures); exits 3 with the
    `nokit:` line when the kit or ngspice is missing."""
    t0 = time.time()
    results, failed = [], []
    with cf.ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = [ex.submit(run_one, block, v[0], v[1], v[2], c, b, sim_dir, sets, sd, rr, code, run_bench, v[3])
                for v, c, b, sd, rr, code in jobs]
        for f in cf.as_completed(futs):
            view, corner, bench, rc, meas, dt, log = f.result()
            results.append((view, corner, bench, meas, dt))
            print(f"  sim {view:10s} {corner:20s} {bench:8s} {dt:6.1f} s  {'ok' if rc == 0 else 'FAILED'}", flush=True)
            if rc != 0:
                if nokit_line(log):
                    print(nokit_line(log))
                    ex.shutdown(cancel_futures=True)
                    sys.exit(3)
                failed.append(f"{view}/{corner}/{bench}: " + (log.strip().splitlines()[-1] if log.strip() else "no output"))
    print(f"  {len(jobs)} runs on {workers} workers, wall {time.time() - t0:.1f} s, "
          f"ngspice {sum(r[4] for r in results):.1f} s in all")
    return results, failed


def meas_table(results):
    """The lines of a meas.tsv: every MEAS line of every run, `view corner bench name value`."""
    lines = ["view\tcorner\tbench\tname\tvalue"]
    for view, corner, bench, meas, dt in sorted(results):
        lines += [f"{view}\t{corner}\t{bench}\t{k}\t{v}" for k, v in sorted(meas.items())]
    return lines


def exit_on(failed):
    """Print the failures and exit 1, if there are any."""
    if failed:
        print("bench failures:")
        for f in failed:
            print("  " + f)
        sys.exit(1)


def parse_seeds(text):
    """'1-20' or '1,2,3' (or a mix) -> [1, ..., 20]."""
    seeds = []
    for part in (p for p in text.split(",") if p):
        lo, _, hi = part.partition("-")
        seeds += list(range(int(lo), int(hi or lo) + 1))
    return seeds


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", required=True)
    ap.add_argument("--view", action="append", required=True, help="NAME=NETLIST[:CELL][@STEP]")
    ap.add_argument("--corners", required=True, help="corner and corner-set names")
    ap.add_argument("--benches", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--sim-dir", required=True)
    ap.add_argument("--codes", default="", help="FILE:VIEW: run each corner at its calibrated code")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--set", action="append", default=[], help="bench parameter override name=value")
    ap.add_argument("--seeds", default="")
    ap.add_argument("--rerun", default="")
    ap.add_argument("--rows", default="", help="the spec rows to write (default: all the benches map to)")
    ap.add_argument("--suffix", default="", help="appended to each row name")
    ap.add_argument("--show", default="", help="comma-separated MEAS names to print per run")
    ap.add_argument("--run-bench", default=RUN_BENCH, help="the one-run program (tests put a stand-in here)")
    a = ap.parse_args()
    try:
        block = blocks.load(a.block)
        views = [parse_view(v) for v in a.view]
        cs = expand_corners(a.corners)
        codes = read_codes(a.codes) if a.codes else {}
        code_of = {c: code_at(codes, c) for c in cs} if codes else {}
    except (OSError, ValueError, KeyError) as e:
        ap.error(str(e))
    for name, dut, cell, step in views:
        if not os.path.isfile(dut):
            ap.error(f"--view {name}: no netlist {dut}")
        if step and not block.screen:
            ap.error(f"--view {name}@{step}: block {block.name} declares no [screen]")
    benches = a.benches.split(",")
    unknown = [b for b in benches if b not in block.benches]
    if unknown:
        ap.error(f"benches {unknown} are not declared by {block.name}")
    rows = [r for r, (b, _, _) in block.measures.items() if b in benches]
    if a.rows:
        want = a.rows.split(",")
        bad = [r for r in want if r not in rows]
        if bad:
            ap.error(f"--rows {bad}: not mapped from the benches {benches}")
        rows = want
    seeds = parse_seeds(a.seeds) or [None]
    reruns = parse_seeds(a.rerun)
    if any(r not in seeds for r in reruns):
        ap.error("--rerun seeds must be among --seeds")

    jobs = [(v, c, b, sd, rr, code_of.get(c)) for v in views for c in cs for b in benches for sd in seeds
            for rr in (False, True) if not rr or sd in reruns]
    results, failed = run_all(block, jobs, a.sim_dir, a.set, a.run_bench, a.jobs)

    show = [x for x in a.show.split(",") if x]
    if show:
        print("  " + "  ".join(["view/corner/bench".ljust(40)] + [n.ljust(22) for n in show]))
        for view, corner, bench, meas, dt in sorted(results):
            print("  " + "  ".join([f"{view}/{corner}/{bench}".ljust(40)] + [meas.get(n, "n/a").ljust(22) for n in show]))
    got = {(r[0], r[1], r[2]): r[3] for r in results}
    lines = ["row\tview\tcorner\tvalue"]
    for view, *_ in views:
        for c in cs:
            for sd in seeds:
                label = c if sd is None else f"{c}#{sd}"
                for row in rows:
                    bench, name, scale = block.measures[row]
                    blabel = bench if c not in code_of else f"{bench}_c{code_of[c]}"
                    try:
                        val = float(got[(view, label, blabel)][name]) * scale
                    except (KeyError, ValueError):
                        failed.append(f"{view}/{label}/{blabel}: no {name}")
                        val = float("nan")
                    lines.append(f"{row}{a.suffix}\t{view}\t{label}\t{val:.6g}")
    write_tsv(a.out, lines)
    write_tsv(os.path.join(a.sim_dir, "meas.tsv"), meas_table(results))
    exit_on(failed)


if __name__ == "__main__":
    main()
