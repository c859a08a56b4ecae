#!/usr/bin/env python3
"""The tank's Q at every trim code (bench qtank), as a table, and the row q_tank at the calibrated code.

    qtank.py --meas SIM_DIR/meas.tsv --view extracted [--corner C] --codes FILE:VIEW --out OUT

The calibrated code (marked in the table, and the row q_tank) is the corner's in the calibration file.
"""
import argparse
import sys

from blockenv import NOMINAL, TOP_CODE, read_tsv, runner, write_tsv


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--meas", required=True)
    ap.add_argument("--view", default="extracted")
    ap.add_argument("--corner", default=NOMINAL)
    ap.add_argument("--codes", required=True, metavar="FILE:VIEW", help="the calibrated codes")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    a.code = runner.code_at(runner.read_codes(a.codes), a.corner)
    m = {r["name"]: float(r["value"]) for r in read_tsv(a.meas)
         if r["view"] == a.view and r["corner"] == a.corner and r["bench"].startswith("qtank")
         and r["name"].startswith("qt_")}
    codes = sorted(int(k[len("qt_q_c"):]) for k in m if k.startswith("qt_q_c"))
    if codes != list(range(TOP_CODE + 1)):
        sys.exit(f"qtank: {len(codes)} codes in {a.meas}, expected 0..{TOP_CODE}")
    print(f"Tank Q at every trim code ({a.view}, {a.corner}; pair off, differential |Z| peak and its -3 dB width; "
          f"the calibrated code {a.code} marked *):")
    print("  code  f_peak GHz  |Z| Ohm   Q       code  f_peak GHz  |Z| Ohm   Q")
    half = (TOP_CODE + 2) // 2
    for i in range(half):
        cells = []
        for c in (i, i + half):
            cells.append(f"  {c:2d}{'*' if c == a.code else ' '}  {m[f'qt_f_c{c}'] / 1e9:9.4f}  {m[f'qt_z_c{c}']:7.1f}  {m[f'qt_q_c{c}']:6.2f}")
        print("  ".join(cells))
    qs = [m[f"qt_q_c{c}"] for c in codes]
    print(f"  Q from {max(qs):.2f} (code {codes[qs.index(max(qs))]}) to {min(qs):.2f} (code {codes[qs.index(min(qs))]}); "
          f"at the calibrated code {m[f'qt_q_c{a.code}']:.2f}")
    write_tsv(a.out, ["row\tview\tcorner\tvalue", f"q_tank\t{a.view}\t{a.corner}\t{m[f'qt_q_c{a.code}']:.6g}"])


if __name__ == "__main__":
    main()
