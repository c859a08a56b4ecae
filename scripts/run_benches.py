#!/usr/bin/env python3
"""Run the SRO benches over views x corners in parallel and write the measured figures.

    run_benches.py --view schematic=build/sro/sro.spice [--view extracted=build/pex/sro_pex.spice:sro_core_pex]
                   --corners tt,ss_wcs_85 --benches fr,env,cur --out build/results_sim.tsv --sim-dir build/sim
    run_benches.py --calibrate --view extracted=build/pex/sro_pex.spice:sro_core_pex [--view-corners schematic=tt]
                   --corners tt,... --out build/results_sim.tsv --sim-dir build/sim

One run folder per ngspice run (SIM_DIR/<view>/<corner>/<bench>, and <bench>_c<code> in --calibrate mode), one
ngspice thread per run, at most `nproc` runs at once (or --jobs). Each bench prints `MEAS name value` lines
(bench/README.md); this script maps them onto the specification rows (no figure typed by hand) and writes
    row  view  corner  value        (GHz, dB, mA, %, code)
plus SIM_DIR/meas.tsv with every MEAS line of every run (bench label `fr_c17` for bench fr at trim code 17; the
calibration's outcome under bench `calib`). Exit 1 if any run fails or lacks a figure; 3 without the kit.

--calibrate: per view and corner, the rule a chip applies: take the trim code whose free-running f0 (bench fr)
is closest to fin_c. bench/cal.cir predicts f0 for all 32 codes in one AC run; fr runs at the predicted code, the
prediction is rescaled by fr/AC at the nearest measured code, and fr runs at further codes until the two codes
that bracket fin_c are both measured (f0 falls as the code rises), or the end of the range is reached (code 0 or
31). The measured code nearest fin_c is chosen (`calibrate()`, a pure function); env runs at that code. The mid
code 16 is measured too (fr and env, for information). Rows: f0, gain, fm_am, i_avg at the chosen code;
trim_code; f0_cal (the chosen f0 against fin_c, %; the spec row holds it to its limit); f0_mid, gain_mid,
fm_am_mid at code 16. A corner's calibration runs in sequence; corners run in parallel. --mid-only VIEW: fr and env
at the mid code alone on that view (the schematic's cross-check against the extracted view's mid-code runs).
Limits are never held here: scripts/spec_table.py holds every figure against spec/spec.tsv (the calibration's
pass/FAIL column reads the f0_cal row's limit from there, to print it).
"""
import argparse
import concurrent.futures as cf
import math
import os
import subprocess
import sys
import time

import specdb
import warp

HERE = os.path.dirname(os.path.abspath(__file__))
RUN_BENCH = os.path.join(HERE, "..", "bench", "run_bench.py")
STIMULUS = os.path.join(HERE, "..", "bench", "stimulus.inc")


def reference_step():
    """The benches' time step (bench/stimulus.inc `.param tstep=`), which a screening view is mapped onto."""
    for line in open(STIMULUS):
        t = line.split()
        if len(t) == 2 and t[0] == ".param" and t[1].startswith("tstep="):
            return t[1].split("=", 1)[1]
    raise ValueError(f"{STIMULUS}: no .param tstep=")


# A view NAME=NETLIST[:CELL]@STEP is a screening view: the same netlist at a coarser fixed step. Trapezoidal
# integration rings a resonator slow by atan(pi f h)/(pi f h) while the sources' sines stay exact, so the input tones
# are moved by the ratio of the two steps' warpings and the free-running frequencies measured at STEP are mapped to
# the reference step (scripts/warp.py). The flow shows the agreement with the full view (scripts/crosscheck.py).
TONES = ("fin_c", "fin_lo", "fin_hi")
FREQS = ("f0_hz", "f_osc_hz")


def screen_sets(step):
    """--set lines of a screening run: the step and the moved tones."""
    h, h_ref = warp.seconds(step), warp.seconds(reference_step())
    tones = specdb.bench_params()
    return [f"tstep={step}"] + [f"{k}={warp.tone(tones[k], h, h_ref):.9g}" for k in TONES]


