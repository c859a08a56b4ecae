#!/usr/bin/env python3
"""Route to every signal pin of a macro with OpenROAD, from its LEF alone.

    route_lef.py --lef X.lef --run-dir D [--top sro_core] [--margin 20] [--threads 2]
                 [--layers Metal2-TopMetal2] [--expect-fail]

OpenROAD (`openroad -exit -no_init signoff/route_lef.tcl`) reads the ihp-sg13g2 platform's
technology LEF ($FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef, FLOW_HOME default
/opt/orfs/flow) and the macro's LEF, builds a die with `--margin` um around the macro (placed FIXED
in R0), puts one IO pin per macro signal pin on the nearest die edge (Metal2 on the bottom/top
edges, Metal3 on the left/right ones, tracks from the platform's make_tracks.tcl), and routes one
net per pin: global_route, then detailed_route. The script then checks:
  * the LEF was read whole (no LEFPARS error, the macro is in the database);
  * detailed_route reports 0 violations (its DRC report is D/drc.rpt);
  * every net is routed: its wire shapes join the IO pin and the macro pin (D/wires.tsv).
It prints one line per pin (layer, where it is, result) and the final line
`OpenROAD route <macro>: N nets, V violations`. Every file goes to D (run from there).

--expect-fail inverts the verdict, for the planted old LEF (tests/cases/): exit 0 when the run
fails one of the checks above, 1 when it passes.

Exit codes: 0 pass; 1 a check failed (violations, an unrouted net, the macro discarded, no pin
access); 2 bad arguments; 3 nokit: the kit ($PDK_ROOT/ihp-sg13g2), openroad or the platform LEF
missing; 4 OpenROAD failed otherwise.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from kitpaths import EXIT_FAIL, EXIT_NOKIT, EXIT_OK, EXIT_TOOL, EXIT_USAGE, die, kit_dir, log_tail

HERE = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"


def platform_dir():
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return flow / "platforms" / PLATFORM


def connected(shapes, terms):
    """True when every terminal touches one connected piece of the wire. shapes: (layer, rect, group);
    terms: list of [(layer, rect), ...] per terminal. Touching or overlapping rects on one layer join,
    and so do the boxes of one via (same group)."""
    nodes = [(l, r) for l, r, _ in shapes] + [(l, r) for t in terms for l, r in t]
    parent = list(range(len(nodes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i, j):
        parent[root(i)] = root(j)

    first = {}
    for i, (_, _, g) in enumerate(shapes):
        if g in first:
            join(i, first[g])
        else:
            first[g] = i
    for i in range(len(nodes)):
        li, (a0, b0, a1, b1) = nodes[i]
        for j in range(i + 1, len(nodes)):
            lj, (c0, d0, c1, d1) = nodes[j]
            if li == lj and a0 <= c1 and c0 <= a1 and b0 <= d1 and d0 <= b1:
                join(i, j)
    base = len(shapes)
    roots = []
    for t in terms:
        roots.append({root(base + k) for k in range(len(t))})
        base += len(t)
    if not roots:
        return False
    common = set.intersection(*roots)
    return bool(common) and bool(shapes)


def read_wires(path):
    shapes, terms = defaultdict(list), defaultdict(lambda: defaultdict(list))
    for line in open(path):
        f = line.rstrip("\n").split("\t")
        if f[0] == "W":
            shapes[f[1]].append((f[2], tuple(int(v) for v in f[3:7]), f[7]))
        elif f[0] == "T":
            terms[f[1]][f[2]].append((f[3], tuple(int(v) for v in f[4:8])))
    return shapes, terms


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--top", "--macro", dest="macro", default="sro_core", help="the macro (block) name")
    ap.add_argument("--margin", type=float, default=20.0, help="die margin around the macro, um")
    ap.add_argument("--threads", type=int, default=2)
    ap.add_argument("--layers", default="Metal2-TopMetal2", help="signal routing layers")
    ap.add_argument("--expect-fail", action="store_true", help="pass only if the route check fails (planted old LEF)")
    a = ap.parse_args()

    kit_dir()  # like every tool of the flow: no kit, no run (the platform is the kit's ORFS copy)
    lef = Path(a.lef).resolve()
    if not lef.is_file():
        die(EXIT_USAGE, f"route_lef: no LEF {lef}")
    openroad = shutil.which("openroad")
    if openroad is None:
        die(EXIT_NOKIT, "nokit: openroad not on PATH")
    plat = platform_dir()
    tech_lef = plat / "lef" / "sg13g2_tech.lef"
    if not tech_lef.is_file():
        die(EXIT_NOKIT, f"nokit: platform technology LEF {tech_lef} missing (set FLOW_HOME)")
    tracks = plat / "make_tracks.tcl"

    run = Path(a.run_dir).resolve()
    run.mkdir(parents=True, exist_ok=True)
    for old in ("design.def", "drc.rpt", "routed.odb", "wires.tsv", "openroad.log"):
        (run / old).unlink(missing_ok=True)
    log = run / "openroad.log"
    env = dict(os.environ, RL_TECH_LEF=str(tech_lef), RL_LEF=str(lef), RL_MACRO=a.macro, RL_DIR=str(run),
               RL_MARGIN=str(a.margin), RL_THREADS=str(a.threads), RL_LAYERS=a.layers,
               RL_TRACKS=str(tracks) if tracks.is_file() else "", RL_VLAYER="Metal2", RL_HLAYER="Metal3")
    cmd = [openroad, "-exit", "-no_init", "-no_splash", "-threads", str(a.threads), str(HERE / "route_lef.tcl")]
    print("run:", " ".join(cmd), f"(in {run})")
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=run)
    wall = time.time() - t0
    text = open(log, errors="replace").read()

    failures = []
    for m in re.finditer(r"^\[.*(LEFPARS|ODB-0292).*$", text, re.M):
        failures.append(f"LEF not read: {m.group(0).strip()}")
    failures += [l[len("RL FAIL "):] for l in text.splitlines() if l.startswith("RL FAIL ")]
    for m in re.finditer(r"^\[ERROR (DRT|GRT)-\d+\].*$", text, re.M):
        failures.append(m.group(0).strip())
    drvs = re.search(r"^RL DRVS (\d+)", text, re.M)
    done = "RL DONE" in text.splitlines()

    pins = [l.split() for l in text.splitlines() if l.startswith("RL PIN ")]
    length = {}
    nets_ok = {}
    if done and (run / "wires.tsv").is_file():
        shapes, terms = read_wires(run / "wires.tsv")
        for net, sh in shapes.items():
            # Centre-line length of the wire segments (one shape per group; a via's boxes share a group).
            count = defaultdict(int)
            for _, _, g in sh:
                count[g] += 1
            length[net] = sum(max(r[2] - r[0], r[3] - r[1]) - min(r[2] - r[0], r[3] - r[1])
                              for _, r, g in sh if count[g] == 1) / 1000.0
        for p in pins:
            name = p[2]
            nets_ok[name] = connected(shapes[name], list(terms[name].values())) and len(terms[name]) == 2
        for p in pins:
            if not nets_ok[p[2]]:
                failures.append(f"net {p[2]} is not routed (its wire does not join the IO pin and the macro pin)")
    wl = re.findall(r"Total wire length = ([\d.]+) um", text)
    vias = re.findall(r"Total number of vias = (\d+)", text)

    if pins:
        print(f"{'pin':6} {'layer':10} {'pin rectangle in the macro (um)':34} {'IO pin':16} result")
    margin = a.margin
    for p in pins:
        name, layer, x0, y0, x1, y1, io = p[2], p[3], *map(float, p[4:8]), p[8]
        rect = f"({x0 - margin:.3f}, {y0 - margin:.3f})-({x1 - margin:.3f}, {y1 - margin:.3f})"
        res = (f"routed, {length.get(name, 0):.1f} um" if nets_ok.get(name)
               else ("NOT ROUTED" if done else "not routed (run stopped)"))
        print(f"{name:6} {layer:10} {rect:34} {io[3:]:16} {res}")
    if wl or vias:
        print(f"wire length {wl[-1] if wl else '?'} um, {vias[-1] if vias else '?'} vias, OpenROAD wall time {wall:.1f} s "
              f"(log {log})")
    nviol = int(drvs.group(1)) if drvs else None
    rpt = run / "drc.rpt"
    if nviol is not None and rpt.is_file():
        # detailed_route's count and its DRC report must agree; take the larger.
        nviol = max(nviol, sum(1 for l in open(rpt, errors="replace") if l.startswith("violation type")))
    if nviol:
        failures.append(f"{nviol} routing violations (see {run / 'drc.rpt'})")
    if not done and not failures:
        failures.append(f"OpenROAD stopped (exit {rc}) before the checks:\n{log_tail(log)}")
    nets = len(pins)
    print(f"OpenROAD route {a.macro}: {nets} nets, {nviol if nviol is not None else '?'} violations"
          + ("" if not failures else f", FAILED: {len(failures)} problem(s)"))
    for f in failures:
        print(f"  FAIL: {f}")
    known = bool(failures) and (done or any(not f.startswith("OpenROAD stopped") for f in failures))
    if a.expect_fail:
        if failures and known:
            print(f"route check caught the planted LEF: {failures[0].splitlines()[0]}")
            sys.exit(EXIT_OK)
        if failures:
            die(EXIT_TOOL, "route check: OpenROAD failed for an unrecognised reason, not the planted fault")
        die(EXIT_FAIL, "route check did NOT catch the planted LEF: it routes clean")
    if not failures:
        sys.exit(EXIT_OK)
    sys.exit(EXIT_FAIL if known else EXIT_TOOL)


if __name__ == "__main__":
    main()
