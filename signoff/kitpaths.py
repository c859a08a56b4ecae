"""Shared by the sign-off wrappers: exit codes, fatal messages, and the kit's scripts found with `nokit:` errors."""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

EXIT_OK, EXIT_FAIL, EXIT_USAGE, EXIT_NOKIT, EXIT_TOOL = 0, 1, 2, 3, 4


def die(code, msg):
    print(msg, file=sys.stderr if code == EXIT_USAGE else sys.stdout)
    sys.exit(code)


def kit_dir():
    """Always ihp-sg13g2 under $PDK_ROOT: $PDK may name another kit (it is sky130A on this machine)."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not kit.is_dir():
        die(EXIT_NOKIT, f"nokit: kit directory {kit} missing (set PDK_ROOT)")
    return kit


def kit_klayout_script(rel):
    """A KLayout script of the kit (e.g. drc/run_drc.py) that runs `klayout -b` with the klayout module."""
    script = kit_dir() / "libs.tech/klayout/tech" / rel
    if not script.is_file():
        die(EXIT_NOKIT, f"nokit: {script} missing")
    if shutil.which("klayout") is None:
        die(EXIT_NOKIT, f"nokit: klayout executable not on PATH ({script.name} calls `klayout -b`)")
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        die(EXIT_NOKIT, f"nokit: python module klayout missing in {sys.executable} (use $PYTHON_EXE)")
    return script


def run_logged(cmd, log, env=None):
    """Print and run a tool with its output to `log`; return (exit code, wall seconds)."""
    print("run:", " ".join(str(c) for c in cmd))
    t0 = time.time()
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env)
    return rc, time.time() - t0


def log_tail(log, n=15):
    """The last n lines of a tool's log, for a failure message."""
    try:
        return "".join(open(log, errors="replace").readlines()[-n:])
    except OSError:
        return f"(no log at {log})\n"