def screen_meas(meas, step):
    """Map a screening run's free-running frequencies to the reference step, and its tones' echoes back to the
    tones they stand for (raw values kept as *_raw)."""
    h, h_ref = warp.seconds(step), warp.seconds(reference_step())
    spec = specdb.bench_params()
    for k in ("fin_c_hz", "fin_lo_hz", "fin_hi_hz"):
        if k in meas:
            try:
                meas[k + "_raw"] = meas[k]
                f = warp.untone(float(meas[k]), h, h_ref)
                # the deck echoes the moved tone to ngspice's 6 digits: the spec's tone when it is within that
                want = spec[k[:-3]]
                meas[k] = f"{want if abs(f / want - 1) < 1e-5 else f:.9g}"
            except ValueError:
                pass
    for k in FREQS:
        if k in meas:
            try:
                meas[k + "_raw"] = meas[k]
                meas[k] = f"{warp.f0_at_ref(float(meas[k]), h, h_ref):.9g}"
            except ValueError:
                pass
    return meas

# spec row <- (bench, MEAS name, scale to the row's unit)
ROWS = [
    ("f0", "fr", "f0_hz", 1e-9),
    ("gain", "env", "gain_db", 1.0),
    ("fm_am", "env", "fmam_db", 1.0),
    # supply + quench source current of the 4.5 GHz instance, averaged over the last whole quench period
    ("i_avg", "env", "itot_a", 1e3),
]
# --calibrate: the same rows at the mid code (information)
MID_ROWS = [("f0_mid", "fr", "f0_hz", 1e-9), ("gain_mid", "env", "gain_db", 1.0), ("fm_am_mid", "env", "fmam_db", 1.0)]
NCODES = 32
MID_CODE = 16
# The Monte Carlo bench's per-seed figures go to meas.tsv only; scripts/mc_stats.py makes the gain_mc row.


# ----------------------------------------------------------------------------------------------------------------
# Calibration logic: pure, no ngspice (tests/test_calibration.py feeds it committed cases).

