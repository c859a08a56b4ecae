#!/usr/bin/env python3
"""Run the SRO bench matrix (benches x corners) with at most 2 parallel ngspice jobs and
print one table row per corner plus a JSON dump.

usage: run_all.py [--dut NETLIST] [--xparams "..."] [--wrap CELL] [--corners tt,ss,ff,sf,fs]
                  [--benches fr,env,cur,lin] [--set name=value ...] [--jobs 2] [--json out.json]
Spec checks (PASS/FAIL columns): 4.05 <= f0 <= 4.95 GHz, gain >= 35 dB, FM-AM >= 6 dB,
average total current <= 1.5 mA.
"""
import argparse, json, os, subprocess, sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = {"f0_lo": 4.05e9, "f0_hi": 4.95e9, "gain_min": 35.0, "fmam_min": 6.0, "itot_max": 1.5e-3}


def run(bench, corner, a):
    cmd = [sys.executable, os.path.join(HERE, "run_bench.py"), bench, corner, "--xparams", a.xparams]
    if a.dut:
        cmd += ["--dut", a.dut]
    if a.wrap:
        cmd += ["--wrap", a.wrap]
    for s in a.set:
        cmd += ["--set", s]
    p = subprocess.run(cmd, capture_output=True, text=True)
    d = {"_rc": p.returncode}
    for l in p.stdout.splitlines():
        f = l.split()
        if len(f) >= 3 and f[0] == "MEAS":
            try:
                d[f[1]] = float(f[2])
            except ValueError:
                d[f[1]] = f[2]
    return bench, corner, d


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dut", default=None)
    ap.add_argument("--xparams", default="")
    ap.add_argument("--wrap", default=None, help="cell name of an extracted netlist (see run_bench.py)")
    ap.add_argument("--corners", default="tt,ss,ff,sf,fs")
    ap.add_argument("--benches", default="fr,env,cur,lin")
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--json", default=None)
    a = ap.parse_args()
    corners = a.corners.split(",")
    benches = a.benches.split(",")
    res = {c: {} for c in corners}
    with ThreadPoolExecutor(min(a.jobs, 2)) as ex:
        for b, c, d in ex.map(lambda bc: run(bc[0], bc[1], a), [(b, c) for c in corners for b in benches]):
            res[c][b] = d
    g = lambda c, b, k: res[c].get(b, {}).get(k, float("nan"))
    hdr = "%-6s %8s %7s %7s %7s %8s %7s %7s  %s" % ("corner", "f0/GHz", "gain", "FM-AM", "I/mA", "fosc/GHz", "compr", "headrm", "runtimes " + "/".join(benches) + " s")
    print(hdr)
    allok = True
    for c in corners:
        f0, gain, fm, it = g(c, "fr", "f0_hz"), g(c, "env", "gain_db"), g(c, "env", "fmam_db"), g(c, "cur", "itot_avg_a")
        ok = []
        if "fr" in benches: ok.append(SPEC["f0_lo"] <= f0 <= SPEC["f0_hi"])
        if "env" in benches: ok += [gain >= SPEC["gain_min"], fm >= SPEC["fmam_min"]]
        if "cur" in benches: ok.append(it <= SPEC["itot_max"])
        allok &= all(ok)
        print("%-6s %8.4f %7.2f %7.2f %7.4f %8.4f %7.2f %7.2f  %s %s" % (
            c, f0 / 1e9, gain, fm, it * 1e3, g(c, "env", "f_osc_hz") / 1e9,
            g(c, "lin", "compression_db"), g(c, "lin", "headroom_db"),
            "/".join("%.1f" % g(c, b, "runtime_s") for b in benches), "PASS" if all(ok) else "FAIL"))
    if a.json:
        json.dump(res, open(a.json, "w"), indent=1)
    sys.exit(0 if allok else 1)


if __name__ == "__main__":
    main()
