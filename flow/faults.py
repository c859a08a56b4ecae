#!/usr/bin/env python3
"""Plant each of a block's faults through the generator (never by editing files) and check that the flow catches
it, with the just-inside case of each gate beside it.

    faults.py --block B --gen target/release/sro-gen --kpex build/venv/bin/kpex --out build/B/faults [--jobs N]

The cases are the block's blocks/<B>/faults.tsv (case gate expect evidence spec_fault change); the generator must
plant exactly those (sro-gen --block B --list-faults). Every check runs the way the flow runs it and is judged by
its normal exit: DRC by drc.py's zero-errors exit (and the named rule in its report, as evidence), LVS by lvs.py's
match exit, a spec row (gate = the row's name) by the spec table's status of that row on the screening view at the
block's nominal corner, after extraction. A check that cannot judge (a tool's error, a failed simulation, a NaN or
missing figure) is an error, never a caught fault. Prints the table  gate, case, change, expected, got  and writes
OUT/gates.tsv; exits 1 unless every case came out as expected.
"""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks  # noqa: E402
from flow.tables import read_tsv  # noqa: E402

PY = os.environ.get("PYTHON_EXE", "python3")


def sh(cmd, log):
    with open(log, "w") as f:
        return subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)


def lines(log):
    try:
        return [l.rstrip() for l in open(log, errors="replace") if l.strip()]
    except OSError:
        return []


def row_gate(block, d, netlist, row, run_bench=None):
    """A spec row on the screening view at the block's nominal corner, judged by the spec table:
    ('fail' | 'pass' | 'error', evidence). A simulation that fails (non-zero exit), gives no figure or a NaN is an
    error, never a caught fault."""
    bench = block.measures[row][0]
    view = f"screen={netlist}:{block.top}_pex@{block.screen['step']}"
    rc = sh([sys.executable, os.path.join(ROOT, "flow", "runner.py"), "--block", block.name, "--view", view,
             "--corners", block.corner("nominal"), "--benches", bench, "--rows", row, "--jobs", "1",
             "--out", f"{d}/results.tsv", "--sim-dir", f"{d}/sim"]
            + (["--run-bench", run_bench] if run_bench else []), os.path.join(d, "sim.log"))
    if rc != 0:
        return "error", f"simulation failed (exit {rc}): " + " | ".join(lines(os.path.join(d, "sim.log"))[-2:])
    sh([sys.executable, os.path.join(ROOT, "flow", "spec_table.py"), "--block", block.name,
        "--results", f"{d}/results.tsv", "--out-dir", f"{d}/spec"], os.path.join(d, "spec.log"))
    got = [r for r in read_tsv(f"{d}/spec/spec.tsv") if r["row"] == row] if os.path.exists(f"{d}/spec/spec.tsv") else []
    if not got:
        return "error", f"no {row} figure"
    if any(g["value"].lower() == "nan" for g in got):
        return "error", f"the {row} figure is NaN: " + ", ".join(f"{g['view']}/{g['corner']}" for g in got)
    ev = ", ".join(f"{row} {g['view']}/{g['corner']} = {float(g['value']):.2f} vs {g['limit']}: {g['status']}" for g in got)
    return ("fail" if all(g["status"] == "FAIL" for g in got) else "pass"), ev


