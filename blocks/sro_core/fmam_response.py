#!/usr/bin/env python3
"""Envelope gain versus input frequency (the SRO's receive response) from the env bench, and its cross-check
against the flow's own env run.

    fmam_response.py --dut NETLIST --wrap CELL [--code N | --codes FILE:VIEW] [--corner C] [--jobs 2]
                     [--sim-dir DIR] --out OUT (--meas MEAS [--view extracted] [--label C] | --ref G_LO,G_C,G_HI |
                     --no-check) [--fstart 4.0 --fstop 5.0 --fstep 0.05] [--set name=value ...] [--tol 0.1] [--step 5p]

The env bench holds three identical DUT instances, each with its own tone (fin_lo, fin_c, fin_hi). Each run here
carries three points of the sweep (flow/bench.py sro_core env CORNER --set fin_lo=.. --set fin_hi=.. --set fin_c=..
[--set code=N]), one run folder each (SIM_DIR/run_NN), one ngspice thread each, --jobs at once (default 2). The
points of a run go to the instances in the order L, H, A, so the spec's tones fin_lo, fin_c, fin_hi (4.25, 4.5,
4.75 GHz, which the sweep must contain exactly) land in other instances and other runs than in the flow's env
run: each instance is its own circuit, so its envelope does not depend on the grouping, and the three points are
a second measurement of gain_lo_db, gain_db and gain_hi_db. They must agree with the flow's run within --tol dB
(0.1), else exit 1. The reference is read from a meas.tsv (`view corner bench name value`, the env run of VIEW at
LABEL, default the corner; if that run echoes a `code`, it must be --code) or given as --ref (dB at fin_lo, fin_c,
fin_hi). Each run's deck must echo the tones it was given (MEAS fin_*_hz), else exit 1.

Writes OUT: '# key<TAB>value' lines (view, dut, corner, code, check, ref_<tone>) and the table
`f_GHz env_V gain_dB`; SIM_DIR/response_runs.tsv gives each point's run and instance. fmam_plot.py draws it.
Exit 1 on a failed run or a failed check, 2 on bad arguments, 3 (nokit) as flow/bench.py.
"""
import argparse
import concurrent.futures as cf
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from blockenv import BLOCK, NOMINAL, bench_params, corners, read_tsv, runner, warp, write_tsv  # noqa: E402

RUN_BENCH = runner.RUN_BENCH
# instance slot of the env bench: (.param that sets its tone, MEAS envelope, MEAS gain, MEAS tone echo)
SLOTS = {
    "L": ("fin_lo", "env_lo_v", "gain_lo_db", "fin_lo_hz"),
    "H": ("fin_hi", "env_hi_v", "gain_hi_db", "fin_hi_hz"),
    "A": ("fin_c", "env_c_v", "gain_db", "fin_c_hz"),
}
ORDER = ("L", "H", "A")      # the points of a run, in sweep order, go to these instances
TONES = (("fin_lo", "gain_lo_db"), ("fin_c", "gain_db"), ("fin_hi", "gain_hi_db"))


def grid(fstart, fstop, fstep):
    """The sweep in Hz, as integers on a 1 kHz grid (4.25 GHz is exactly 4250000000)."""
    n = int(round((fstop - fstart) / fstep))
    if n < 1 or abs(fstart + n * fstep - fstop) > 1e-9:
        raise ValueError(f"{fstart}..{fstop} GHz is not a whole number of {fstep} GHz steps")
    return [int(round((fstart + k * fstep) * 1e6)) * 1000 for k in range(n + 1)]


def groups(points):
    """Consecutive points, three to a run; a short last run repeats its last point (not reported twice)."""
    out = []
    for i in range(0, len(points), 3):
        g = points[i:i + 3]
        out.append(g + [g[-1]] * (3 - len(g)))
    return out


def run_group(run_bench, dut, wrap, corner, code, k, pts, sim_dir, sets, step=None):
    wd = os.path.abspath(os.path.join(sim_dir, f"run_{k:02d}"))
    h, h_ref = (warp.seconds(step), warp.seconds(runner.reference_step(BLOCK))) if step else (0, 0)
    # a screening run (--step): each tone moved by trap's warping (flow/warp.py), as flow/runner.py does
    tones = [f"{SLOTS[slot][0]}={warp.tone(f, h, h_ref) if step else f:.9g}" for slot, f in zip(ORDER, pts)]
    allsets = tones + ([f"tstep={step}"] if step else []) + ([f"{BLOCK.code['param']}={code}"] if code is not None else []) + list(sets)
    rc, meas, log = runner.run_deck(run_bench, BLOCK.name, "env", corner, dut, wd, wrap, allsets)
    if step:
        for key in ("fin_c_hz", "fin_lo_hz", "fin_hi_hz"):
            if key in meas:
                meas[key] = f"{warp.untone(float(meas[key]), h, h_ref):.9g}"
    return k, pts, rc, meas, log.strip()


