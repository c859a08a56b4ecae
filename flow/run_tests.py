#!/usr/bin/env python3
"""Run every test script of a folder and fail if any one fails.

    run_tests.py [DIR]          (default: tests/)

Runs each DIR/test_*.py in name order with the Python that runs this script, each to its end (a failure does not
stop the others), prints one line per script (status, exit code, seconds), and exits 1 if any script exited
non-zero or was killed, 0 when all passed. A script that prints nothing and exits 0 passes; one that raises
exits 1 and fails. The status of the stage is that of every script, not of the last one.
"""
import glob
import os
import subprocess
import sys
import time


def main():
    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "tests")
    scripts = sorted(glob.glob(os.path.join(folder, "test_*.py")))
    if not scripts:
        print(f"run_tests: no test_*.py in {folder}")
        return 1
    results = []
    for s in scripts:
        t0 = time.time()
        rc = subprocess.call([sys.executable, s])
        results.append((os.path.basename(s), rc, time.time() - t0))
    failed = [n for n, rc, _ in results if rc != 0]
    print(f"Test scripts in {folder}: {len(results) - len(failed)} of {len(results)} passed")
    for n, rc, dt in results:
        print(f"  {'ok    ' if rc == 0 else 'FAILED'} {n:32s} exit {rc:3d}  {dt:6.1f} s")
    if failed:
        print("run_tests: FAILED " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
