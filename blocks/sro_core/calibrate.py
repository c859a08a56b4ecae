#!/usr/bin/env python3
"""The trim calibration of sro_core, as a chip applies it: at every view and corner, the trim code whose free-running
f0 (bench fr) is closest to fin_c. The runs go through the flow's bench runner (flow/runner.py run_one).

    calibrate.py --view NAME=NETLIST[:CELL][@STEP] --corners C1,SET --out RESULTS --sim-dir DIR [--codes-out FILE]
                 [--mid-corners C,...] [--no-mid] [--cal-prior R] [--jobs N] [--set name=value] [--run-bench PATH]
    calibrate.py --at-codes FILE:VIEW --view ... --corners ... --out RESULTS --sim-dir DIR [--benches fr,env]

Calibrate: benches/cal.cir predicts f0 for every code in one AC run; fr runs at the predicted code (with
--cal-prior R, the code whose prediction times R is closest to fin_c; else the mid code), the prediction is rescaled
by fr/AC at the nearest measured code, and fr runs at further codes until the two codes that bracket fin_c are both
measured (f0 falls as the code rises), or the end of the range is reached. The measured code nearest fin_c is
chosen (`calibrate()`, a pure function); env runs at that code. The mid code (the declaration's code.mid) is measured
too (fr and env) at --mid-corners (default every corner; --no-mid: nowhere); elsewhere f0_mid is the AC prediction
rescaled by fr/AC at the chosen code. A corner's calibration runs in sequence; corners run in parallel.
Rows: the block's measures (f0, gain, fm_am, i_avg) at the chosen code; trim_code; f0_cal (the chosen f0 against
fin_c, %); trim_up, trim_down, trim_step (the trim's reach and step, trim_span); f0_mid, gain_mid, fm_am_mid.
FILE (--codes-out): `view corner code f0_hz err_pct status case`, the one file of calibrated codes that later stages
read (flow/runner.py --codes).

At codes (--at-codes FILE:VIEW): the benches at each corner's code calibrated on VIEW, no search (the full
extracted view and the schematic at the screening view's codes); rows: the measures, trim_code, and f0_cal (this
view's f0 at that code against fin_c).

meas.tsv (SIM_DIR) holds every MEAS line (bench label <bench>_c<code>), and the calibration's outcome under bench
`calib`. Limits are never held here: the f0_cal row's limit is read from the spec to print pass/FAIL.
Exit 1 if a run fails or lacks a figure, 2 on bad arguments, 3 (nokit) without the kit or ngspice.
"""
import argparse
import concurrent.futures as cf
import math
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from flow import blocks, spec  # noqa: E402
from flow import runner  # noqa: E402
from flow.tables import write_tsv  # noqa: E402

BLOCK = blocks.load("sro_core")
MID_ROWS = ("f0", "gain", "fm_am")     # printed at the mid code too (rows <row>_mid)


# ----------------------------------------------------------------------------------------------------------------
# Calibration logic: pure, no ngspice (tests/test_calibration.py feeds it committed cases).

def calibrate(fac, measure, fin, tol_pct, mid, prior=None):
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
    codes, % of f0, scaled up by fr/AC of the measured steps). The range the spec asks: the corners' spread plus +-5 %
    model uncertainty, so each corner keeps 5 % on either side (spec rows trim_up, trim_down). The rescaled AC sweep understates the reach at the
    range's ends (at the nominal corner 0.73 / 0.50 points against fr at code 0 / the top code: screen.py checks it)."""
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


def cal_tolerance():
    """The f0_cal row's limit (range -t..t, in %): the calibration gate, from the spec."""
    lo, hi = spec.row(BLOCK, "f0_cal")["lim"]
    if lo != -hi:
        raise ValueError("spec row f0_cal: expected a symmetric range -t..t")
    return hi


# ----------------------------------------------------------------------------------------------------------------

