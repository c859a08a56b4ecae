#!/usr/bin/env python3
"""Each reported figure against an independent one: another bench, another method, another reading.

    crosscheck.py --meas MEAS [--meas MEAS ...] [--view extracted] [--corner NOMINAL] [--out OUT]

Inputs are MEAS tables (`view corner bench name value`, written by flow/runner.py, calibrate.py and flow/area.py).
Checks, each with its tolerance (a failure exits 1; the table is printed either way):

  f0/fosc    fr's f0 (zero crossings, DC tail) vs env's f_osc (another bench: 10 cycles at the envelope peak,
             the ramp's top bias) at every corner of the view: within 3 %.
  f0/center  fr's f0 vs the receive centre fitted to the three envelopes (env at fin_lo, fin_c, fin_hi; a
             Gaussian selectivity, i.e. a parabola in ln(envelope) through the three tones): within 1.5 %.
             It ties each envelope to its own tone: a swapped 4.25/4.75 puts the centre on the wrong side of
             fin_c (it cannot tell when f0 sits on fin_c, where a swap changes nothing).
  fm_am      the bench's fmam_db vs 20 log10(env_c / max(env_lo, env_hi)) recomputed here: within 0.01 dB
             (a ratio upside down, or min taken for max, fails).
  gain       env's gain vs the lin bench's 1x envelope over vin vs the mc bench's nominal run (three decks), at
             --corner: all within 0.5 dB of each other.
  current    env's average current (VDD + quench source, last quench period) vs the cur bench's average over
             two whole periods, at --corner: within 2 %.
  area       the GDS bounding box (KLayout) vs the LEF macro SIZE (text): within 0.1 %.
  sch/f0, sch/gain, sch/fm_am
             the schematic view (the pre-layout netlist with the generator's wiring estimate) predicts the
             extracted one at --corner: f0 within 5 % at the same code, gain within 5 dB and FM-to-AM within 3 dB
             each at its own calibrated code. Skipped when the MEAS tables hold no schematic run.

The spec's tones and input amplitude (the block's cond rows) are compared with what the env bench reports.

Trim: where the MEAS tables hold a calibration (bench `calib`, name `trim_code`, written by calibrate.py), every
check reads the runs at the calibrated code (benches `fr_c<code>`, `env_c<code>`, and the diag decks `lin_c<code>`,
`cur_c<code>`, `mc_c<code>`), and the diag decks must report that same code (their MEAS `code`), else the gain and
current checks fail. sch/f0 compares the two views at the extracted view's calibrated code (the schematic's fr run
there); sch/gain and sch/fm_am each view at its own calibrated code. Without a calibration the plain `fr`/`env`
runs are read.
"""
import argparse
import math
import sys

from blockenv import MID_CODE, NOMINAL, binding_corners, cond, read_tsv, write_tsv

TOL = {"f0/fosc": 0.03, "f0/center": 0.015, "fm_am": 0.01, "gain": 0.5, "current": 0.02, "area": 0.001,
       "sch/f0": 0.05, "sch/gain": 5.0, "sch/fm_am": 3.0}
# sch/f0 5 %: the schematic's wiring estimate of the trim bank reads f0 3.5 % low at the same code (the schematic
# calibrates 4 to 6 codes lower); 5 % still catches a factor of 2 and a swapped sign. sch/gain 5 dB: each view at
# its own code, the schematic's with less of the bank switched in, so less of its loss (+4.5 dB at the nominal
# corner); a factor of 2 in the envelope (6 dB) still fails.


def load(paths):
    m = {}
    for p in paths:
        for r in read_tsv(p):
            try:
                m[(r["view"], r["corner"], r["bench"], r["name"])] = float(r["value"])
            except ValueError:
                pass
    return m


def envelope_centre(f, env):
    """Centre of the parabola through (f_i, ln env_i), i = lo, c, hi; None when it is not a peak."""
    (f1, f2, f3), (y1, y2, y3) = f, [math.log(e) for e in env]
    d = (f1 - f2) * (f1 - f3) * (f2 - f3)
    a = (f3 * (y2 - y1) + f2 * (y1 - y3) + f1 * (y3 - y2)) / d
    b = (f3 ** 2 * (y1 - y2) + f2 ** 2 * (y3 - y1) + f1 ** 2 * (y2 - y3)) / d
    return None if a >= 0 else -b / (2 * a)



def cal_code(m, view, corner):
    """The calibrated trim code of view/corner (bench `calib`), or None without a calibration."""
    x = m.get((view, corner, "calib", "trim_code"))
    return None if x is None else int(round(x))


def label(m, view, corner, bench, code=None):
    """The bench label of a view/corner's run at `code`: `<bench>_c<code>` (the calibration and runs at its codes), or the plain
    bench (a run outside the calibration, at its own code)."""
    if code is not None and any(k[:3] == (view, corner, f"{bench}_c{code}") for k in m):
        return f"{bench}_c{code}"
    return bench