def plant(block, case, a):
    """(outcome 'pass' | 'fail' | 'error', evidence, seconds)."""
    fault, gate, rule = case["case"], case["gate"], case["evidence"]
    d = os.path.abspath(os.path.join(a.out, f"{gate}_{fault}"))
    os.makedirs(d, exist_ok=True)
    t0 = time.time()
    top = block.top
    gen = [a.gen, "--block", block.name, "--out", d] + ([] if fault == "none" else ["--fault", fault])
    if sh(gen, os.path.join(d, "gen.log")) != 0:
        return "error", "generator failed: " + " | ".join(lines(os.path.join(d, "gen.log"))[-3:]), time.time() - t0
    if gate == "drc":
        log = os.path.join(d, "drc.log")
        rc = sh([PY, os.path.join(ROOT, "signoff/drc.py"), "--gds", f"{d}/{top}.gds", "--top", top,
                 "--run-dir", f"{d}/drc"], log)
        out = lines(log)
        total = next((l for l in out if l.startswith("DRC ")), "no DRC verdict")
        if rc == 0:
            return "pass", total, time.time() - t0
        if rc != 1:
            return "error", f"drc.py exit {rc}: " + " | ".join(out[-3:]), time.time() - t0
        found = [l.strip() for l in out if l.split()[:1] == [rule]] if rule != "-" else []
        if rule != "-" and not found:
            return "error", f"{total}, but no {rule} among them", time.time() - t0
        return "fail", total + (f"; {found[0]}" if found else ""), time.time() - t0
    if gate == "lvs":
        log = os.path.join(d, "lvs.log")
        rc = sh([PY, os.path.join(ROOT, "signoff/lvs.py"), "--gds", f"{d}/{top}.gds", "--cdl", f"{d}/{top}.cdl",
                 "--top", top, "--run-dir", f"{d}/lvs"], log)
        out = lines(log)
        verdict = next((l for l in out if l.startswith("LVS ")), "no LVS verdict")
        reason = next((l.strip() for l in out[out.index(verdict) + 1:] if l.startswith("  ")), "") if verdict in out else ""
        if rc in (0, 1):
            return ("pass" if rc == 0 else "fail"), verdict + (f"; {reason}" if rc == 1 and reason else ""), time.time() - t0
        return "error", f"lvs.py exit {rc}: " + " | ".join(out[-3:]), time.time() - t0
    if gate in block.measures:
        log = os.path.join(d, "pex.log")
        rc = sh([a.pex_python, os.path.join(ROOT, "signoff/pex.py"), "--kpex", a.kpex,
                 "--gds", f"{d}/{top}_pex_in.gds", "--cdl", f"{d}/{top}_pex_in.cdl", "--top", top, "--out-dir", f"{d}/pex",
                 "--out", f"{d}/{top}_pex.spice", "--splice", f"{d}/{top}_spirals.spice", "--reduce", "ticer"], log)
        if rc != 0:
            return "error", "extraction failed: " + " | ".join(lines(log)[-3:]), time.time() - t0
        got, ev = row_gate(block, d, f"{d}/{top}_pex.spice", gate)
        return got, ev, time.time() - t0
    return "error", f"gate {gate} is neither drc, lvs nor a measured spec row of {block.name}", time.time() - t0


def cases_of(block):
    return read_tsv(block.faults_path)


def known_faults(gen, block):
    """The faults the generator plants for the block (sro-gen --block B --list-faults)."""
    p = subprocess.run([gen, "--block", block.name, "--list-faults"], capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit(f"faults.py: {gen} --block {block.name} --list-faults: exit {p.returncode}: {p.stderr.strip()}")
    return [l.strip() for l in p.stdout.splitlines() if l.strip()]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", required=True)
    ap.add_argument("--gen", required=True)
    ap.add_argument("--kpex", required=True)
    ap.add_argument("--pex-python", default=os.path.join(ROOT, "build", "venv", "bin", "python"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args()
    block = blocks.load(a.block)
    cases = cases_of(block)
    planted = sorted(c["case"] for c in cases if c["case"] != "none")
    known = sorted(known_faults(a.gen, block))
    if planted != known:
        sys.exit(f"faults.py: {block.faults_path} lists {planted}, the generator plants {known}")
    os.makedirs(a.out, exist_ok=True)
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        res = list(ex.map(lambda c: plant(block, c, a), cases))
    head = ("gate", "case", "change", "expected", "got", "ok", "time", "evidence")
    rows = []
    for c, (got, ev, dt) in zip(cases, res):
        rows.append((c["gate"].upper(), c["case"], c["change"], c["expect"], got, "yes" if got == c["expect"] else "NO",
                     f"{dt:.0f} s", ev))
    with open(os.path.join(a.out, "gates.tsv"), "w") as f:
        f.write("\t".join(head) + "\n" + "\n".join("\t".join(r) for r in rows) + "\n")
    print(f"Planted faults of {block.name} and just-inside cases (sro-gen --block {block.name} --fault; each check "
          "judged by its normal exit):")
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
