#!/usr/bin/env python3
"""The tank's Q at every trim code (bench qtank), as a table, and the row q_tank at the calibrated code.

    qtank.py --meas build/sim_qtank/meas.tsv --view extracted --corner tt --code N --out build/results_qtank.tsv
"""
import argparse
import sys

import specdb


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--meas", required=True)
    ap.add_argument("--view", default="extracted")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    m = {r["name"]: float(r["value"]) for r in specdb.read_tsv(a.meas)
         if r["view"] == a.view and r["corner"] == a.corner and r["bench"].startswith("qtank")
         and r["name"].startswith("qt_")}
    codes = sorted(int(k[len("qt_q_c"):]) for k in m if k.startswith("qt_q_c"))
    if len(codes) != 32:
        sys.exit(f"qtank: {len(codes)} codes in {a.meas}, expected 32")
    print(f"Tank Q at every trim code ({a.view}, {a.corner}; pair off, differential |Z| peak and its -3 dB width; "
          f"the calibrated code {a.code} marked *):")
    print("  code  f_peak GHz  |Z| Ohm   Q       code  f_peak GHz  |Z| Ohm   Q")
    for i in range(16):
        cells = []
        for c in (i, i + 16):
            cells.append(f"  {c:2d}{'*' if c == a.code else ' '}  {m[f'qt_f_c{c}'] / 1e9:9.4f}  {m[f'qt_z_c{c}']:7.1f}  {m[f'qt_q_c{c}']:6.2f}")
        print("  ".join(cells))
    qs = [m[f"qt_q_c{c}"] for c in codes]
    print(f"  Q from {max(qs):.2f} (code {codes[qs.index(max(qs))]}) to {min(qs):.2f} (code {codes[qs.index(min(qs))]}); "
          f"at the calibrated code {m[f'qt_q_c{a.code}']:.2f}")
    specdb.write_tsv(a.out, ["row\tview\tcorner\tvalue", f"q_tank\t{a.view}\t{a.corner}\t{m[f'qt_q_c{a.code}']:.6g}"])


if __name__ == "__main__":
    main()
