#!/usr/bin/env python3
"""PNG of the tank spiral's L and Q versus frequency (model and its lumped network), and on a second panel
the model of the measured reference spiral L6n2 with its measured points.

    spiral_plot.py --dir DIR --fixture tests/fixtures/l6n2_measured.tsv --out DIR/spiral_lq.png

Reads DIR/tank_sweep.tsv and DIR/l6n2_sweep.tsv (written by spiral_check.py through `sro-gen spiral
--sweep`). Needs matplotlib (Debian's python3-matplotlib; CI installs it).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blockenv import read_tsv, write_tsv  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def cols(path):
    rows = read_tsv(path)
    return {k: [float(r[k]) for r in rows] for k in rows[0]}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", required=True)
    ap.add_argument("--fixture", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    tank = cols(os.path.join(a.dir, "tank_sweep.tsv"))
    ref = cols(os.path.join(a.dir, "l6n2_sweep.tsv"))
    meas = read_tsv(a.fixture)
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.6))
    for ax, d, title in [(axes[0], tank, "tank spiral (typical metal, 27 C)"),
                         (axes[1], ref, "reference spiral L6n2: model and silicon")]:
        f = d["f_ghz"]
        ax.plot(f, d["L_diff_nh"], "b-", label="L_diff model")
        ax.plot(f, d["L_diff_lumped_nh"], "b--", label="L_diff lumped network")
        ax.plot(f, d["L_se_nh"], "c-", label="L_se model")
        ax.set_xscale("log")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("L (nH)")
        ax.set_ylim(0, 12)
        ax.grid(True, which="both", alpha=0.3)
        q = ax.twinx()
        q.plot(f, d["Q_diff"], "r-", label="Q_diff model")
        q.plot(f, d["Q_diff_lumped"], "r--", label="Q_diff lumped network")
        q.plot(f, d["Q_se"], "m-", label="Q_se model")
        q.set_ylabel("Q")
        q.set_ylim(0, 30)
        if d is ref:
            for m in meas:
                if m["freq_ghz"] == "-":
                    continue
                fx, v = float(m["freq_ghz"]), float(m["value"])
                if m["quantity"] == "L_diff":
                    ax.plot([fx], [v], "bo", ms=7)
                elif m["quantity"] == "Q_diff":
                    q.plot([fx], [v], "rs", ms=7)
            ax.plot([], [], "bo", label="L_diff silicon")
            ax.plot([], [], "rs", label="Q_diff silicon")
        if d is tank:
            ax.axvline(4.5, color="k", lw=0.8, alpha=0.5)
        h1, l1 = ax.get_legend_handles_labels()
        h2, l2 = q.get_legend_handles_labels()
        ax.legend(h1 + h2, l1 + l2, fontsize=7, loc="upper left")
        ax.set_title(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(a.out, dpi=110)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