def calibrate(fac, measure, fin, tol_pct, mid=MID_CODE, prior=None):
    """Pick the trim code whose measured f0 is closest to fin, as a chip's calibration does.

    fac: {code: predicted f0 in Hz} for every code (bench cal: the small-signal |Z| peak); measure(code) -> the
    measured f0 in Hz (bench fr; called at most once per code). f0 falls as the code rises.
    fr runs first at the mid code (as a chip's search starts); then the prediction
    is rescaled by measured/predicted at the nearest measured code, and the next code measured is the unmeasured
    one whose rescaled prediction is closest to fin, inside the interval the measurements leave open (ties: the
    far end in the search direction, so a trim that does not move goes straight to the end of the range). It
    stops when two adjacent codes bracket fin (f0(c) >= fin > f0(c+1)), or at the end of the range.
    Returns {code, f0, err_pct, status ('pass' | 'FAIL'), case ('bracket' | 'end-high' | 'end-low' |
    'not-monotonic'), notes [...], measured {code: f0} in the order measured}; status FAIL when |err| > tol_pct."""
    codes = sorted(fac)
    first_c, last_c = codes[0], codes[-1]
    measured = {}

    def run(c):
        if c not in measured:
            measured[c] = float(measure(c))
        return measured[c]

    def predict(c):
        n = min(measured, key=lambda m: (abs(m - c), m))
        return fac[c] * measured[n] / fac[n]

    # The first fr: with a prior fr/AC ratio (the small-signal peak sits 1.6 to 3.2 % below the oscillation at the fr
    # bias, 2.5 % on average over the 45 corners), at the code whose scaled prediction is closest to fin; without one,
    # at the mid code, where a chip's search starts too.
    if prior:
        run(min(codes, key=lambda c: (abs(fac[c] * prior - fin), abs(c - mid), c)))
    else:
        run(mid if mid in fac else min(codes, key=lambda c: (abs(fac[c] - fin), abs(c - mid), c)))
    case = None
    for _ in range(len(codes)):
        above = [c for c in measured if measured[c] >= fin]
        below = [c for c in measured if measured[c] < fin]
        a = max(above) if above else None
        b = min(below) if below else None
        if a is not None and b is not None:
            if b == a + 1:
                case = "bracket"
                break
            if b < a:
                case = "not-monotonic"
                break
        if b is None and a == last_c:
            case = "end-high"
            break
        if a is None and b == first_c:
            case = "end-low"
            break
        lo = a + 1 if a is not None else first_c
        hi = b - 1 if b is not None else last_c
        upward = b is None  # no code below fin_c measured yet: search up (ties to the far end)
        cands = [c for c in codes if lo <= c <= hi and c not in measured]
        run(min(cands, key=lambda c: (abs(predict(c) - fin), -c if upward else c)))
    notes = []
    if case == "bracket":
        a = max(c for c in measured if measured[c] >= fin)
        code = min((a, a + 1), key=lambda c: (abs(measured[c] - fin), c))
        notes.append(f"codes {a}/{a + 1} bracket fin_c ({measured[a] / 1e9:.4f} / {measured[a + 1] / 1e9:.4f} GHz)")
    elif case == "end-high":
        code = last_c
        notes.append(f"end of range: f0 above fin_c up to code {last_c}, code {last_c} taken")
    elif case == "end-low":
        code = first_c
        notes.append(f"end of range: f0 below fin_c already at code {first_c}, code {first_c} taken")
    else:
        code = min(measured, key=lambda c: (abs(measured[c] - fin), c))
        notes.append("f0 does not fall monotonically with the code: " + ", ".join(
            f"{c}: {measured[c] / 1e9:.4f}" for c in sorted(measured)) + " GHz; the closest measured code taken")
    rises = [c for c, d in zip(codes[1:], codes) if fac[c] > fac[d]]
    if rises:
        notes.append("the AC prediction rises with the code at " + ",".join(map(str, rises))
                     + ": f0 may not fall monotonically, which the bracket search assumes")
    ms = sorted(measured)
    flat = [(x, y) for x, y in zip(ms, ms[1:]) if abs(measured[x] / measured[y] - 1) < 1e-6]
    if flat:
        notes.append("the trim does not move f0: " + ", ".join(f"codes {x} and {y}" for x, y in flat) + " give the same f0")
    f0 = measured[code]
    err = 100.0 * (f0 / fin - 1.0)
    status = "pass" if abs(err) <= tol_pct else "FAIL"
    if status == "FAIL":
        notes.append(f"no code lands within {tol_pct:g} % of fin_c")
    return {"code": code, "f0": f0, "err_pct": err, "status": status, "case": case, "notes": notes,
            "measured": measured}


def trim_span(res, fin):
    """The trim's reach at a corner, from the AC prediction of every code rescaled by fr/AC at the chosen code:
    trim_up (code 0 above fin_c, %), trim_down (code 31 below fin_c, %), trim_step (largest step between adjacent
    codes, % of f0, scaled up by fr/AC of the measured steps). The issue's range: the corners' spread plus +-5 %
    model uncertainty, so each corner keeps 5 % on either side. The rescaled AC sweep understates the reach at the
    range's ends (at tt 0.73 / 0.50 points against fr at codes 0 / 31: scripts/screen.py checks it)."""
    if not res or "fac" not in res:
        return []
    fac, k = res["fac"], res["f0"] / res["fac"][res["code"]]
    est = [fac[c] * k for c in sorted(fac)]
    # The small-signal steps scaled by the largest ratio of a measured fr step to its AC step (the codes fr ran at
    # next to each other): at tt fr's 15 -> 16 step was 1.09 % where the AC sweep gave 1.01 %.
    meas = res.get("measured", {})
    ratios = [abs(meas[c] / meas[c + 1] - 1) / abs(fac[c] / fac[c + 1] - 1)
              for c in meas if c + 1 in meas and fac[c] != fac[c + 1]]
    step = max(abs(a / b - 1) for a, b in zip(est, est[1:])) * max([1.0] + ratios)
    return [("trim_up", 100 * (est[0] / fin - 1)), ("trim_down", 100 * (1 - est[-1] / fin)), ("trim_step", 100 * step)]


