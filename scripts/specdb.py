"""The one specification table (spec/spec.tsv) and the one set of corner definitions (bench/corners/*.inc),
read by every script that needs a limit, a bench condition or a corner. Nothing else holds these facts.

spec.tsv columns: row quantity unit kind brief_figure brief_limit limit binding reason
  kind min / max / range (lo..hi): a gated figure; info: printed only;
  cond: a bench condition (supply, input tones, input amplitude, seeds, corner list) whose value is `limit`.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "spec", "spec.tsv")
CORNER_DIR = os.path.join(ROOT, "bench", "corners")


def read_tsv(path):
    """Rows of a TSV file with a header line; '#' lines and blank lines are skipped."""
    with open(path) as f:
        lines = [l.rstrip("\n") for l in f if l.strip() and not l.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty")
    head = lines[0].split("\t")
    rows = []
    for n, l in enumerate(lines[1:], 2):
        cells = l.split("\t")
        if len(cells) != len(head):
            raise ValueError(f"{path}:{n}: {len(cells)} fields, header has {len(head)}")
        rows.append(dict(zip(head, cells)))
    return rows


def write_tsv(path, lines):
    """Write rows (header first) to path through a temporary file and a rename: a reader never sees half a table."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(path + ".tmp", path)


def parse_limit(kind, text):
    if text.strip() == "-":
        return None  # no figure (a row the brief does not name: its limit comes from an issue, in `reason`)
    if kind == "range":
        lo, hi = text.split("..")
        return float(lo), float(hi)
    if kind in ("min", "max"):
        return float(text)
    return None


def load_spec(path=SPEC):
    """(rows, conditions): rows are the gated/info rows with 'lim' and 'brief_lim' parsed and the
    factor-of-2 rule checked; conditions maps a cond row's name to its value text."""
    rows, cond = [], {}
    for r in read_tsv(path):
        if r["kind"] == "cond":
            cond[r["row"]] = r["limit"]
            continue
        r["lim"] = parse_limit(r["kind"], r["limit"])
        r["brief_lim"] = parse_limit(r["kind"], r["brief_limit"])
        if r["lim"] is not None and r["brief_lim"] is not None and r["lim"] != r["brief_lim"]:
            pairs = zip(r["lim"], r["brief_lim"]) if r["kind"] == "range" else [(r["lim"], r["brief_lim"])]
            if any(not (0.5 <= a / b <= 2.0) for a, b in pairs) or r["reason"] in ("", "-"):
                raise ValueError(f"row {r['row']}: limit moved beyond a factor of 2 or without a reason")
        rows.append(r)
    return rows, cond


def conditions(path=SPEC):
    return load_spec(path)[1]


def bench_params(path=SPEC):
    """The spec's bench conditions as ngspice .param lines (SI units): supply, input tones, amplitude."""
    c = conditions(path)
    return {
        "vdd": float(c["vdd"]),
        "fin_c": float(c["fin_c"]) * 1e9,
        "fin_lo": float(c["fin_lo"]) * 1e9,
        "fin_hi": float(c["fin_hi"]) * 1e9,
        "vin": float(c["vin"]) * 1e-6,
    }


def binding_corners(path=SPEC):
    return [c for c in conditions(path)["corners"].split(",") if c]


def mc_seeds(path=SPEC):
    return list(range(1, int(conditions(path)["mc_seeds"]) + 1))


def corner_path(name):
    return os.path.join(CORNER_DIR, name + ".inc")


def read_corner(name):
    """A corner file's facts: the .lib section of each model file, and the .temp. A corner file holds
    exactly one .lib line per model file (MOS, CAP, RES) and one .temp, nothing else but comments."""
    path = corner_path(name)
    if not os.path.isfile(path):
        raise ValueError(f"unknown corner {name} (no {path})")
    libs, temps = {}, []
    for n, line in enumerate(open(path), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".lib" and len(tok) == 3:
            m = re.fullmatch(r"corner(MOSlv|CAP|RES)\.lib", tok[1])
            if not m:
                raise ValueError(f"{path}:{n}: unexpected model file {tok[1]}")
            key = {"MOSlv": "mos", "CAP": "cap", "RES": "res"}[m.group(1)]
            if key in libs:
                raise ValueError(f"{path}:{n}: second .lib for {key}")
            libs[key] = tok[2]
        elif tok[0].lower() == ".temp" and len(tok) == 2:
            temps.append(float(tok[1]))
        else:
            raise ValueError(f"{path}:{n}: a corner file holds only .lib and .temp lines: {s}")
    if sorted(libs) != ["cap", "mos", "res"] or len(temps) != 1:
        raise ValueError(f"{path}: needs one .lib each for MOS, CAP, RES and one .temp")
    return {"name": name, "mos": libs["mos"], "cap": libs["cap"], "res": libs["res"], "temp": temps[0]}


def corner_legend(c):
    """'tt = mos_tt/cap_typ/res_typ 27 C', from the corner file."""
    return f"{c['name']} = {c['mos']}/{c['cap']}/{c['res']} {c['temp']:g} C"


def pvt_tuple(c):
    """The corner as a point of the brief's PVT set (mismatch sections map to their global corner)."""
    strip = lambda s: s.replace("_mismatch", "")
    return strip(c["mos"]), strip(c["cap"]), strip(c["res"]), c["temp"]


def brief_pvt_set(path=SPEC):
    """The brief's PVT set ("across corners"), every combination of the spec's pvt_* rows."""
    c = conditions(path)
    split = lambda k: c[k].split(",")
    return {(m, cap, r, float(t)) for m in split("pvt_mos") for cap in split("pvt_cap") for r in split("pvt_res")
            for t in split("pvt_temp")}


if __name__ == "__main__":
    # For the Makefile: `specdb.py corners` -> tt,ss,ff ; `specdb.py seeds` -> 1-20
    import sys
    what = sys.argv[1] if len(sys.argv) == 2 else ""
    if what == "corners":
        print(",".join(binding_corners()))
    elif what == "seeds":
        print(f"1-{len(mc_seeds())}")
    else:
        sys.exit("usage: specdb.py corners|seeds")
