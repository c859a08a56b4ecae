#!/usr/bin/env python3
"""Without the kit every tool stops at once with a `nokit:` line and a non-zero exit, and no traceback:
PDK_ROOT pointing at an empty folder, and at a folder that holds only a kit named `nokit` (with PDK=nokit).
Tools: the generator, one bench run, the bench runner, the kit check, and each sign-off wrapper."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.environ.get("PYTHON_EXE", "python3")  # the sign-off wrappers need the klayout module
GEN = os.path.join(ROOT, "target", "release", "sro-gen")
PEX_PY = os.path.join(ROOT, "build", "venv", "bin", "python")


def tools(d):
    dummy = os.path.join(d, "in")
    os.makedirs(dummy, exist_ok=True)
    for f in ("x.gds", "x.cdl", "x.spice"):
        open(os.path.join(dummy, f), "w").write(".SUBCKT sro_core VDD VSS\n.ENDS\n")
    g, c, s = (os.path.join(dummy, f) for f in ("x.gds", "x.cdl", "x.spice"))
    yield "sro-gen", [GEN, "--out", os.path.join(d, "views")]
    yield "run_bench.py", [sys.executable, os.path.join(ROOT, "bench/run_bench.py"), "env", "tt", "--workdir",
                           os.path.join(d, "bench")]
    yield "run_benches.py", [sys.executable, os.path.join(ROOT, "scripts/run_benches.py"), "--view", f"x={s}",
                             "--corners", "tt", "--benches", "fr", "--out", os.path.join(d, "r.tsv"), "--sim-dir",
                             os.path.join(d, "sim"), "--jobs", "1"]
    yield "check_kit.sh", ["bash", os.path.join(ROOT, "scripts/check_kit.sh")]
    yield "drc.py", [PY, os.path.join(ROOT, "signoff/drc.py"), "--gds", g, "--top", "sro_core", "--run-dir",
                     os.path.join(d, "drc")]
    yield "lvs.py", [PY, os.path.join(ROOT, "signoff/lvs.py"), "--gds", g, "--cdl", c, "--top", "sro_core",
                     "--run-dir", os.path.join(d, "lvs")]
    pex_py = PEX_PY if os.path.exists(PEX_PY) else sys.executable
    yield "pex.py", [pex_py, os.path.join(ROOT, "signoff/pex.py"), "--kpex", os.path.join(d, "kpex"), "--gds", g,
                     "--cdl", c, "--top", "sro_core", "--out-dir", os.path.join(d, "pex"), "--out",
                     os.path.join(d, "pex.spice")]
    yield "route_lef.py", [sys.executable, os.path.join(ROOT, "signoff/route_lef.py"), "--lef", c, "--top",
                           "sro_core", "--run-dir", os.path.join(d, "route")]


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
            if not os.path.exists(cmd[1] if cmd[0] in (sys.executable, PY, "bash") or cmd[0].endswith("python")
                                  else cmd[0]):
                errors.append(f"{name}: {cmd[1]} missing")
                continue
            p = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=120)
            out = p.stdout + p.stderr
            line = next((l for l in out.splitlines() if l.startswith("nokit:")), None)
            ok = p.returncode != 0 and line is not None and "Traceback" not in out
            table.append((label, name, p.returncode, line or out.strip().splitlines()[-1:] or ["(no output)"]))
            if not ok:
                errors.append(f"{label}: {name} exit {p.returncode}, output: {out.strip()[-300:]}")
        views = os.path.join(run, "views")
        if os.path.isdir(views) and os.listdir(views):
            errors.append(f"{label}: sro-gen left {os.listdir(views)}")
for label, name, rc, line in table:
    print(f"  {label:16s} {name:15s} exit {rc}  {line if isinstance(line, str) else line[0]}")
if errors:
    print("test_nokit: FAILED")
    for e in errors:
        print("  " + e)
    sys.exit(1)
print(f"test_nokit: ok ({len(table)} runs)")
