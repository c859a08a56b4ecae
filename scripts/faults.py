#!/usr/bin/env python3
"""Plant each fault through the generator (never by editing files) and check that the flow catches it.

    faults.py --gen target/release/sro-gen --kpex build/venv/bin/kpex --out build/faults [--jobs N]

Prints the table  fault -> check -> caught  and exits 1 unless every fault is caught.
"""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PY = os.environ.get("PYTHON_EXE", "python3")
TOP = "sro_core"

# fault, the check that must catch it, how
FAULTS = [
    ("pair-half-width", "gain row FAILs (extracted, tt)", "gain"),
    ("tank-short", "LVS mismatch", "lvs"),
    ("net-open", "LVS mismatch", "lvs"),
    ("tail-mis-sized", "LVS mismatch (device size)", "lvs"),
    ("spacing-cut", "DRC rule M2.b", "drc:M2.b"),
    ("no-guard-ring", "DRC rule LU.b (latch-up: no p-tie near n+)", "drc:LU.b"),
]


def sh(cmd, log):
    with open(log, "w") as f:
        return subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)


def last_lines(log, n=4):
    try:
        return [l.rstrip() for l in open(log, errors="replace").readlines() if l.strip()][-n:]
    except OSError:
        return []


def plant(fault, how, a):
    d = os.path.abspath(os.path.join(a.out, fault))
    os.makedirs(d, exist_ok=True)
    t0 = time.time()
    if sh([a.gen, "--out", d, "--fault", fault], os.path.join(d, "gen.log")) != 0:
        return fault, False, "generator failed: " + " | ".join(last_lines(os.path.join(d, "gen.log"))), time.time() - t0
    if how == "lvs":
        log = os.path.join(d, "lvs.log")
        rc = sh([PY, os.path.join(ROOT, "signoff/lvs.py"), "--gds", f"{d}/sro.gds", "--cdl", f"{d}/sro.cdl",
                 "--top", TOP, "--run-dir", f"{d}/lvs", "--expect-mismatch"], log)
        detail = next((l for l in open(log) if "LVS" in l and ("MISMATCH" in l or "match" in l)), "").strip()
        return fault, rc == 0, detail, time.time() - t0
    if how.startswith("drc:"):
        rule = how.split(":", 1)[1]
        log = os.path.join(d, "drc.log")
        rc = sh([PY, os.path.join(ROOT, "signoff/drc.py"), "--gds", f"{d}/sro.gds", "--top", TOP,
                 "--run-dir", f"{d}/drc", "--expect-rule", rule], log)
        lines = [l.strip() for l in open(log) if l.strip()]
        found = [l for l in lines if l.split()[:1] and l.split()[0] == rule]
        return fault, rc == 0, (found[0] if found else (lines[-1] if lines else "")), time.time() - t0
    if how == "gain":
        log = os.path.join(d, "pex.log")
        rc = sh([os.path.join(ROOT, "build/venv/bin/python"), os.path.join(ROOT, "signoff/pex.py"), "--kpex", a.kpex,
                 "--gds", f"{d}/sro_pex_in.gds", "--cdl", f"{d}/sro_pex_in.cdl", "--top", TOP, "--out-dir", f"{d}/pex",
                 "--out", f"{d}/sro_pex.spice", "--splice", f"{d}/sro_spirals.spice", "--reduce", "ticer"], log)
        if rc != 0:
            return fault, False, "extraction failed: " + " | ".join(last_lines(log)), time.time() - t0
        log = os.path.join(d, "sim.log")
        sh([sys.executable, os.path.join(HERE, "run_benches.py"), "--view", f"extracted={d}/sro_pex.spice:sro_core_pex",
            "--corners", "tt", "--benches", "env", "--jobs", "1", "--out", f"{d}/results.tsv", "--sim-dir", f"{d}/sim"], log)
        log2 = os.path.join(d, "spec.log")
        sh([sys.executable, os.path.join(HERE, "spec_table.py"), "--spec", os.path.join(ROOT, "spec/spec.tsv"),
            "--results", f"{d}/results.tsv", "--out", f"{d}/spec.tsv"], log2)
        gain = [l.split("\t") for l in open(f"{d}/spec.tsv") if l.startswith("gain\t")] if os.path.exists(f"{d}/spec.tsv") else []
        caught = bool(gain) and all(g[5].strip() == "FAIL" for g in gain)
        detail = ", ".join(f"gain {g[1]}/{g[2]} = {float(g[3]):.1f} dB vs >= {g[4]} dB: {g[5].strip()}" for g in gain) or "no gain figure"
        return fault, caught, detail, time.time() - t0
    raise ValueError(how)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gen", required=True)
    ap.add_argument("--kpex", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args()
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        res = list(ex.map(lambda f: plant(f[0], f[2], a), FAULTS))
    checks = {f: c for f, c, _ in FAULTS}
    print("Planted faults (through sro-gen --fault):")
    w = max(len(f) for f, _, _ in FAULTS)
    print(f"  {'fault'.ljust(w)}  {'check'.ljust(44)}  caught  time    evidence")
    for fault, caught, detail, dt in res:
        print(f"  {fault.ljust(w)}  {checks[fault].ljust(44)}  {'yes' if caught else 'NO ':6}  {dt:5.0f} s  {detail}")
    missed = [f for f, c, _, _ in res if not c]
    if missed:
        print("faults NOT caught: " + ", ".join(missed))
        sys.exit(1)
    print(f"all {len(res)} planted faults caught")


if __name__ == "__main__":
    main()