def checks(m, view, corner, cond):
    """Rows (check, where, figure, other, difference, tolerance text, ok)."""
    rows = []
    order = binding_corners()
    corners = sorted({k[1] for k in m if k[0] == view and k[3] == "f0_hz" and (k[2] == "fr" or k[2] == "calib")},
                     key=lambda c: (order.index(c) if c in order else len(order), c))
    code_of = {c: cal_code(m, view, c) for c in corners}
    # bench b of corner c: the calibrated code's run where there is a calibration
    g = lambda c, b, n: m.get((view, c, b if code_of.get(c) is None else f"{b}_c{code_of[c]}", n))
    for c in corners:
        f0, fosc = g(c, "fr", "f0_hz"), g(c, "env", "f_osc_hz")
        at = "" if code_of[c] is None else f" (code {code_of[c]})"
        if f0 is None:
            rows.append(("f0/fosc", f"{view}/{c}{at}", "fr f0 missing", "-", "-", "3 %", False))
            continue
        if fosc is None:
            rows.append(("f0/fosc", f"{view}/{c}{at}", f"fr f0 {f0 / 1e9:.4f} GHz", "env f_osc missing", "-", "3 %", False))
        else:
            d = fosc / f0 - 1
            rows.append(("f0/fosc", f"{view}/{c}{at}", f"fr f0 {f0 / 1e9:.4f} GHz", f"env f_osc {fosc / 1e9:.4f} GHz",
                         f"{100 * d:+.2f} %", "3 %", abs(d) <= TOL["f0/fosc"]))
        tones = [g(c, "env", n) for n in ("fin_lo_hz", "fin_c_hz", "fin_hi_hz")]
        envs = [g(c, "env", n) for n in ("env_lo_v", "env_c_v", "env_hi_v")]
        if None in tones + envs:
            rows.append(("f0/center", f"{view}/{c}{at}", "-", "env tones or envelopes missing", "-", "1.5 %", False))
            continue
        spec_tones = [float(cond[k]) * 1e9 for k in ("fin_lo", "fin_c", "fin_hi")]
        if any(abs(t / s - 1) > 1e-9 for t, s in zip(tones, spec_tones)):
            rows.append(("f0/center", f"{view}/{c}{at}", "env tones " + "/".join(f"{t / 1e9:g}" for t in tones),
                         "spec " + "/".join(f"{s / 1e9:g}" for s in spec_tones), "differ", "exact", False))
        fc = envelope_centre(tones, envs)
        if fc is None:
            rows.append(("f0/center", f"{view}/{c}{at}", f"fr f0 {f0 / 1e9:.4f} GHz", "envelopes show no peak", "-", "1.5 %",
                         False))
        else:
            d = fc / f0 - 1
            rows.append(("f0/center", f"{view}/{c}{at}", f"fr f0 {f0 / 1e9:.4f} GHz", f"envelope centre {fc / 1e9:.4f} GHz",
                         f"{100 * d:+.2f} %", "1.5 %", abs(d) <= TOL["f0/center"]))
        lo, ce, hi = envs
        again = 20 * math.log10(ce / max(lo, hi))
        bench = g(c, "env", "fmam_db")
        d = bench - again if bench is not None else float("nan")
        rows.append(("fm_am", f"{view}/{c}{at}", f"env fmam {bench if bench is not None else float('nan'):.3f} dB",
                     f"recomputed {again:.3f} dB", f"{d:+.3f} dB", "0.01 dB", abs(d) <= TOL["fm_am"]))
    vin = float(cond["vin"]) * 1e-6
    # the diag decks (labels <bench>_c<code>) must have run at the code the env figure comes from
    code = code_of.get(corner, cal_code(m, view, corner))
    d_ = lambda b, n: m.get((view, corner, b if code is None else label(m, view, corner, b, code), n))
    off = [f"{b} at code {int(d_(b, 'code'))}" for b in ("lin", "mc", "cur")
           if code is not None and d_(b, "code") is not None and int(d_(b, "code")) != code]
    at = "" if code is None else f" (code {code})"
    gains = {"env": g(corner, "env", "gain_db"), "lin": None, "mc nominal": d_("mc", "gain_db")}
    e_lin = d_("lin", "env_vin_v")
    if e_lin is not None:
        gains["lin"] = 20 * math.log10(e_lin / vin)
    have = {k: v for k, v in gains.items() if v is not None}
    spread = max(have.values()) - min(have.values()) if len(have) == 3 else float("nan")
    bad_code = [o for o in off if not o.startswith("cur")]
    rows.append(("gain", f"{view}/{corner}{at}", " / ".join(f"{k} {v:.2f}" for k, v in have.items()) + " dB",
                 ("missing: " + ", ".join(k for k in gains if k not in have) if len(have) < 3 else "three decks")
                 + ("; " + ", ".join(bad_code) if bad_code else ""),
                 f"{spread:.3f} dB spread", "0.5 dB", len(have) == 3 and spread <= TOL["gain"] and not bad_code))
    ie, ic = g(corner, "env", "itot_a"), d_("cur", "itot_avg_a")
    if ie is None or ic is None:
        rows.append(("current", f"{view}/{corner}{at}", "-", "env or cur current missing", "-", "2 %", False))
    else:
        d = ie / ic - 1
        cur_off = [o for o in off if o.startswith("cur")]
        rows.append(("current", f"{view}/{corner}{at}", f"env {1e3 * ie:.4f} mA (1 period)",
                     f"cur {1e3 * ic:.4f} mA (2 periods)" + ("; " + cur_off[0] if cur_off else ""),
                     f"{100 * d:+.2f} %", "2 %", abs(d) <= TOL["current"] and not cur_off))
    if any(k[0] == "schematic" for k in m):
        # f0: the two views at the same code (the full view's calibrated one): the pre-layout prediction of f0.
        # gain, FM-to-AM: each view at its own calibrated code, as a chip calibrates whatever it is made of.
        code_v, code_s = cal_code(m, view, corner), cal_code(m, "schematic", corner)
        same = lambda v, b: label(m, v, corner, b, MID_CODE if code_v is None else code_v)
        own = lambda v, b: label(m, v, corner, b, code_v if v == view else code_s)
        if code_s is not None and code_v is not None:
            rows.append(("sch/code", f"schematic/{corner}", f"schematic calibrates to code {code_s}",
                         f"{view} to code {code_v}", f"{code_s - code_v:+d} codes", "info", True))
        for check, bench, name, unit in (("sch/f0", "fr", "f0_hz", "%"), ("sch/gain", "env", "gain_db", "dB"),
                                         ("sch/fm_am", "env", "fmam_db", "dB")):
            pick = same if unit == "%" else own
            x, s_ = m.get((view, corner, pick(view, bench), name)), m.get(("schematic", corner, pick("schematic", bench), name))
            if x is None or s_ is None:
                rows.append((check, f"schematic/{corner}", "-", f"{view} or schematic {name} missing", "-", "-", False))
                continue
            if unit == "%":
                d = s_ / x - 1
                rows.append((check, f"schematic/{corner}", f"schematic f0 {s_ / 1e9:.4f} GHz", f"{view} f0 {x / 1e9:.4f} GHz",
                             f"{100 * d:+.2f} %", f"{100 * TOL[check]:g} %", abs(d) <= TOL[check]))
            else:
                d = s_ - x
                rows.append((check, f"schematic/{corner}", f"schematic {name} {s_:.2f} dB", f"{view} {x:.2f} dB",
                             f"{d:+.2f} dB", f"{TOL[check]:g} dB", abs(d) <= TOL[check]))
    ag, al = m.get(("layout", "-", "gds", "area_mm2")), m.get(("layout", "-", "lef", "area_mm2"))
    if ag is None or al is None:
        rows.append(("area", "layout", "-", "GDS or LEF area missing", "-", "0.1 %", False))
    else:
        d = al / ag - 1
        rows.append(("area", "layout", f"GDS bbox {ag:.5f} mm2", f"LEF SIZE {al:.5f} mm2", f"{100 * d:+.3f} %",
                     "0.1 %", abs(d) <= TOL["area"]))
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--meas", action="append", required=True)
    ap.add_argument("--view", default="extracted")
    ap.add_argument("--corner", default=NOMINAL, help="corner of the gain and current checks")
    ap.add_argument("--out")
    a = ap.parse_args()
    try:
        rows = checks(load(a.meas), a.view, a.corner, cond())
    except (OSError, ValueError, KeyError) as e:
        print(f"crosscheck: bad input: {e}", file=sys.stderr)
        return 2
    head = ("check", "where", "figure", "independent", "difference", "tolerance", "result")
    table = [head] + [r[:6] + ("ok" if r[6] else "FAIL",) for r in rows]
    w = [max(len(r[i]) for r in table) for i in range(len(head))]
    print("Cross-check: each figure against an independent bench or method")
    for n, r in enumerate(table):
        print("  " + "  ".join(c.ljust(w[i]) for i, c in enumerate(r)))
        if n == 0:
            print("  " + "  ".join("-" * x for x in w))
    bad = [r for r in rows if not r[6]]
    print(f"cross-check: {len(rows) - len(bad)} of {len(rows)} agree" + (f"; FAILED: {', '.join(r[0] + ' ' + r[1] for r in bad)}" if bad else ""))
    if a.out:
        write_tsv(a.out, ["\t".join(r) for r in [head] + table[1:]])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
