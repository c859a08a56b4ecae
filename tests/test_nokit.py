#!/usr/bin/env python3
"""Without the kit every tool stops at once with a `nokit:` line and a non-zero exit, and no traceback: PDK_ROOT
pointing at an empty folder, and at a folder that holds only a made-up kit named `nokit` (with PDK=nokit).
Tools: the generator (sro-gen --block sro_core), one bench run (flow/bench.py), the bench runner (flow/runner.py),
the block's calibration (blocks/sro_core/calibrate.py), the kit check (flow/check_kit.sh), and each sign-off wrapper
(signoff/drc.py, lvs.py, pex.py, route_lef.py). The generator leaves no view behind. Prints the table of runs;
exit 1 on any failure.

SRO_GEN: the generator to run (default target/release/sro-gen).
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks  # noqa: E402

PY = os.environ.get("PYTHON_EXE", "python3")  # the sign-off wrappers need the klayout module
GEN = os.environ.get("SRO_GEN") or os.path.join(ROOT, "target", "release", "sro-gen")
PEX_PY = os.path.join(ROOT, "build", "venv", "bin", "python")
BLOCK = blocks.load("sro_core")
TOP = BLOCK.top
NOMINAL = BLOCK.corner("nominal")


def tools(d):
    dummy = os.path.join(d, "in")
    os.makedirs(dummy, exist_ok=True)
    for f in ("x.gds", "x.cdl", "x.spice"):
        open(os.path.join(dummy, f), "w").write(f".SUBCKT {TOP} {' '.join(BLOCK.port_names)}\n.ENDS\n")
    g, c, s = (os.path.join(dummy, f) for f in ("x.gds", "x.cdl", "x.spice"))
    yield "sro-gen", [GEN, "--block", BLOCK.name, "--out", os.path.join(d, "views")]
    yield "flow/bench.py", [sys.executable, os.path.join(ROOT, "flow/bench.py"), BLOCK.name, "env", NOMINAL, "--dut", s,
                            "--workdir", os.path.join(d, "bench")]
    yield "flow/runner.py", [sys.executable, os.path.join(ROOT, "flow/runner.py"), "--block", BLOCK.name, "--view",
                             f"x={s}", "--corners", NOMINAL, "--benches", "fr", "--out", os.path.join(d, "r.tsv"),
                             "--sim-dir", os.path.join(d, "sim"), "--jobs", "1"]
    yield "calibrate.py", [sys.executable, os.path.join(ROOT, "blocks/sro_core/calibrate.py"), "--view", f"x={s}",
                           "--corners", NOMINAL, "--codes-out", os.path.join(d, "codes.tsv"), "--out",
                           os.path.join(d, "c.tsv"), "--sim-dir", os.path.join(d, "sim_cal"), "--jobs", "1"]
    yield "check_kit.sh", ["bash", os.path.join(ROOT, "flow/check_kit.sh")]
    yield "drc.py", [PY, os.path.join(ROOT, "signoff/drc.py"), "--gds", g, "--top", TOP, "--run-dir",
                     os.path.join(d, "drc")]
    yield "lvs.py", [PY, os.path.join(ROOT, "signoff/lvs.py"), "--gds", g, "--cdl", c, "--top", TOP,
                     "--run-dir", os.path.join(d, "lvs")]
    pex_py = PEX_PY if os.path.exists(PEX_PY) else sys.executable
    yield "pex.py", [pex_py, os.path.join(ROOT, "signoff/pex.py"), "--kpex", os.path.join(d, "kpex"), "--gds", g,
                     "--cdl", c, "--top", TOP, "--out-dir", os.path.join(d, "pex"), "--out",
                     os.path.join(d, "pex.spice")]
    yield "route_lef.py", [sys.executable, os.path.join(ROOT, "signoff/route_lef.py"), "--lef", c, "--top",
                           TOP, "--run-dir", os.path.join(d, "route")]


errors, table = [], []
with tempfile.TemporaryDirectory() as d:
    empty = os.path.join(d, "empty")
    wrong = os.path.join(d, "wrongkit")
    os.makedirs(empty)
    os.makedirs(os.path.join(wrong, "nokit", "libs.tech"))
    for label, root, pdk in (("empty PDK_ROOT", empty, "ihp-sg13g2"), ("kit named nokit", wrong, "nokit")):
        env = dict(os.environ, PDK_ROOT=root, PDK=pdk)
        env.pop("SG13G2_KIT", None)
        run = os.path.join(d, label.replace(" ", "_"))
        for name, cmd in tools(run):
            prog = cmd[1] if cmd[0] in (sys.executable, PY, "bash") or cmd[0].endswith("python") else cmd[0]
            if not os.path.exists(prog):
                errors.append(f"{name}: {prog} missing")
                table.append((label, name, "-", f"{prog} missing", "NO"))
                continue
            p = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=120)
            out = p.stdout + p.stderr
            line = next((l for l in out.splitlines() if l.startswith("nokit:")), None)
            ok = p.returncode != 0 and line is not None and "Traceback" not in out
            if name == "sro-gen":
                views = os.path.join(run, "views")
                if os.path.isdir(views) and os.listdir(views):
                    ok = False
                    errors.append(f"{label}: sro-gen left {os.listdir(views)}")
            table.append((label, name, str(p.returncode), line or (out.strip().splitlines()[-1:] or ["(no output)"])[0],
                          "yes" if ok else "NO"))
            if not ok:
                errors.append(f"{label}: {name} exit {p.returncode}, output: {out.strip()[-300:]}")
print("Tools without the kit (each must stop with a `nokit:` line, a non-zero exit, no traceback):")
head = ("PDK_ROOT", "tool", "exit", "ok", "first nokit line")
w = [max(len(t[i]) for t in table + [head[:3]]) for i in range(3)]
print("  " + "  ".join(head[i].ljust(w[i]) for i in range(3)) + "  ok   " + head[4])
for t in table:
    print("  " + "  ".join(t[i].ljust(w[i]) for i in range(3)) + f"  {t[4]:3s}  {t[3][:110]}")
if errors:
    print("test_nokit: FAILED")
    for e in errors:
        print("  " + e)
    sys.exit(1)
print(f"test_nokit: ok ({len(table)} runs)")