def reference_from_meas(path, view, label, code):
    """{tone Hz: gain dB} of the env run of VIEW at LABEL in a meas.tsv; the tones from its own fin_*_hz echo
    (else the spec's)."""
    # the env run: bench `env`, or `env_c<code>` as the runner labels a run at trim code <code>
    benches = ("env",) if code is None else ("env", f"env_c{code}")
    rows = [r for r in read_tsv(path) if r["view"] == view and r["corner"] == label and r["bench"] in benches]
    if not rows:
        raise ValueError(f"{path}: no env run of {view} at {label}")
    m = {}
    for r in rows:
        if r["name"] in m and m[r["name"]] != r["value"]:
            raise ValueError(f"{path}: two env runs of {view} at {label} (give --label or --ref)")
        m[r["name"]] = r["value"]
    if "code" in m and code is not None and int(float(m["code"])) != code:
        raise ValueError(f"{path}: the env run of {view} at {label} is at code {m['code']}, not {code}")
    spec = bench_params()
    ref = {}
    for tone, gname in TONES:
        f = float(m.get(tone + "_hz", spec[tone]))
        ref[int(round(f))] = float(m[gname])
    return ref


def check(resp, ref, tol):
    """resp {Hz: gain dB}, ref {Hz: gain dB}. Returns (lines, failures): each reference tone must be a point of
    the response and agree within tol dB."""
    lines, fails = [], []
    for f, g in sorted(ref.items()):
        hit = [x for x in resp if abs(x - f) < max(1.0, 1e-5 * f)]   # a screening run's echo: ngspice's 6 digits
        if not hit:
            fails.append(f"{f / 1e9:g} GHz is not a point of the response")
            continue
        d = resp[hit[0]] - g
        ok = abs(d) <= tol
        lines.append(f"  {f / 1e9:6.3f} GHz  response {resp[hit[0]]:8.3f} dB  env run {g:8.3f} dB  "
                     f"diff {d:+.3f} dB  tol {tol:g}  {'ok' if ok else 'FAIL'}")
        if not ok:
            fails.append(f"{f / 1e9:g} GHz: response {resp[hit[0]]:.3f} dB vs env run {g:.3f} dB ({d:+.3f} dB, tol {tol:g})")
    return lines, fails


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dut", required=True)
    ap.add_argument("--wrap", default=None)
    ap.add_argument("--code", type=int, default=None, help="trim code (--set code=N); none: no trim")
    ap.add_argument("--codes", default=None, metavar="FILE:VIEW",
                    help="take the code of --corner from the calibration file (flow/runner.py --codes)")
    ap.add_argument("--corner", default=NOMINAL)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--sim-dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--view", default="extracted", help="view name (printed; the meas.tsv view of the reference)")
    ap.add_argument("--meas", default=None, help="meas.tsv of the flow's env run (the reference)")
    ap.add_argument("--label", default=None, help="corner label of the reference run in meas.tsv (default --corner)")
    ap.add_argument("--ref", default=None, help="reference gains G_LO,G_C,G_HI (dB) at fin_lo, fin_c, fin_hi")
    ap.add_argument("--no-check", action="store_true", help="exploration only: no cross-check")
    ap.add_argument("--tol", type=float, default=0.1, help="cross-check tolerance, dB")
    ap.add_argument("--fstart", type=float, default=4.0)
    ap.add_argument("--fstop", type=float, default=5.0)
    ap.add_argument("--fstep", type=float, default=0.05)
    ap.add_argument("--set", action="append", default=[], help="further bench parameter name=value")
    ap.add_argument("--step", default=None, help="screening step (e.g. 5p): tones moved by trap's warping, as the "
                                                 "flow's screening view (flow/warp.py)")
    ap.add_argument("--run-bench", default=RUN_BENCH)
    a = ap.parse_args()
    if sum(x is not None and x is not False for x in (a.meas, a.ref, a.no_check or None)) != 1:
        ap.error("give exactly one of --meas, --ref, --no-check")
    try:
        corners.corner(a.corner)
        pts = grid(a.fstart, a.fstop, a.fstep)
        if a.codes:
            if a.code is not None:
                raise ValueError("--code and --codes exclude each other")
            a.code = runner.code_at(runner.read_codes(a.codes), a.corner)
    except (OSError, ValueError) as e:
        ap.error(str(e))
    if len(pts) < 21:
        ap.error(f"{len(pts)} points: the response needs at least 21")
    spec = bench_params()
    tones = {t: int(round(spec[t])) for t, _ in TONES}
    missing = [f"{f / 1e9:g}" for f in tones.values() if f not in pts]
    if missing:
        ap.error(f"the sweep lacks the spec's tones {', '.join(missing)} GHz")
    ref = None
    try:
        if a.ref:
            g = [float(x) for x in a.ref.split(",")]
            if len(g) != 3:
                raise ValueError("--ref needs three gains")
            ref = {tones[t]: x for (t, _), x in zip(TONES, g)}
        elif a.meas:
            ref = reference_from_meas(a.meas, a.view, a.label or a.corner, a.code)
    except (OSError, ValueError, KeyError) as e:
        print(f"fmam_response: bad reference: {e}", file=sys.stderr)
        sys.exit(2)
    if not os.path.isfile(a.dut):
        ap.error(f"--dut {a.dut}: no such file")

    grp = groups(pts)
    print(f"fmam_response: {len(pts)} points {pts[0] / 1e9:g}..{pts[-1] / 1e9:g} GHz in {len(grp)} env runs at "
          f"{a.corner}, code {a.code if a.code is not None else '-'}, on {a.jobs} workers")
    resp, env, where, fails = {}, {}, {}, []
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = [ex.submit(run_group, a.run_bench, a.dut, a.wrap, a.corner, a.code, k, g, a.sim_dir, a.set, a.step)
                for k, g in enumerate(grp)]
        for fu in cf.as_completed(futs):
            k, g, rc, meas, log = fu.result()
            rt = meas.get("runtime_s", "n/a")
            print(f"  sim run_{k:02d} {' '.join(f'{f / 1e9:.2f}' for f in g)} GHz  {rt} s  {'ok' if rc == 0 else 'FAILED'}")
            if rc != 0:
                if runner.nokit_line(log):
                    print(runner.nokit_line(log))
                    ex.shutdown(cancel_futures=True)
                    sys.exit(3)
                fails.append(f"run_{k:02d}: " + (log.splitlines()[-1] if log else "no output"))
                continue
            for slot, f in zip(ORDER, g):
                _, ename, gname, echo = SLOTS[slot]
                try:
                    fe, e, gd = float(meas[echo]), float(meas[ename]), float(meas[gname])
                except (KeyError, ValueError):
                    fails.append(f"run_{k:02d}: no {ename}/{gname}/{echo}")
                    continue
                # the deck echoes its tone to ngspice's 6 digits (a screening run's moved tone is not a round number)
                if abs(fe - f) > max(1.0, 1e-5 * f):
                    fails.append(f"run_{k:02d} instance {slot}: deck tone {fe:.0f} Hz, asked {f} Hz")
                    continue
                if f in resp:         # the repeated last point of a short run
                    continue
                resp[f], env[f], where[f] = gd, e, (k, slot)

    lines, cfail = ([], []) if ref is None else check(resp, ref, a.tol)
    fails += cfail
    if ref is None:
        verdict = "skipped (--no-check)"
    elif cfail:
        verdict = f"FAIL (tol {a.tol:g} dB)"
    else:
        verdict = f"pass (max |diff| {max(abs(resp[f] - g) for f, g in ref.items()):.3f} dB, tol {a.tol:g} dB)"
    fm = None
    if all(t in resp for t in tones.values()):
        fm = resp[tones["fin_c"]] - max(resp[tones["fin_lo"]], resp[tones["fin_hi"]])
    meta = [("view", a.view), ("dut", os.path.abspath(a.dut) + (f":{a.wrap}" if a.wrap else "")),
            ("corner", a.corner), ("code", "-" if a.code is None else str(a.code)),
            ("sets", " ".join(a.set) or "-"), ("check", verdict)]
    if ref:
        meta += [(f"ref_{f / 1e9:g}", f"{g:.4f}") for f, g in sorted(ref.items())]
    body = [f"# {k}\t{v}" for k, v in meta] + ["f_GHz\tenv_V\tgain_dB"]
    body += [f"{f / 1e9:.3f}\t{env[f]:.6g}\t{resp[f]:.4f}" for f in sorted(resp)]
    write_tsv(a.out, body)
    write_tsv(os.path.join(a.sim_dir, "response_runs.tsv"),
                     ["f_GHz\trun\tinstance"] + [f"{f / 1e9:.3f}\trun_{where[f][0]:02d}\t{where[f][1]}" for f in sorted(resp)])
    print(f"  wrote {a.out} ({len(resp)} points)")
    if fm is not None:
        print(f"  response: gain {resp[tones['fin_c']]:.2f} dB at {tones['fin_c'] / 1e9:g} GHz; FM-to-AM {fm:.2f} dB")
    print(f"Cross-check, response vs the env run ({a.meas or '--ref'}): {verdict}")
    for l in lines:
        print(l)
    if len(resp) != len(pts):
        fails.append(f"{len(pts) - len(resp)} points missing")
    for f in fails:
        print(f"fmam_response: FAIL {f}")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
