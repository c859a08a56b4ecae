#!/usr/bin/env python3
"""Plant each fault through the generator (never by editing files) and check that the flow catches it, with the
just-inside case of each gate beside it.

    faults.py --gen target/release/sro-gen --kpex build/venv/bin/kpex --out build/faults [--jobs N]

Every check runs the way the flow runs it, and is judged by its normal exit: DRC by drc.py's zero-errors exit
(and the named rule in its report, as evidence), LVS by lvs.py's match exit, the gain by the spec table's status.
Prints the table  gate, case, change, expected, got  and writes OUT/gates.tsv; exits 1 unless every case
came out as expected.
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

# case (generator fault, or "none"), gate, expected outcome, the rule its report must name (DRC failures)
CASES = [
    ("spacing-cut", "drc", "fail", "M2.b"),
    ("spacing-min", "drc", "pass", None),
    ("no-guard-ring", "drc", "fail", "LU.b"),
    ("none", "lvs", "pass", None),
    ("width-step", "lvs", "fail", None),
    ("pin-wrong-net", "lvs", "fail", None),
    ("tank-short", "lvs", "fail", None),
    ("net-open", "lvs", "fail", None),
    ("tail-mis-sized", "lvs", "fail", None),
    ("trim-half-width", "lvs", "fail", None),
    ("pair-half-width", "gain", "fail", None),
]


def sh(cmd, log):
    with open(log, "w") as f:
        return subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)


def lines(log):
    try:
        return [l.rstrip() for l in open(log, errors="replace") if l.strip()]
    except OSError:
        return []


def plant(fault, gate, rule, a):
    """(outcome 'pass' | 'fail' | 'error', evidence, seconds)."""
    d = os.path.abspath(os.path.join(a.out, f"{gate}_{fault}"))
    os.makedirs(d, exist_ok=True)
    t0 = time.time()
    gen = [a.gen, "--out", d] + ([] if fault == "none" else ["--fault", fault])
    if sh(gen, os.path.join(d, "gen.log")) != 0:
        return "error", "generator failed: " + " | ".join(lines(os.path.join(d, "gen.log"))[-3:]), time.time() - t0
    if gate == "drc":
        log = os.path.join(d, "drc.log")
        rc = sh([PY, os.path.join(ROOT, "signoff/drc.py"), "--gds", f"{d}/sro.gds", "--top", TOP,
                 "--run-dir", f"{d}/drc"], log)
        out = lines(log)
        total = next((l for l in out if l.startswith("DRC ")), "no DRC verdict")
        if rc == 0:
            return "pass", total, time.time() - t0
        if rc != 1:
            return "error", f"drc.py exit {rc}: " + " | ".join(out[-3:]), time.time() - t0
        found = [l.strip() for l in out if l.split()[:1] == [rule]] if rule else []
        if rule and not found:
            return "error", f"{total}, but no {rule} among them", time.time() - t0
        return "fail", total + (f"; {found[0]}" if found else ""), time.time() - t0
    if gate == "lvs":
        log = os.path.join(d, "lvs.log")
        rc = sh([PY, os.path.join(ROOT, "signoff/lvs.py"), "--gds", f"{d}/sro.gds", "--cdl", f"{d}/sro.cdl",
                 "--top", TOP, "--run-dir", f"{d}/lvs"], log)
        out = lines(log)
        verdict = next((l for l in out if l.startswith("LVS ")), "no LVS verdict")
        reason = next((l.strip() for l in out[out.index(verdict) + 1:] if l.startswith("  ")), "") if verdict in out else ""
        if rc in (0, 1):
            return ("pass" if rc == 0 else "fail"), verdict + (f"; {reason}" if rc == 1 and reason else ""), time.time() - t0
        return "error", f"lvs.py exit {rc}: " + " | ".join(out[-3:]), time.time() - t0
    if gate == "gain":
        log = os.path.join(d, "pex.log")
        rc = sh([os.path.join(ROOT, "build/venv/bin/python"), os.path.join(ROOT, "signoff/pex.py"), "--kpex", a.kpex,
                 "--gds", f"{d}/sro_pex_in.gds", "--cdl", f"{d}/sro_pex_in.cdl", "--top", TOP, "--out-dir", f"{d}/pex",
                 "--out", f"{d}/sro_pex.spice", "--splice", f"{d}/sro_spirals.spice", "--reduce", "ticer"], log)
        if rc != 0:
            return "error", "extraction failed: " + " | ".join(lines(log)[-3:]), time.time() - t0
        got, ev = gain_gate(d, f"{d}/sro_pex.spice")
        return got, ev, time.time() - t0
    raise ValueError(gate)


def gain_gate(d, netlist, run_bench=None):
    """The gain row on the screening view at tt, judged by the spec table: ('fail' | 'pass' | 'error', evidence).
    A simulation that fails (non-zero exit), gives no gain or a NaN is an error, never a caught fault."""
    # the screening step (scripts/warp.py): the fault fails the gain by tens of dB, 0.2 dB do not matter here
    rc = sh([sys.executable, os.path.join(HERE, "run_benches.py"), "--view", f"screen={netlist}:sro_core_pex@5p",
             "--corners", "tt", "--benches", "env", "--jobs", "1", "--out", f"{d}/results.tsv", "--sim-dir", f"{d}/sim"]
            + (["--run-bench", run_bench] if run_bench else []), os.path.join(d, "sim.log"))
    if rc != 0:
        return "error", f"simulation failed (exit {rc}): " + " | ".join(lines(os.path.join(d, "sim.log"))[-2:])
    sh([sys.executable, os.path.join(HERE, "spec_table.py"), "--spec", os.path.join(ROOT, "spec/spec.tsv"),
        "--results", f"{d}/results.tsv", "--out", f"{d}/spec.tsv"], os.path.join(d, "spec.log"))
    gain = [l.rstrip("\n").split("\t") for l in open(f"{d}/spec.tsv") if l.startswith("gain\t")] \
        if os.path.exists(f"{d}/spec.tsv") else []
    if not gain:
        return "error", "no gain figure"
    if any(g[3].lower() == "nan" for g in gain):
        return "error", "the gain is NaN: " + ", ".join(f"{g[1]}/{g[2]}" for g in gain)
    ev = ", ".join(f"gain {g[1]}/{g[2]} = {float(g[3]):.2f} dB vs >= {g[4]} dB: {g[5]}" for g in gain)
    return ("fail" if all(g[5] == "FAIL" for g in gain) else "pass"), ev


def describe(gen):
    """The generator's own description of each fault (sro-gen --list-faults)."""
    p = subprocess.run([gen, "--list-faults"], capture_output=True, text=True)
    return dict(l.split("\t", 1) for l in p.stdout.splitlines() if "\t" in l)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gen", required=True)
    ap.add_argument("--kpex", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args()
    known = describe(a.gen)
    unknown = [f for f, _, _, _ in CASES if f != "none" and f not in known]
    if unknown:
        sys.exit(f"faults.py: the generator does not know {', '.join(unknown)}")
    os.makedirs(a.out, exist_ok=True)
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        res = list(ex.map(lambda c: plant(c[0], c[1], c[3], a), CASES))
    head = ("gate", "case", "change", "expected", "got", "ok", "time", "evidence")
    rows = []
    for (fault, gate, expect, _), (got, ev, dt) in zip(CASES, res):
        change = "none (the design as signed off)" if fault == "none" else known[fault]
        rows.append((gate.upper(), fault, change, expect, got, "yes" if got == expect else "NO", f"{dt:.0f} s", ev))
    with open(os.path.join(a.out, "gates.tsv"), "w") as f:
        f.write("\t".join(head) + "\n" + "\n".join("\t".join(r) for r in rows) + "\n")
    print("Planted faults and just-inside cases (through sro-gen --fault; each check judged by its normal exit):")
    w = [max(len(r[i]) for r in rows + [head]) for i in range(len(head) - 1)]
    for r in [head] + rows:
        print("  " + "  ".join(c.ljust(w[i]) for i, c in enumerate(r[:-1])) + "  " + r[-1])
    bad = [r[1] for r in rows if r[5] != "yes"]
    if bad:
        print("cases NOT as expected: " + ", ".join(bad))
        sys.exit(1)
    print(f"all {len(rows)} cases as expected")


if __name__ == "__main__":
    main()