def calibrate_corner(view, dut, cell, corner, sim_dir, sets, fin, tol, log, run_bench=runner.RUN_BENCH, mid=True,
                     step=None, prior=None):
    """The calibration of one view/corner, in sequence: cal, fr until the bracket, fr at the mid code, env at the
    chosen code and at the mid code. Returns (records, result or None, failures)."""
    records, failures = [], []
    mid_code, ncodes = BLOCK.code["mid"], BLOCK.code["top"] + 1

    def bench(name, code=None):
        v, c, b, rc, meas, dt, out = runner.run_one(BLOCK, view, dut, cell, corner, name, sim_dir, sets, code=code,
                                                    run_bench=run_bench, step=step)
        records.append((v, c, b, meas, dt))
        log(f"  sim {v:10s} {c:20s} {b:8s} {dt:6.1f} s  {'ok' if rc == 0 else 'FAILED'}")
        if rc != 0:
            if runner.nokit_line(out):
                raise runner.NoKit(runner.nokit_line(out))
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
        m = bench("cal")
        if m is None:
            return records, None, failures
        fac = {k: number(m, f"fac_c{k}", "cal") for k in range(ncodes)}
        frm = {}

        def measure(code):
            mm = bench("fr", code)
            if mm is None:
                raise RuntimeError(f"{view}/{corner}/fr_c{code} failed")
            frm[code] = mm
            return number(mm, "f0_hz", f"fr_c{code}")

        res = calibrate(fac, measure, fin, tol, mid_code, prior=prior)
        res["fac"] = fac
        # the chosen code's fr run: amplitude after the skip (a tank that does not oscillate at iq_dc rings down
        # from the kick, and fr reads the ring's frequency) and the drift of f0 over the window
        res["fr_amp"] = float(frm[res["code"]].get("amp_diff_v", "nan"))
        res["fr_settle_ppm"] = float(frm[res["code"]].get("f0_settle_ppm", "nan"))
        if mid and mid_code not in res["measured"]:
            measure(mid_code)
        for code in sorted({res["code"], mid_code} if mid else {res["code"]}):
            if bench("env", code) is None:
                raise RuntimeError(f"{view}/{corner}/env_c{code} failed")
        return records, res, failures
    except RuntimeError as e:
        failures.append(str(e))
        return records, None, failures