def report(where, r):
    """One line per corner: code, f0, error against fin_c, status, the codes fr ran at, notes."""
    return (f"  cal {where:24s} code {r['code']:2d}  f0 {r['f0'] / 1e9:.4f} GHz  {r['err_pct']:+.3f} %  {r['status']:4s}"
            f"  fr at {','.join(str(c) for c in r['measured'])}"
            + (f"  (fr amplitude {1e3 * r['fr_amp']:.3g} mV, drift {r['fr_settle_ppm']:+.0f} ppm)" if "fr_amp" in r else "")
            + f"  {'; '.join(r['notes'])}")


def cal_tolerance(path=specdb.SPEC):
    """The f0_cal row's limit (range -t..t, in %): the calibration gate, from the spec."""
    row = next(r for r in specdb.load_spec(path)[0] if r["row"] == "f0_cal")
    lo, hi = row["lim"]
    if lo != -hi:
        raise ValueError("spec row f0_cal: expected a symmetric range -t..t")
    return hi


# ----------------------------------------------------------------------------------------------------------------

def run_deck(run_bench, bench, corner, dut, wd, cell=None, sets=(), extra=()):
    """One bench run through bench/run_bench.py in folder `wd`: (exit code, {MEAS name: value}, stdout + stderr).
    The one place that starts a run and reads its MEAS lines (scripts/step_check.py, fmam_response.py use it too)."""
    os.makedirs(wd, exist_ok=True)
    cmd = [sys.executable, run_bench, bench, corner, "--dut", os.path.abspath(dut), "--workdir", wd]
    if cell:
        cmd += ["--wrap", cell]
    for x in sets:
        cmd += ["--set", x]
    p = subprocess.run(cmd + list(extra), capture_output=True, text=True)
    meas = {}
    for line in p.stdout.splitlines():
        tok = line.split()
        if len(tok) == 3 and tok[0] == "MEAS":
            meas[tok[1]] = tok[2]
    return p.returncode, meas, p.stdout + p.stderr


def nokit_line(log):
    """The run's `nokit:` line (the kit or ngspice is missing), or None."""
    return next((l for l in log.splitlines() if l.startswith("nokit:")), None)


def run_one(view, dut, cell, corner, bench, sim_dir, sets, seed=None, rerun=False, xparams="", code=None,
            run_bench=RUN_BENCH, step=None):
    label = corner if seed is None else f"{corner}#{seed}" + ("r" if rerun else "")
    blabel = bench if code is None else f"{bench}_c{code}"
    wd = os.path.abspath(os.path.join(sim_dir, view, label.replace("#", "_seed"), blabel))
    allsets = list(sets) + ([f"code={code}"] if code is not None else []) + (screen_sets(step) if step else [])
    extra = (["--xparams", xparams] if xparams and not cell else []) + (["--seed", str(seed)] if seed is not None else [])
    t0 = time.time()
    rc, meas, log = run_deck(run_bench, bench, corner, dut, wd, cell, allsets, extra)
    if step:
        meas = screen_meas(meas, step)
    return view, label, blabel, rc, meas, time.time() - t0, log


class NoKit(Exception):
    pass


