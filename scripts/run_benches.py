#!/usr/bin/env python3
"""Run the SRO benches over views x corners in parallel and write the measured figures.

    run_benches.py --view schematic=build/sro/sro.spice [--view extracted=build/pex/sro_pex.spice:sro_core_pex]
                   --corners tt,ss,ff --benches fr,env,cur --out build/results_sim.tsv --sim-dir build/sim

One run folder per job (SIM_DIR/<view>/<corner>/<bench>), one ngspice thread per run, at most
`nproc` jobs at once (or --jobs). Each bench prints `MEAS name value` lines (bench/README.md); this
script maps them onto the specification rows (no figure typed by hand) and writes
    row  view  corner  value        (GHz, dB, mA)
plus SIM_DIR/meas.tsv with every MEAS line of every run. Exit 1 if any run fails or lacks a figure.
"""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys
import time

import specdb

HERE = os.path.dirname(os.path.abspath(__file__))
RUN_BENCH = os.path.join(HERE, "..", "bench", "run_bench.py")

# spec row <- (bench, MEAS name, scale to the row's unit)
ROWS = [
    ("f0", "fr", "f0_hz", 1e-9),
    ("gain", "env", "gain_db", 1.0),
    ("fm_am", "env", "fmam_db", 1.0),
    # supply + quench source current of the 4.5 GHz instance, averaged over the last whole quench period
    ("i_avg", "env", "itot_a", 1e3),
]
# The Monte Carlo bench's per-seed figures go to meas.tsv only; scripts/mc_stats.py makes the gain_mc row.


def run_one(view, dut, cell, corner, bench, sim_dir, sets, seed=None, rerun=False, xparams=""):
    label = corner if seed is None else f"{corner}#{seed}" + ("r" if rerun else "")
    wd = os.path.abspath(os.path.join(sim_dir, view, label.replace("#", "_seed"), bench))
    os.makedirs(wd, exist_ok=True)
    cmd = [sys.executable, RUN_BENCH, bench, corner, "--dut", os.path.abspath(dut), "--workdir", wd]
    if cell:
        cmd += ["--wrap", cell]
    elif xparams:
        cmd += ["--xparams", xparams]
    for s in sets:
        cmd += ["--set", s]
    if seed is not None:
        cmd += ["--seed", str(seed)]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    meas = {}
    for line in p.stdout.splitlines():
        tok = line.split()
        if len(tok) == 3 and tok[0] == "MEAS":
            meas[tok[1]] = tok[2]
    return view, label, bench, p.returncode, meas, time.time() - t0, p.stdout + p.stderr


def parse_seeds(text):
    """'1-20' or '1,2,3' (or a mix) -> [1, ..., 20]."""
    seeds = []
    for part in (p for p in text.split(",") if p):
        lo, _, hi = part.partition("-")
        seeds += list(range(int(lo), int(hi or lo) + 1))
    return seeds


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", action="append", required=True, help="NAME=NETLIST[:CELL]")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--benches", default="fr,env,cur")
    ap.add_argument("--out", required=True)
    ap.add_argument("--sim-dir", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--set", action="append", default=[], help="bench parameter override name=value")
    ap.add_argument("--show", default="", help="comma-separated MEAS names to print per run (diagnostics)")
    ap.add_argument("--seeds", default="", help="Monte Carlo seeds, e.g. 1-20 or 1,2,3: one run per seed and corner")
    ap.add_argument("--rerun", default="", help="seeds to run a second time in their own folder (label <corner>#<seed>r), "
                                             "to show that a fixed seed gives a fixed result")
    ap.add_argument("--xparams", default="", help="text after each sro_core instance (parameterised hand netlist only)")
    a = ap.parse_args()
    views = []
    for v in a.view:
        if "=" not in v:
            ap.error(f"--view {v}: expected NAME=NETLIST[:CELL]")
        name, rest = v.split("=", 1)
        dut, _, cell = rest.partition(":")
        if not os.path.isfile(dut):
            ap.error(f"--view {v}: no netlist {dut}")
        views.append((name, dut, cell or None))
    corners = a.corners.split(",")
    benches = a.benches.split(",")
    for c in corners:
        try:
            specdb.read_corner(c)
        except ValueError as e:
            ap.error(str(e))
    seeds = parse_seeds(a.seeds) or [None]
    reruns = parse_seeds(a.rerun)
    if any(r not in seeds for r in reruns):
        ap.error("--rerun seeds must be among --seeds")
    jobs = [(v, d, cell, c, b, sd, False) for v, d, cell in views for c in corners for b in benches for sd in seeds]
    jobs += [(v, d, cell, c, b, sd, True) for v, d, cell in views for c in corners for b in benches for sd in reruns]
    results, failed = [], []
    t0 = time.time()
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(run_one, v, d, cell, c, b, a.sim_dir, a.set, sd, rr, a.xparams)
                for v, d, cell, c, b, sd, rr in jobs]
        for f in cf.as_completed(futs):
            view, corner, bench, rc, meas, dt, log = f.result()
            results.append((view, corner, bench, meas, dt))
            status = "ok" if rc == 0 else "FAILED"
            print(f"  sim {view:10s} {corner:8s} {bench:4s} {dt:6.1f} s  {status}")
            if rc != 0:
                kit = [l for l in log.splitlines() if l.startswith("nokit:")]
                if kit:
                    print(kit[0])
                    ex.shutdown(cancel_futures=True)
                    sys.exit(3)
                failed.append(f"{view}/{corner}/{bench}: " + log.strip().splitlines()[-1] if log.strip() else "no output")
    print(f"  {len(jobs)} runs on {a.jobs} workers, wall {time.time() - t0:.1f} s")

    show = [x for x in a.show.split(",") if x]
    if show:
        print("  " + "  ".join(["view/corner/bench".ljust(30)] + [n.ljust(22) for n in show]))
        for view, corner, bench, meas, dt in sorted(results):
            print("  " + "  ".join([f"{view}/{corner}/{bench}".ljust(30)] + [meas.get(n, "n/a").ljust(22) for n in show]))
    lines = ["row\tview\tcorner\tvalue"]
    meas_lines = ["view\tcorner\tbench\tname\tvalue"]
    for view, corner, bench, meas, dt in sorted(results):
        for k, v in sorted(meas.items()):
            meas_lines.append(f"{view}\t{corner}\t{bench}\t{k}\t{v}")
    labels = [c if sd is None else f"{c}#{sd}" for c in corners for sd in seeds]
    for view, _, _ in views:
        for corner in labels:
            for row, bench, name, scale in ROWS:
                if bench not in benches:
                    continue
                m = next((r[3] for r in results if r[:3] == (view, corner, bench)), {})
                try:
                    val = float(m[name]) * scale
                except (KeyError, ValueError):
                    val = float("nan")
                    failed.append(f"{view}/{corner}/{bench}: no {name}")
                lines.append(f"{row}\t{view}\t{corner}\t{val:.6g}")
    for path, body in ((a.out, lines), (os.path.join(a.sim_dir, "meas.tsv"), meas_lines)):
        specdb.write_tsv(path, body)
    if failed:
        print("bench failures:")
        for f in failed:
            print("  " + f)
        sys.exit(1)


if __name__ == "__main__":
    main()
