#!/usr/bin/env python3
"""Monte Carlo statistics of the envelope gain over the fixed seeds, and the fixed-seed check.

    mc_stats.py --meas SIM_DIR/meas.tsv [--view extracted] [--corner MC_CORNER] --out OUT

Reads the mc bench's per-seed figures (bench mc or mc_c<code>; labels <corner>#<seed>; a rerun of a seed is
<corner>#<seed>r; the corner is the declaration's Monte Carlo corner by default), prints
every seed, then n, mean, sigma (n - 1), min, max and mean - 3 sigma of gain_db, and the worst signal over the
envelope that mismatch alone grows. Writes the results row `gain_mc <view> <corner> <mean - 3 sigma>` for
the spec row gain_mc. Exit 1 when a rerun seed gave any figure different from its first run (a fixed seed
must give a fixed result), or when fewer than the spec's mc_seeds seeds have a gain.
"""
import argparse
import math
import re
import sys

from blockenv import BLOCK, read_tsv, spec, spec_rows, write_tsv

FIGURES = ("gain_db", "selfstart_db", "sig_over_selfstart_db")


def stats(xs):
    n = len(xs)
    mean = sum(xs) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in xs) / (n - 1)) if n > 1 else float("nan")
    return n, mean, sigma, min(xs), max(xs), mean - 3 * sigma


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--meas", required=True)
    ap.add_argument("--view", default="extracted")
    ap.add_argument("--corner", default=BLOCK.corner("mc"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--seeds", type=int, default=None, help="seeds required (default: the spec's mc_seeds)")
    a = ap.parse_args()
    need = a.seeds if a.seeds is not None else len(spec.mc_seeds(BLOCK))
    runs = {}
    for r in read_tsv(a.meas):
        m = re.fullmatch(re.escape(a.corner) + r"#(\d+)(r?)", r["corner"])
        if r["view"] == a.view and re.fullmatch(r"mc(_c\d+)?", r["bench"]) and m:
            runs.setdefault((int(m.group(1)), m.group(2) == "r"), {})[r["name"]] = r["value"]
    seeds = sorted(s for s, rerun in runs if not rerun)
    problems = []
    print(f"Monte Carlo, {a.view} view, corner {a.corner} ({len(seeds)} fixed seeds): "
          + "gain dB / signal over the mismatch-only envelope dB")
    for i in range(0, len(seeds), 5):
        print("  " + "   ".join(f"#{s:<2d} {float(runs[(s, False)]['gain_db']):6.2f} / "
                                f"{float(runs[(s, False)].get('sig_over_selfstart_db', 'nan')):5.1f}"
                                for s in seeds[i:i + 5]))
    for (s, rerun), first in sorted(runs.items()):
        if not rerun:
            continue
        orig = runs.get((s, False), {})
        diff = [k for k in sorted(set(first) | set(orig)) if k != "runtime_s" and first.get(k) != orig.get(k)]
        print(f"  seed {s} run twice: " + ("identical figures" if not diff else "DIFFERENT " + ", ".join(
            f"{k} {orig.get(k)} vs {first.get(k)}" for k in diff)))
        if diff:
            problems.append(f"seed {s} gave different figures on a rerun: {', '.join(diff)}")
    gains = [float(runs[(s, False)]["gain_db"]) for s in seeds if "gain_db" in runs[(s, False)]]
    gains = [g for g in gains if not math.isnan(g)]
    if len(gains) < need:
        problems.append(f"{len(gains)} seeds with a gain, the spec asks for {need}")
    lim = spec_rows()["gain_mc"]["lim"]
    value = float("nan")
    if len(gains) >= 2:
        n, mean, sigma, lo, hi, m3s = stats(gains)
        value = m3s
        sos = [float(runs[(s, False)]["sig_over_selfstart_db"]) for s in seeds if "sig_over_selfstart_db" in runs[(s, False)]]
        print(f"  gain over {n} seeds: mean {mean:.2f} dB, sigma {sigma:.2f} dB, min {lo:.2f} dB, max {hi:.2f} dB; "
              f"mean - 3 sigma {m3s:.2f} dB against >= {lim:g} dB: {'pass' if m3s >= lim else 'FAIL'} "
              f"({m3s - lim:+.2f} dB)")
        if sos:
            print(f"  signal over the mismatch-only envelope: worst {min(sos):.1f} dB, mean {sum(sos) / len(sos):.1f} dB")
    write_tsv(a.out, ["row\tview\tcorner\tvalue", f"gain_mc\t{a.view}\t{a.corner}\t{value:.6g}"])
    for p in problems:
        print("mc_stats: " + p)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