def calibrate_corner(view, dut, cell, corner, sim_dir, sets, xparams, fin, tol, log, run_bench=RUN_BENCH, mid=True,
                     step=None, mid_only=False, prior=None):
    """The calibration of one view/corner, in sequence: cal, fr until the bracket, fr at the mid code, env at the
    chosen code and at the mid code (mid_only: fr and env at the mid code alone, no calibration). Returns (records,
    result or None, failures)."""
    records, failures = [], []

    def bench(name, code=None):
        r = run_one(view, dut, cell, corner, name, sim_dir, sets, xparams=xparams, code=code, run_bench=run_bench,
                    step=step)
        v, c, b, rc, meas, dt, out = r
        records.append((v, c, b, meas, dt))
        log(f"  sim {v:10s} {c:10s} {b:7s} {dt:6.1f} s  {'ok' if rc == 0 else 'FAILED'}")
        if rc != 0:
            if nokit_line(out):
                raise NoKit(nokit_line(out))
            failures.append(f"{v}/{c}/{b}: " + (out.strip().splitlines()[-1] if out.strip() else "no output"))
            return None
        return meas

    def number(meas, name, what):
        try:
            x = float(meas[name])
        except (KeyError, ValueError, TypeError):
            raise RuntimeError(f"{view}/{corner}/{what}: no {name}")
        if math.isnan(x):
            raise RuntimeError(f"{view}/{corner}/{what}: {name} is nan")
        return x

    try:
        if mid_only:
            for b in ("fr", "env"):
                if bench(b, MID_CODE) is None:
                    raise RuntimeError(f"{view}/{corner}/{b}_c{MID_CODE} failed")
            return records, None, failures
        m = bench("cal")
        if m is None:
            return records, None, failures
        fac = {k: number(m, f"fac_c{k}", "cal") for k in range(NCODES)}

        frm = {}

        def measure(code):
            mm = bench("fr", code)
            if mm is None:
                raise RuntimeError(f"{view}/{corner}/fr_c{code} failed")
            frm[code] = mm
            return number(mm, "f0_hz", f"fr_c{code}")

        res = calibrate(fac, measure, fin, tol, prior=prior)
        res["fac"] = fac
        # the chosen code's fr run: amplitude after the skip (a tank that does not oscillate at iq_dc rings down
        # from the kick, and fr reads the ring's frequency) and the drift of f0 over the window
        res["fr_amp"] = float(frm[res["code"]].get("amp_diff_v", "nan"))
        res["fr_settle_ppm"] = float(frm[res["code"]].get("f0_settle_ppm", "nan"))
        if mid and MID_CODE not in res["measured"]:
            measure(MID_CODE)
        for code in sorted({res["code"], MID_CODE} if mid else {res["code"]}):
            if bench("env", code) is None:
                raise RuntimeError(f"{view}/{corner}/env_c{code} failed")
        return records, res, failures
    except RuntimeError as e:
        failures.append(str(e))
        return records, None, failures


def parse_seeds(text):
    """'1-20' or '1,2,3' (or a mix) -> [1, ..., 20]."""
    seeds = []
    for part in (p for p in text.split(",") if p):
        lo, _, hi = part.partition("-")
        seeds += list(range(int(lo), int(hi or lo) + 1))
    return seeds