def measures_rows(got, view, corner, code, failed, rows=None, suffix=""):
    """The block's measures of view/corner from its runs at `code`, as result lines."""
    out = []
    for row, (bench, name, scale) in BLOCK.measures.items():
        if rows is not None and row not in rows:
            continue
        try:
            val = float(got[(view, corner, f"{bench}_c{code}")][name]) * scale
        except (KeyError, ValueError):
            failed.append(f"{view}/{corner}/{bench}_c{code}: no {name}")
            val = float("nan")
        out.append(f"{row}{suffix}\t{view}\t{corner}\t{val:.6g}")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--view", action="append", required=True, help="NAME=NETLIST[:CELL][@STEP]")
    ap.add_argument("--corners", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--sim-dir", required=True)
    ap.add_argument("--codes-out", default="", help="the calibrated codes (`view corner code ...`)")
    ap.add_argument("--at-codes", default="", help="FILE:VIEW: run at these codes, no calibration")
    ap.add_argument("--benches", default="fr,env", help="--at-codes: the benches run")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--set", action="append", default=[], help="bench parameter override name=value")
    ap.add_argument("--no-mid", action="store_true", help="no mid-code fr and env runs (no *_mid rows)")
    ap.add_argument("--mid-corners", default="", help="the mid-code fr and env runs only at these corners")
    ap.add_argument("--cal-prior", type=float, default=None, help="the fr/AC ratio the first fr run assumes")
    ap.add_argument("--run-bench", default=runner.RUN_BENCH, help="the one-run program (tests put a stand-in here)")
    a = ap.parse_args()
    try:
        views = [runner.parse_view(v) for v in a.view]
        cs = runner.expand_corners(a.corners)
        codes = runner.read_codes(a.at_codes) if a.at_codes else {}
        code_of = {c: runner.code_at(codes, c) for c in cs} if codes else {}
    except (OSError, ValueError, KeyError) as e:
        ap.error(str(e))
    for name, dut, cell, step in views:
        if not os.path.isfile(dut):
            ap.error(f"--view {name}: no netlist {dut}")
    fin = spec.bench_params(BLOCK)["fin_c"]
    tol = cal_tolerance()
    mid_code = BLOCK.code["mid"]
    mid_list = [c for c in a.mid_corners.split(",") if c]
    mid_at = lambda c: (not a.no_mid) and (not mid_list or c in mid_list)
    results, failed, cal = [], [], {}
    if a.at_codes:
        jobs = [(v, c, b, None, False, code_of[c]) for v in views for c in cs for b in a.benches.split(",")]
        results, failed = runner.run_all(BLOCK, jobs, a.sim_dir, a.set, a.run_bench, a.jobs)
    else:
        t0 = time.time()
        try:
            with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
                futs = {ex.submit(calibrate_corner, v, d, cell, c, a.sim_dir, a.set, fin, tol,
                                  lambda s: print(s, flush=True), a.run_bench, mid_at(c), step, a.cal_prior): (v, c)
                        for v, d, cell, step in views for c in cs}
                for f in cf.as_completed(futs):
                    v, c = futs[f]
                    recs, res, fails = f.result()
                    results += recs
                    failed += fails
                    if res is not None:
                        cal[(v, c)] = res
                        print(report(f"{v}/{c}", res), flush=True)
        except runner.NoKit as e:
            print(e)
            sys.exit(3)
        print(f"  {len(results)} runs on {a.jobs} workers, wall {time.time() - t0:.1f} s, "
              f"ngspice {sum(r[4] for r in results):.1f} s in all")
    got = {(r[0], r[1], r[2]): r[3] for r in results}
    lines = ["row\tview\tcorner\tvalue"]
    meas_lines = runner.meas_table(results)
    code_lines = ["view\tcorner\tcode\tf0_hz\terr_pct\tstatus\tcase"]
    for view, *_ in views:
        for corner in cs:
            if a.at_codes:
                code = code_of[corner]
                lines += measures_rows(got, view, corner, code, failed,
                                       rows=[r for r, m in BLOCK.measures.items() if m[0] in a.benches.split(",")])
                lines.append(f"trim_code\t{view}\t{corner}\t{code}")
                meas_lines.append(f"{view}\t{corner}\tcalib\ttrim_code\t{code}")
                if "fr" in a.benches.split(","):
                    try:
                        f0 = float(got[(view, corner, f"fr_c{code}")]["f0_hz"])
                    except (KeyError, ValueError):
                        f0 = float("nan")
                    lines.append(f"f0_cal\t{view}\t{corner}\t{100 * (f0 / fin - 1):.6g}")
                    meas_lines.append(f"{view}\t{corner}\tcalib\tf0_hz\t{f0:.9g}")
                continue
            res = cal.get((view, corner))
            if res is None:
                failed.append(f"{view}/{corner}: no calibration")
                lines += [f"{row}\t{view}\t{corner}\tnan" for row in BLOCK.measures]
                lines += [f"f0_cal\t{view}\t{corner}\tnan", f"trim_code\t{view}\t{corner}\tnan"]
                continue
            code = res["code"]
            for k, v in (("trim_code", code), ("f0_hz", res["f0"]), ("f0_err_pct", res["err_pct"]),
                         ("fr_runs", len(res["measured"])), ("pass", int(res["status"] == "pass")),
                         ("end_of_range", int(res["case"] in ("end-high", "end-low"))),
                         ("fr_amp_v", res["fr_amp"]), ("fr_settle_ppm", res["fr_settle_ppm"])):
                meas_lines.append(f"{view}\t{corner}\tcalib\t{k}\t{v:.6g}" if isinstance(v, float)
                                  else f"{view}\t{corner}\tcalib\t{k}\t{v}")
            code_lines.append(f"{view}\t{corner}\t{code}\t{res['f0']:.9g}\t{res['err_pct']:.6g}\t{res['status']}"
                              f"\t{res['case']}")
            lines += measures_rows(got, view, corner, code, failed)
            lines.append(f"f0_cal\t{view}\t{corner}\t{res['err_pct']:.6g}")
            lines.append(f"trim_code\t{view}\t{corner}\t{code}")
            for row, val in trim_span(res, fin):
                lines.append(f"{row}\t{view}\t{corner}\t{val:.6g}")
            if a.no_mid:
                continue
            if (view, corner, f"fr_c{mid_code}") not in got:
                # no fr run at the mid code here: the AC prediction rescaled by fr/AC at the chosen code
                lines.append(f"f0_mid\t{view}\t{corner}\t{res['fac'][mid_code] * res['f0'] / res['fac'][code] * 1e-9:.6g}")
                continue
            lines += measures_rows(got, view, corner, mid_code, failed, rows=MID_ROWS if
                                   (view, corner, f"env_c{mid_code}") in got else ["f0"], suffix="_mid")
    if cal:
        print("Calibration (code whose fr f0 is closest to fin_c; gate: spec row f0_cal):")
        for (v, c), res in sorted(cal.items(), key=lambda i: (i[0][0], cs.index(i[0][1]))):
            print(report(f"{v}/{c}", res))
    write_tsv(a.out, lines)
    write_tsv(os.path.join(a.sim_dir, "meas.tsv"), meas_lines)
    if a.codes_out:
        write_tsv(a.codes_out, code_lines)
    runner.exit_on(failed)


if __name__ == "__main__":
    main()
