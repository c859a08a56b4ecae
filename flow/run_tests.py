#!/usr/bin/env python3
"""Run every test script of a folder and fail if any one fails.

    run_tests.py [DIR] [--jobs N]          (default: tests/, N = nproc)

Runs each DIR/test_*.py with the Python that runs this script, N at once, each to its end (a failure does not stop
the others); prints each script's output whole, in name order, then one line per script (status, exit code,
seconds), and exits 1 if any script exited non-zero or was killed, 0 when all passed. A script that prints nothing
and exits 0 passes; one that raises exits 1 and fails. The status of the stage is that of every script, not of the
last one.
"""
import argparse
import concurrent.futures as cf
import glob
import os
import subprocess
import sys
import time


def run(path):
    t0 = time.time()
    p = subprocess.run([sys.executable, path], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return os.path.basename(path), p.returncode, time.time() - t0, p.stdout


def main():
    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default=os.path.join(here, "tests"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args()
    scripts = sorted(glob.glob(os.path.join(a.folder, "test_*.py")))
    if not scripts:
        print(f"run_tests: no test_*.py in {a.folder}")
        return 1
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(run, scripts))
    for name, rc, dt, out in results:
        print(f"--- {name}")
        print(out.rstrip("\n"))
    failed = [n for n, rc, _, _ in results if rc != 0]
    print(f"Test scripts in {a.folder}: {len(results) - len(failed)} of {len(results)} passed ({a.jobs} at once)")
    for n, rc, dt, _ in results:
        print(f"  {'ok    ' if rc == 0 else 'FAILED'} {n:32s} exit {rc:3d}  {dt:6.1f} s")
    if failed:
        print("run_tests: FAILED " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