def trim_from(spec_text):
    """RESULTS:VIEW:CORNER -> the trim_code row of that view and corner (the calibrated code)."""
    path, view, corner = spec_text.rsplit(":", 2)
    for r in specdb.read_tsv(path):
        if r["row"] == "trim_code" and r["view"] == view and r["corner"] == corner:
            v = float(r["value"])
            if math.isnan(v):
                break
            return int(round(v))
    raise ValueError(f"--trim-from {spec_text}: no trim_code of {view}/{corner} in {path}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", action="append", required=True, help="NAME=NETLIST[:CELL]")
    ap.add_argument("--view-corners", action="append", default=[],
                    help="NAME=c1,c2: corners of that view (default: --corners)")
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--benches", default="fr,env,cur")
    ap.add_argument("--calibrate", action="store_true", help="calibrate the trim per view and corner (cal, fr, env)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--sim-dir", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--set", action="append", default=[], help="bench parameter override name=value")
    ap.add_argument("--trim-from", default="", help="RESULTS:VIEW:CORNER: run at the trim code calibrated there "
                                                 "(the trim_code row of a --calibrate run's results)")
    ap.add_argument("--show", default="", help="comma-separated MEAS names to print per run (diagnostics)")
    ap.add_argument("--seeds", default="", help="Monte Carlo seeds, e.g. 1-20 or 1,2,3: one run per seed and corner")
    ap.add_argument("--rerun", default="", help="seeds to run a second time in their own folder (label <corner>#<seed>r), "
                                             "to show that a fixed seed gives a fixed result")
    ap.add_argument("--xparams", default="", help="text after each sro_core instance (parameterised hand netlist only)")
    ap.add_argument("--run-bench", default=RUN_BENCH, help="the one-run script (tests put a stand-in here)")
    ap.add_argument("--mid-only", action="append", default=[], metavar="VIEW",
                    help="--calibrate: on VIEW run fr and env at the mid code only, no calibration (rows *_mid)")
    ap.add_argument("--no-mid", action="store_true", help="--calibrate without the mid-code fr and env runs (no *_mid "
                                                        "rows; about 30 %% of a corner's cost)")
    ap.add_argument("--cal-prior", type=float, default=None, help="--calibrate: the fr/AC ratio the first fr run "
                                                                  "assumes (default: the first fr at the mid code)")
    ap.add_argument("--mid-corners", default="", help="--calibrate: the mid-code fr and env runs only at these corners "
                                                      "(elsewhere f0_mid is the AC prediction rescaled by fr/AC)")
    ap.add_argument("--codes-from", default="", help="RESULTS:VIEW: run each corner at the trim code calibrated there "
                                                     "(the trim_code rows of a --calibrate run)")
    a = ap.parse_args()
    views, steps = [], {}
    for v in a.view:
        if "=" not in v:
            ap.error(f"--view {v}: expected NAME=NETLIST[:CELL][@STEP]")
        name, rest = v.split("=", 1)
        rest, _, step = rest.partition("@")
        dut, _, cell = rest.partition(":")
        if not os.path.isfile(dut):
            ap.error(f"--view {v}: no netlist {dut}")
        if step:
            try:
                warp.seconds(step)
            except ValueError:
                ap.error(f"--view {v}: step {step} is not a time (e.g. 5p)")
            steps[name] = step
        views.append((name, dut, cell or None))
    per_view = {}
    for vc in a.view_corners:
        name, _, cs = vc.partition("=")
        if name not in [v[0] for v in views] or not cs:
            ap.error(f"--view-corners {vc}: expected NAME=c1,c2 for a --view NAME")
        per_view[name] = cs.split(",")
    vcorners = {v: per_view.get(v, a.corners.split(",")) for v, _, _ in views}
    for v in a.mid_only:
        if v not in vcorners:
            ap.error(f"--mid-only {v}: not a --view")
    benches = a.benches.split(",")
    for c in sorted({c for cs in vcorners.values() for c in cs}):
        try:
            specdb.read_corner(c)
        except ValueError as e:
            ap.error(str(e))
    sets = list(a.set)
    if a.trim_from:
        try:
            sets.append(f"code={trim_from(a.trim_from)}")
        except (OSError, ValueError, KeyError) as e:
            ap.error(str(e))
    mid_list = [c for c in a.mid_corners.split(",") if c]
    mid_at = lambda c: (not a.no_mid) and (not mid_list or c in mid_list)
    codes = {}
    if a.codes_from:
        path, _, cview = a.codes_from.rpartition(":")
        try:
            for r in specdb.read_tsv(path):
                if r["row"] == "trim_code" and r["view"] == cview and r["value"] not in ("nan", ""):
                    codes[r["corner"]] = int(round(float(r["value"])))
        except (OSError, ValueError, KeyError) as e:
            ap.error(f"--codes-from {a.codes_from}: {e}")
        lack = [c for cs in vcorners.values() for c in cs if c not in codes]
        if lack:
            ap.error(f"--codes-from {a.codes_from}: no trim_code at {','.join(lack)}")
    seeds = parse_seeds(a.seeds) or [None]
    reruns = parse_seeds(a.rerun)
    if any(r not in seeds for r in reruns):
        ap.error("--rerun seeds must be among --seeds")
    if a.calibrate and (a.seeds or a.rerun):
        ap.error("--calibrate takes no seeds")
    results, failed, cal = [], [], {}
    t0 = time.time()

    if a.calibrate:
        fin = specdb.bench_params()["fin_c"]
        tol = cal_tolerance()
        chains = [(v, d, cell, c) for v, d, cell in views for c in vcorners[v]]
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {ex.submit(calibrate_corner, v, d, cell, c, a.sim_dir, sets, a.xparams, fin, tol,
                              lambda s: print(s, flush=True), a.run_bench, mid_at(c), steps.get(v),
                              v in a.mid_only, a.cal_prior): (v, c)
                    for v, d, cell, c in chains}
            for f in cf.as_completed(futs):
                v, c = futs[f]
                try:
                    recs, res, fails = f.result()
                except NoKit as e:
                    print(e)
                    ex.shutdown(cancel_futures=True)
                    sys.exit(3)
                results += recs
                failed += fails
                if res is not None:
                    cal[(v, c)] = res
                    print(report(f"{v}/{c}", res), flush=True)
        nruns = len(results)
    else:
        jobs = [(v, d, cell, c, b, sd, False) for v, d, cell in views for c in vcorners[v] for b in benches
                for sd in seeds]
        jobs += [(v, d, cell, c, b, sd, True) for v, d, cell in views for c in vcorners[v] for b in benches
                 for sd in reruns]
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = [ex.submit(run_one, v, d, cell, c, b, a.sim_dir, sets, sd, rr, a.xparams, codes.get(c), a.run_bench,
                              steps.get(v))
                    for v, d, cell, c, b, sd, rr in jobs]
            for f in cf.as_completed(futs):
                view, corner, bench, rc, meas, dt, log = f.result()
                results.append((view, corner, bench, meas, dt))
                status = "ok" if rc == 0 else "FAILED"
                print(f"  sim {view:10s} {corner:8s} {bench:4s} {dt:6.1f} s  {status}")
                if rc != 0:
                    if nokit_line(log):
                        print(nokit_line(log))
                        ex.shutdown(cancel_futures=True)
                        sys.exit(3)
                    failed.append(f"{view}/{corner}/{bench}: " + log.strip().splitlines()[-1] if log.strip() else "no output")
        nruns = len(jobs)
    busy = sum(r[4] for r in results)
    print(f"  {nruns} runs on {a.jobs} workers, wall {time.time() - t0:.1f} s, ngspice {busy:.1f} s in all")

    show = [x for x in a.show.split(",") if x]
    if show:
        print("  " + "  ".join(["view/corner/bench".ljust(30)] + [n.ljust(22) for n in show]))
        for view, corner, bench, meas, dt in sorted(results):
            print("  " + "  ".join([f"{view}/{corner}/{bench}".ljust(30)] + [meas.get(n, "n/a").ljust(22) for n in show]))
    lines = ["row\tview\tcorner\tvalue"]
    meas_lines = ["view\tcorner\tbench\tname\tvalue"]
    for view, corner, bench, meas, dt in sorted(results):
        for k, v in sorted(meas.items()):
            meas_lines.append(f"{view}\t{corner}\t{bench}\t{k}\t{v}")
    got = {(r[0], r[1], r[2]): r[3] for r in results}

    def value(view, corner, bench, name, scale):
        try:
            return float(got[(view, corner, bench)][name]) * scale
        except (KeyError, ValueError):
            failed.append(f"{view}/{corner}/{bench}: no {name}")
            return float("nan")

    if a.calibrate:
        for view, _, _ in views:
            for corner in vcorners[view]:
                res = cal.get((view, corner))
                if view in a.mid_only:
                    for row, bench, name, scale in MID_ROWS:
                        val = value(view, corner, f"{bench}_c{MID_CODE}", name, scale)
                        lines.append(f"{row}\t{view}\t{corner}\t{val:.6g}")
                    continue
                if res is None:
                    failed.append(f"{view}/{corner}: no calibration")
                    code = None
                else:
                    code = res["code"]
                    for k, v in (("trim_code", code), ("f0_hz", res["f0"]), ("f0_err_pct", res["err_pct"]),
                                 ("fr_runs", len(res["measured"])), ("pass", int(res["status"] == "pass")),
                                 ("end_of_range", int(res["case"] in ("end-high", "end-low"))),
                                 ("fr_amp_v", res["fr_amp"]), ("fr_settle_ppm", res["fr_settle_ppm"])):
                        meas_lines.append(f"{view}\t{corner}\tcalib\t{k}\t{v:.6g}" if isinstance(v, float)
                                          else f"{view}\t{corner}\tcalib\t{k}\t{v}")
                for row, bench, name, scale in ROWS:
                    val = value(view, corner, f"{bench}_c{code}", name, scale) if code is not None else float("nan")
                    lines.append(f"{row}\t{view}\t{corner}\t{val:.6g}")
                lines.append(f"f0_cal\t{view}\t{corner}\t{res['err_pct'] if res else float('nan'):.6g}")
                lines.append(f"trim_code\t{view}\t{corner}\t{code if code is not None else 'nan'}")
                for row, val in trim_span(res, fin):
                    lines.append(f"{row}\t{view}\t{corner}\t{val:.6g}")
                for row, bench, name, scale in ([] if a.no_mid else MID_ROWS):
                    if res and bench == "fr" and (view, corner, f"fr_c{MID_CODE}") not in got:
                        # no fr run at the mid code here: the AC prediction rescaled by fr/AC at the chosen code
                        val = res["fac"][MID_CODE] * res["f0"] / res["fac"][res["code"]] * scale
                    elif res and (view, corner, f"{bench}_c{MID_CODE}") in got:
                        val = value(view, corner, f"{bench}_c{MID_CODE}", name, scale)
                    else:
                        continue
                    lines.append(f"{row}\t{view}\t{corner}\t{val:.6g}")
        if cal:
            print("Calibration (code whose fr f0 is closest to fin_c; gate: spec row f0_cal):")
            for (v, c), res in sorted(cal.items(), key=lambda i: (i[0][0], vcorners[i[0][0]].index(i[0][1]))):
                print(report(f"{v}/{c}", res))
    else:
        labels = {v: [c if sd is None else f"{c}#{sd}" for c in vcorners[v] for sd in seeds] for v, _, _ in views}
        for view, _, _ in views:
            for corner in labels[view]:
                code = codes.get(corner)
                for row, bench, name, scale in ROWS:
                    if bench not in benches:
                        continue
                    val = value(view, corner, bench if code is None else f"{bench}_c{code}", name, scale)
                    lines.append(f"{row}\t{view}\t{corner}\t{val:.6g}")
                if code is not None:
                    # the code calibrated on another view (--codes-from): this view's f0 there against fin_c
                    lines.append(f"trim_code\t{view}\t{corner}\t{code}")
                    meas_lines.append(f"{view}\t{corner}\tcalib\ttrim_code\t{code}")
                    if "fr" in benches:
                        f0 = value(view, corner, f"fr_c{code}", "f0_hz", 1.0)
                        fin = specdb.bench_params()["fin_c"]
                        lines.append(f"f0_cal\t{view}\t{corner}\t{100 * (f0 / fin - 1):.6g}")
                        meas_lines.append(f"{view}\t{corner}\tcalib\tf0_hz\t{f0:.9g}")
    for path, body in ((a.out, lines), (os.path.join(a.sim_dir, "meas.tsv"), meas_lines)):
        specdb.write_tsv(path, body)
    if failed:
        print("bench failures:")
        for f in failed:
            print("  " + f)
        sys.exit(1)


if __name__ == "__main__":
    main()
