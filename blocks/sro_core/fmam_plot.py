#!/usr/bin/env python3
"""PNG of the envelope gain versus input frequency (fmam_response.py's TSV), with the spec's three tones
marked and the FM-to-AM ratio against its limit.

    fmam_plot.py --tsv RESPONSE.tsv --out OUT.png

The tones (fin_lo, fin_c, fin_hi), the FM-to-AM limit (row fm_am) and the gain limit (row gain) come from the
block's spec.tsv; the corner (with its sections and temperature from flow/corners.tsv), code, view and the cross-check's
verdict from the TSV's '# key<TAB>value' lines. FM-to-AM = gain(fin_c) - max(gain(fin_lo), gain(fin_hi)), as the
env bench defines it. Needs matplotlib (Debian's python3-matplotlib; the Makefile's PLOTPY).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blockenv import bench_params, cond, corners, read_tsv, spec_rows  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_response(path):
    meta = {}
    for line in open(path):
        if line.startswith("#") and "\t" in line:
            k, v = line[1:].strip().split("\t", 1)
            meta[k.strip()] = v.strip()
    rows = read_tsv(path)
    return meta, [(float(r["f_GHz"]), float(r["gain_dB"])) for r in rows]


def spec_limit(row):
    r = spec_rows()[row]
    return r["lim"], r["unit"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tsv", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    meta, pts = read_response(a.tsv)
    if not pts:
        sys.exit(f"fmam_plot: {a.tsv} holds no points")
    bp = bench_params()
    tone = {k: bp[k] / 1e9 for k in ("fin_lo", "fin_c", "fin_hi")}
    g = dict(pts)
    at = {}
    for k, f in tone.items():
        hit = [x for x in g if abs(x - f) < 1e-6]
        if not hit:
            sys.exit(f"fmam_plot: {a.tsv} has no point at {f:g} GHz ({k})")
        at[k] = g[hit[0]]
    fm_lim, _ = spec_limit("fm_am")
    gain_lim, _ = spec_limit("gain")
    fm = at["fin_c"] - max(at["fin_lo"], at["fin_hi"])
    corner = meta.get("corner", "?")
    try:
        legend = corners.legend(corners.corner(corner))
        vdd = corners.corner(corner)["vdd"]       # a run's supply is its corner's
    except ValueError:
        legend, vdd = corner, cond()["vdd"]
    code = meta.get("code", "-")
    view = meta.get("view", "?")

    fig, ax = plt.subplots(figsize=(9, 6.2))
    f = [p[0] for p in pts]
    y = [p[1] for p in pts]
    ax.plot(f, y, "b.-", label=f"envelope gain, {view} view")
    side = max(at["fin_lo"], at["fin_hi"])
    ax.axhline(at["fin_c"] - fm_lim, color="r", ls=":", lw=1.2,
               label=f"FM-to-AM limit: side tones <= gain({tone['fin_c']:g} GHz) - {fm_lim:g} dB")
    ax.axhline(gain_lim, color="k", ls="--", lw=1.0, label=f"gain limit >= {gain_lim:g} dB (at {tone['fin_c']:g} GHz)")
    for k, col in (("fin_lo", "g"), ("fin_c", "m"), ("fin_hi", "g")):
        ax.axvline(tone[k], color=col, lw=0.9, alpha=0.7)
        ax.plot([tone[k]], [at[k]], "o", color=col, ms=7)
        ax.annotate(f"{tone[k]:g} GHz\n{at[k]:.2f} dB", (tone[k], at[k]), textcoords="offset points",
                    xytext={"fin_lo": (-48, 6), "fin_c": (6, 8), "fin_hi": (6, 6)}[k], fontsize=8, color=col)
    for k, v in meta.items():
        if k.startswith("ref_"):
            ax.plot([float(k[4:])], [float(v)], "kx", ms=9)
    if any(k.startswith("ref_") for k in meta):
        ax.plot([], [], "kx", label="the flow's env run (cross-check)")
    status = "pass" if fm >= fm_lim else "FAIL"
    ax.plot([], [], " ", label=f"FM-to-AM = {at['fin_c']:.2f} - {side:.2f} = {fm:.2f} dB "
                               f"(limit >= {fm_lim:g} dB, margin {fm - fm_lim:+.2f} dB: {status})")
    ax.plot([], [], " ", label=f"cross-check vs env run: {meta.get('check', 'n/a')}")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("envelope gain (dB, 20 log10(env / vin))")
    ax.grid(True, alpha=0.3)
    lo = min(min(y), gain_lim, at["fin_c"] - fm_lim)
    ax.set_ylim(lo - 5, max(y) + 6)
    ax.legend(fontsize=7.5, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=2, frameon=False)
    ax.set_title(f"Envelope gain vs input frequency: FM-to-AM {fm:.2f} dB (limit >= {fm_lim:g} dB, {status})\n"
                 f"corner {legend}, trim code {code}, {view} view, vin {bp['vin'] * 1e6:g} uV peak diff., "
                 f"VDD {vdd:g} V" + (f", bench --set {meta['sets']}" if meta.get("sets", "-") != "-" else ""),
                 fontsize=9.5)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out, dpi=110)
    print(f"wrote {a.out}  (FM-to-AM {fm:.2f} dB at {corner}, code {code}; limit {fm_lim:g} dB)")


if __name__ == "__main__":
    main()
