#!/usr/bin/env python3
"""The corners, temperatures, supplies and tones the benches use are the ones the specification states and the spec
table prints: one place each (flow/corners.tsv for corners, each block's spec.tsv cond rows for conditions, the
block's declaration for the ports, the trim code and the corner sets).

The corner table (flow/corners.tsv):
- the set pvt is exactly pvt_mos x pvt_mim x pvt_res x pvt_temp at the spec's vdd (135 corners, each once), for every
  declared block's conditions, and is the set its declaration's corners.cover names; pvt_res_typ is its res_typ part;
- every corner is named <mos>_<mim>_<res>_<temp> after its content (temp m40 for -40 C; _mm for the Monte Carlo
  corner, which loads the kit's mismatch sections; _<V> such as 1v14 for a supply corner);
- the metal column: res_typ -> typ, res_wcs -> max, res_bcs -> min; the supply corners differ from the nominal
  corner only in vdd; the Monte Carlo corner only in the mismatch sections;
- the declaration's corner names and sets are in the table; a table with a metal corner that does not go with its
  RES section, a corner twice, or a section of the wrong model file is refused.
The decks (flow/bench.py BLOCK BENCH CORNER --dut ... --dry-run): every bench of sro_core at the nominal and the
Monte Carlo corner, and one bench in turn at every other corner of the binding set and at each supply corner:
- the deck includes the corner's own .lib and .temp lines (its corner.inc is flow/corners.py's text: one .lib per
  model file, one .temp) and sets neither itself;
- one .param each of vdd (the corner's supply), fin_c / fin_lo / fin_hi / vin (the spec's values in SI units) and
  corner_temp (the corner's temperature);
- every DUT instance carries the 12 declared ports in the declared order, each on the net its `@DUT` line names;
- the trim sources give back every code 0..top (the bits of `.param code`, default the declared mid code), and the
  decks that step the code (@CODES@, @SETCODE@) list every code and set every bit's source;
- one .param tstep, every tran at that fixed step, trap and klu, each deck's .param nq once above the stimulus, no
  placeholder left;
- PULSE appears once over all sro_core decks and the stimulus: the subcircuit bench_quench.
- A deck whose @DUT line misses a port, names an unknown port, names one twice, or holds a token that is not
  port=net is refused, as is a deck with no @STIM@ line; the ports in another order are written out in the declared
  order (a planted copy of the block folder, CLARQ_BLOCKS_DIR). --wrap connects an extracted cell by port name
  (sub! on the ground port) and refuses a cell that lacks a port.
The spec table prints each corner's legend from the table and the spec's VDD; the Makefile and blocks/sro_core/block.mk
take the corners and the seeds from the declaration and the spec (no corner or set name typed; `make -n` expands
them to the declared ones). Prints the table of cases; exit 1 on any failure.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks, corners, spec  # noqa: E402
from flow.tables import read_tsv  # noqa: E402

BENCH = os.path.join(ROOT, "flow", "bench.py")
BLOCK = blocks.load("sro_core")
COND = spec.load(BLOCK)[1]
NOMINAL = BLOCK.corner("nominal")
MC = BLOCK.corner("mc")
TABLE = corners.table()
METAL = {"res_typ": "typ", "res_wcs": "max", "res_bcs": "min"}    # the spiral model follows the RES section's rsh
LIBS = {"cornerMOSlv.lib": "mos", "cornerCAP.lib": "mim", "cornerRES.lib": "res"}
table = []        # (group, case, expected, got, ok)


def record(group, case, ok, expected="ok", got=None, note=""):
    table.append((group, case, expected, got if got is not None else (expected if ok else "differs"),
                  "yes" if ok else "NO", note))
    return ok


# ---------------------------------------------------------------------------------------------------------------
# The corner table

def short(section):
    return section.replace("_mismatch", "").split("_", 1)[1]


def content_name(c, nominal_vdd):
    t = "m40" if c["temp"] == -40 else f"{c['temp']:g}"
    name = f"{short(c['mos'])}_{short(c['mim'])}_{short(c['res'])}_{t}"
    if "_mismatch" in c["mos"] or "_mismatch" in c["mim"]:
        name += "_mm"
    if c["vdd"] != nominal_vdd:
        name += "_" + f"{c['vdd']:g}".replace(".", "v")
    return name


pvt = corners.corner_set("pvt")
nom = TABLE[NOMINAL]
SINGLE = ("nominal", "mc")        # corner keys that name one corner; every other key names a set
for name in blocks.names():
    b = blocks.load(name)
    cond = spec.load(b)[1]
    # A block that states the PVT set (its pvt_* conditions) covers it; a block held at single corners (primitives)
    # states none and declares no cover set.
    if "pvt_mos" in cond:
        want = {(m, cap, r, float(t), float(cond["vdd"])) for m in cond["pvt_mos"] for cap in cond["pvt_mim"]
                for r in cond["pvt_res"] for t in cond["pvt_temp"]}
        got = [(TABLE[c]["mos"], TABLE[c]["mim"], TABLE[c]["res"], TABLE[c]["temp"], TABLE[c]["vdd"]) for c in pvt]
        record("corner table", f"pvt = {name}'s pvt_mos x pvt_mim x pvt_res x pvt_temp at vdd", set(got) == want
               and len(got) == len(want) == 135, f"{len(want)} points", f"{len(got)} corners, {len(set(got) & want)} of them")
        cover = corners.corner_set(b.corner("cover"))
        record("corner table", f"{name}: corners.cover ({b.corner('cover')}) is the pvt set", cover == pvt)
    else:
        record("corner table", f"{name}: states no PVT set, so declares no cover set", "cover" not in b.corners)
    for key in ("binding", "nominal"):
        record("corner table", f"{name}: declares corners.{key}", key in b.corners)
    for key, val in b.corners.items():
        if key in SINGLE:
            record("corner table", f"{name}: corners.{key} = {val} is a corner of the table", val in TABLE)
            continue
        ok = True
        try:
            corners.corner_set(val)
        except ValueError:
            ok = False
        record("corner table", f"{name}: corners.{key} = {val} is a set of the table", ok)

# The block primitives: held at the nominal corner alone; its rppd spread rows at the kit's two other resistor
# sections, 27 C, typical otherwise, at the spec's supply.
P = blocks.load("primitives")
record("corner table", "primitives: corners.binding is the nominal corner alone",
       corners.corner_set(P.corner("binding")) == [P.corner("nominal")] == [NOMINAL])
rset = corners.corner_set(P.corner("resistor"))
pcond = spec.load(P)[1]
want_r = {("mos_tt", "cap_typ", r, 27.0, float(pcond["vdd"])) for r in ("res_typ", "res_wcs", "res_bcs")}
got_r = {(TABLE[c]["mos"], TABLE[c]["mim"], TABLE[c]["res"], TABLE[c]["temp"], TABLE[c]["vdd"]) for c in rset}
record("corner table", "primitives: corners.resistor = mos_tt/cap_typ x res_typ/wcs/bcs at 27 C and the spec's vdd",
       got_r == want_r and len(rset) == 3, "3 corners", f"{len(rset)}: " + ", ".join(rset))
res_typ = [c for c in pvt if TABLE[c]["res"] == "res_typ"]
record("corner table", "pvt_res_typ = the pvt corners at res_typ", corners.corner_set("pvt_res_typ") == res_typ
       and len(res_typ) == 45, "45", str(len(corners.corner_set("pvt_res_typ"))))
bad_names = [f"{n} (holds {content_name(c, nom['vdd'])})" for n, c in TABLE.items() if n != content_name(c, nom["vdd"])]
record("corner table", "every name is <mos>_<mim>_<res>_<temp>[_mm][_<V>] after its content", not bad_names,
       "none off", ", ".join(bad_names[:4]) or "none off")
record("corner table", f"the nominal corner {NOMINAL} is mos_tt/cap_typ/res_typ 27 C at the spec's vdd",
       (nom["mos"], nom["mim"], nom["res"], nom["temp"], nom["vdd"]) == ("mos_tt", "cap_typ", "res_typ", 27.0,
                                                                       float(COND["vdd"])))
bad_metal = [f"{n}: {c['res']} -> {c['metal']}" for n, c in TABLE.items() if METAL.get(c["res"]) != c["metal"]]
record("corner table", "metal: res_typ -> typ, res_wcs -> max, res_bcs -> min", not bad_metal, "none off",
       ", ".join(bad_metal[:4]) or "none off")
supply = corners.corner_set(BLOCK.corner("supply"))
diff = lambda a, b: sorted(k for k in ("mos", "mim", "res", "temp", "vdd", "metal") if a[k] != b[k])
record("corner table", f"supply corners ({', '.join(supply)}) differ from {NOMINAL} only in vdd",
       len(supply) >= 2 and all(diff(TABLE[c], nom) == ["vdd"] for c in supply),
       "vdd", "; ".join(f"{c}: {diff(TABLE[c], nom)}" for c in supply))
m = TABLE[MC]
record("corner table", f"the Monte Carlo corner {MC} is {NOMINAL} with the mismatch sections",
       (m["mos"], m["mim"], m["res"], m["temp"], m["vdd"]) == (nom["mos"] + "_mismatch", nom["mim"] + "_mismatch",
                                                               nom["res"], nom["temp"], nom["vdd"]) and "mc" in m["sets"])
bad_inc = []
for n, c in TABLE.items():
    lines = [l for l in corners.inc_text(c).splitlines() if not l.startswith("*")]
    libs = {l.split()[1]: l.split()[2] for l in lines if l.startswith(".lib ")}
    temps = [l for l in lines if l.startswith(".temp")]
    if len(lines) != 4 or libs != {f: c[k] for f, k in LIBS.items()} or temps != [f".temp {c['temp']:g}"]:
        bad_inc.append(n)
record("corner table", "every corner's .lib / .temp text: one .lib per model file, one .temp", not bad_inc,
       "none off", ", ".join(bad_inc[:4]) or "none off")
with tempfile.TemporaryDirectory() as d:
    src = open(corners.TABLE).read().splitlines(True)
    head = [i for i, l in enumerate(src) if l.startswith("name\t")][0]
    first = src[head + 1]
    plants = {
        "metal_off": first.replace("\ttyp\tpvt", "\tmax\tpvt", 1),
        "twice": first + first,
        "section_of_another_file": first.replace("\tcap_typ\t", "\tres_typ\t", 1),
        "alike": first,
    }
    for case, row in plants.items():
        path = os.path.join(d, f"{case}.tsv")
        open(path, "w").write("".join(src[:head + 1]) + row)
        try:
            corners.table(path)
            got = "read"
        except corners.CornerError as e:
            got = "refused"
        record("corner table", f"planted table: {case}", got == ("read" if case == "alike" else "refused"),
               "read" if case == "alike" else "refused", got)


# ---------------------------------------------------------------------------------------------------------------
# The decks

def params(deck, k):
    return re.findall(rf"(?m)^\.param\s+{k}\s*=\s*(\S+)\s*$", deck)


def dut_specs(bench_text):
    """{instance: {port: net}} of the bench's `X<name> @DUT port=net ...` lines."""
    out = {}
    for m in re.finditer(r"(?m)^(X\S+)\s+@DUT\b(.*)$", bench_text):
        out[m.group(1)] = dict(t.split("=", 1) for t in m.group(2).split())
    return out


def code_of_sources(deck, code):
    """The code the deck's trim sources give for `code` (the bits of .param code, from the deck's own expressions)."""
    vdd = float(params(deck, "vdd")[0])
    got = 0
    for k, net in enumerate(BLOCK.code["bus_ports"]):
        src = re.findall(rf"(?m)^V{net}\s+{net}\s+0\s+\{{vdd\*b{k}\}}\s*$", deck)
        expr = params(deck, f"b{k}")
        if len(src) != 1 or len(expr) != 1:
            return None
        v = vdd * eval(expr[0].strip("{}").replace("floor", "math.floor"), {"math": math, BLOCK.code["param"]: code})
        if abs(v - vdd) < 1e-9:
            got += 2 ** k
        elif abs(v) > 1e-9:
            return None
    return got


def setcode_gives(deck, code):
    """The code the @SETCODE@ lines set for foreach variable k = code: each bit's `let` and its `alter` source."""
    vdd = 1.0
    got = 0
    for k, net in enumerate(BLOCK.code["bus_ports"]):
        let = re.findall(rf"(?m)^\s*let vb{k} = vdd_v\*\((.*)\)\s*$", deck)
        alter = re.findall(rf"(?m)^\s*alter @v{net}\[dc\] = \$&vb{k}\s*$", deck)
        if len(let) != 1 or len(alter) != 1 or not re.search(rf"(?mi)^V{net}\s", deck):
            return None
        if eval(let[0].replace("$k", str(code)).replace("floor", "math.floor"), {"math": math}) * vdd:
            got += 2 ** k
    return got


benches = list(BLOCK.benches)
record("decks", "every declared bench has a deck", not BLOCK.missing_benches(), "none missing",
       " ".join(BLOCK.missing_benches()) or "none missing")
binding = corners.corner_set(BLOCK.corner("binding"))
others = [c for c in binding if c != NOMINAL] + [c for c in supply]
runs = [(b, c) for c in (NOMINAL, MC) for b in benches]
runs += [(benches[i % len(benches)], c) for i, c in enumerate(others)]
bp = spec.bench_params(BLOCK)
stim_src = open(BLOCK.stimulus_path).read()
problems = {}      # check -> [where]


def fail(check, where):
    problems.setdefault(check, []).append(where)


with tempfile.TemporaryDirectory() as d:
    dut = os.path.join(d, "dut.spice")
    open(dut, "w").write(f".subckt {BLOCK.top} {' '.join(BLOCK.port_names)}\n.ends {BLOCK.top}\n")
    for b, c in runs:
        wd = os.path.join(d, f"{b}_{c}")
        p = subprocess.run([sys.executable, BENCH, BLOCK.name, b, c, "--dut", dut, "--workdir", wd, "--dry-run"],
                           capture_output=True, text=True)
        where = f"{b}/{c}"
        if p.returncode != 0:
            fail("dry run exits 0", f"{where}: {p.stderr.strip() or p.stdout.strip()}")
            continue
        deck = open(os.path.join(wd, "deck.cir")).read()
        cn = TABLE[c]
        inc = re.findall(r"(?m)^\.include\s+(\S+)$", deck)
        cinc = os.path.join(wd, "corner.inc")
        if cinc not in inc or not os.path.isfile(cinc) or open(cinc).read() != corners.inc_text(cn):
            fail("the corner's .lib/.temp lines included (corner.inc)", where)
        if re.search(r"(?mi)^\.(temp|lib)\b", deck):
            fail("no .temp / .lib of the deck's own", where)
        vdd = params(deck, "vdd")
        if len(vdd) != 1 or abs(float(vdd[0]) - cn["vdd"]) > 1e-12:
            fail(".param vdd once, the corner's supply", f"{where}: {vdd} vs {cn['vdd']:g}")
        for k in ("fin_c", "fin_lo", "fin_hi", "vin"):
            v = params(deck, k)
            if len(v) != 1 or abs(float(v[0]) / bp[k] - 1) > 1e-9:
                fail(".param fin_c/fin_lo/fin_hi/vin once, the spec's values", f"{where}: {k} {v} vs {bp[k]:g}")
        ct = params(deck, "corner_temp")
        if ct != [f"{cn['temp']:g}"]:
            fail(".param corner_temp once, the corner's temperature", f"{where}: {ct} vs {cn['temp']:g}")
        want = dut_specs(open(BLOCK.bench_path(b)).read())
        xs = {m.group(1): m.group(2).split() for m in re.finditer(rf"(?m)^(X\S+)\s+(.*)\s+{BLOCK.top}\s*$", deck)}
        if not want or sorted(xs) != sorted(want) or any(
                xs[x] != [want[x].get(p) for p in BLOCK.port_names] for x in want):
            fail("every DUT instance: the declared ports in order, on its @DUT nets", where)
        if "PULSE" in deck.upper() and deck.upper().count("PULSE(") != 1:
            fail("PULSE once (bench_quench)", where)
        left = [l for l in deck.splitlines() if not l.startswith("*") and re.search(r"@[A-Z]+@", l)]
        if left:
            fail("no placeholder left", f"{where}: {left[0]}")
        if c != NOMINAL:
            continue
        # at the nominal corner: the trim code, the step, the options, the quench periods
        if params(deck, BLOCK.code["param"]) != [str(BLOCK.code["mid"])]:
            fail(f".param {BLOCK.code['param']} once, the mid code", f"{where}: {params(deck, BLOCK.code['param'])}")
        wrong = [k for k in range(BLOCK.code["top"] + 1) if code_of_sources(deck, k) != k]
        if wrong:
            fail("the trim sources give back every code", f"{where}: codes {wrong[:5]}")
        if "foreach k" in deck:
            fe = re.findall(r"(?m)^foreach k (.*)$", deck)
            if fe != [" ".join(str(k) for k in range(BLOCK.code["top"] + 1))]:
                fail("@CODES@ lists every code", f"{where}: {fe}")
            wrong = [k for k in range(BLOCK.code["top"] + 1) if setcode_gives(deck, k) != k]
            if wrong:
                fail("@SETCODE@ sets every code", f"{where}: codes {wrong[:5]}")
        if len(params(deck, "tstep")) != 1:
            fail(".param tstep once", where)
        trans = re.findall(r"(?m)^\s*tran\s+(.*)$", deck)
        if not all(re.fullmatch(r"\$&tstep\s+\S+\s+0\s+\$&tstep", t.strip()) for t in trans):
            fail("every tran at the fixed step tstep", f"{where}: {trans}")
        if not trans and not re.search(r"(?m)^\s*ac\s+lin\b", deck):
            fail("a tran (or the AC sweep of a code-stepping deck)", where)
        opts = re.findall(r"(?mi)^\.options\s+(.*)$", deck)
        if not any("klu" in o.split() and "method=trap" in o.split() for o in opts):
            fail("trap and klu", f"{where}: {opts}")
        nq = params(deck, "nq")
        if len(nq) != 1 or deck.index(".param nq") > deck.index("* conditions:"):
            fail(".param nq once above the stimulus", f"{where}: {nq}")
checks = [
    "dry run exits 0", "the corner's .lib/.temp lines included (corner.inc)", "no .temp / .lib of the deck's own",
    ".param vdd once, the corner's supply", ".param fin_c/fin_lo/fin_hi/vin once, the spec's values",
    ".param corner_temp once, the corner's temperature", "every DUT instance: the declared ports in order, on its @DUT nets",
    "PULSE once (bench_quench)", "no placeholder left", f".param {BLOCK.code['param']} once, the mid code",
    "the trim sources give back every code", "@CODES@ lists every code", "@SETCODE@ sets every code",
    ".param tstep once", "every tran at the fixed step tstep", "a tran (or the AC sweep of a code-stepping deck)",
    "trap and klu", ".param nq once above the stimulus"]
for ch in checks + [k for k in problems if k not in checks]:
    bad = problems.get(ch, [])
    record("decks", ch, not bad, f"{len(runs)} decks" if ch in checks[:9] else f"{len(benches)} decks at {NOMINAL}",
           "ok" if not bad else f"{len(bad)} off", "; ".join(bad[:3]))
record("decks", f"{len(runs)} decks: every bench at {NOMINAL} and {MC}, one in turn at every other binding and supply corner",
       len(runs) == 2 * len(benches) + len(binding) - 1 + len(supply))
texts = {os.path.basename(p): open(p).read() for p in [BLOCK.bench_path(b) for b in benches] + [BLOCK.stimulus_path]}
pulses = {f: len(re.findall(r"(?i)\bPULSE\s*\(", t)) for f, t in texts.items()}
sub = re.search(r"(?ms)^\.subckt\s+bench_quench\b.*?^\.ends\s+bench_quench\b", stim_src)
record("decks", "PULSE once over every deck and the stimulus: the subcircuit bench_quench",
       sum(pulses.values()) == 1 and pulses.get("stimulus.inc") == 1 and sub is not None and "PULSE" in sub.group(0).upper(),
       "1 (stimulus.inc)", ", ".join(f"{f} {n}" for f, n in pulses.items() if n) or "0")

# refused decks (a planted copy of the block folder)
with tempfile.TemporaryDirectory() as d:
    planted = os.path.join(d, "blocks")
    shutil.copytree(BLOCK.folder, os.path.join(planted, BLOCK.name), ignore=shutil.ignore_patterns("__pycache__"))
    env = dict(os.environ, CLARQ_BLOCKS_DIR=planted)
    fr = open(BLOCK.bench_path("fr")).read()
    line = re.search(r"(?m)^X1 @DUT .*$", fr).group(0)
    conn = dict(t.split("=", 1) for t in line.split()[2:])
    body = lambda c: "X1 @DUT " + " ".join(f"{k}={v}" for k, v in c)
    items = list(conn.items())
    cases = [
        ("missing_port", body([kv for kv in items if kv[0] != "q"]), "refused", "ports q not connected"),
        ("unknown_port", body(items + [("qq", "q")]), "refused", "qq is not a port"),
        ("port_twice", body(items + [("q", "q2")]), "refused", "port q named twice"),
        ("not_port_net", body(items) + " q", "refused", "is not port=net"),
        ("reordered", body(list(reversed(items))), "written", ""),
        ("no_stim", None, "refused", "no @STIM@ line"),
    ]
    dut = os.path.join(d, "dut.spice")
    open(dut, "w").write(f".subckt {BLOCK.top} {' '.join(BLOCK.port_names)}\n.ends\n")
    for case, new, expect, msg in cases:
        deck = fr.replace(line, new) if new is not None else fr.replace("@STIM@\n", "")
        open(os.path.join(planted, BLOCK.name, "benches", f"t_{case}.cir"), "w").write(deck)
        wd = os.path.join(d, case)
        p = subprocess.run([sys.executable, BENCH, BLOCK.name, f"t_{case}", NOMINAL, "--dut", dut, "--workdir", wd,
                            "--dry-run"], capture_output=True, text=True, env=env)
        if p.returncode == 0:
            out = open(os.path.join(wd, "deck.cir")).read()
            x = re.search(rf"(?m)^X1 (.*) {BLOCK.top}$", out)
            got = "written" if x and x.group(1).split() == [conn[p_] for p_ in BLOCK.port_names] else "written, order off"
        else:
            got = "refused" if msg and msg in p.stderr else f"exit {p.returncode}"
        record("refused decks", case, got == expect, expect, got, (p.stderr.strip().splitlines() or [""])[-1][:90])
    # --wrap: an extracted cell with its own port order and a substrate port, connected by name
    for case, ports, expect in (("wrap_by_name", list(reversed(BLOCK.port_names)) + ["sub!"], "written"),
                                ("wrap_lacks_port", [p_ for p_ in BLOCK.port_names if p_ != "q"], "refused")):
        cell = f"{BLOCK.top}_pex"
        net = os.path.join(d, f"{case}.spice")
        open(net, "w").write(f".subckt {cell} {' '.join(ports)}\n.ends {cell}\n")
        wd = os.path.join(d, case)
        p = subprocess.run([sys.executable, BENCH, BLOCK.name, "fr", NOMINAL, "--dut", net, "--wrap", cell,
                            "--workdir", wd, "--dry-run"], capture_output=True, text=True)
        got = f"exit {p.returncode}"
        if p.returncode == 0:
            w = open(os.path.join(wd, "dut_wrapper.spice")).read()
            want = ["Xdut"] + [BLOCK.ground if p_ == "sub!" else p_ for p_ in ports] + [cell]
            ok = re.search(rf"(?m)^\.subckt {BLOCK.top} {' '.join(BLOCK.port_names)}$", w) and \
                re.search(r"(?m)^Xdut .*$", w).group(0).split() == want
            got = "written" if ok else "written, ports off"
        elif "lacks ports ['q']" in p.stderr:
            got = "refused"
        record("refused decks", case, got == expect, expect, got, (p.stderr.strip().splitlines() or [""])[-1][:90])

# ---------------------------------------------------------------------------------------------------------------
# The spec table's legend, the Makefile

with tempfile.TemporaryDirectory() as d:
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "spec_table.py"), "--block", BLOCK.name, "--results",
                        os.path.join(ROOT, "tests", "cases", "results_base.tsv"), "--out-dir", d],
                       capture_output=True, text=True)
    out = p.stdout.splitlines()
    at = next((i for i, l in enumerate(out) if l.strip().startswith("corners (")), None)
    legend = "" if at is None else " ".join([out[at]] + [l for l in out[at + 1:] if l.startswith("    ")][:60])
    missing = [c for c in binding + [MC] if corners.legend(TABLE[c]) not in legend]
    record("spec table", "the legend of every binding corner and the Monte Carlo corner, from the table", not missing,
           f"{len(binding) + 1} corners", "all" if not missing else f"missing {missing[:3]}")
    record("spec table", "the spec's VDD printed", f"VDD {COND['vdd']:g} V" in p.stdout)

mk = {f: open(os.path.join(ROOT, f)).read() for f in ("Makefile", "blocks/sro_core/block.mk")}
# a set name that is also a word of the makefiles in its own right (the bench mc, the key corners.supply) is left out
names = set(TABLE) | {s for c in TABLE.values() for s in c["sets"] if s not in BLOCK.benches and s not in BLOCK.corners}
typed = [f"{f}: {t}" for f, text in mk.items() for l in text.splitlines() if not l.lstrip().startswith("#")
         for t in re.split(r"[^\w.#]+", l) if t in names]
record("Makefile", "no corner or corner-set name typed in Makefile, block.mk", not typed, "none", ", ".join(typed[:4]) or "none")
bm = mk["blocks/sro_core/block.mk"]
defs = {k: re.search(rf"(?m)^{k}\s*:?=\s*(.*)$", bm) for k in ("NOMINAL", "BINDING", "MC", "SUPPLY", "SEEDS")}
want_defs = {"NOMINAL": r"\$\(shell \$\(DECL\) get \$\(BLOCK\) corners\.nominal\)",
             "BINDING": r"\$\(shell \$\(DECL\) get \$\(BLOCK\) corners\.binding\)",
             "MC": r"\$\(shell \$\(DECL\) get \$\(BLOCK\) corners\.mc\)",
             "SUPPLY": r"\$\(shell \$\(DECL\) get \$\(BLOCK\) corners\.supply\)",
             "SEEDS": r"1-\$\(shell python3 -m flow\.spec cond \$\(BLOCK\) mc_seeds\)"}
for k, pat in want_defs.items():
    record("Makefile", f"block.mk {k} from the {'spec' if k == 'SEEDS' else 'declaration'}",
           defs[k] is not None and re.fullmatch(pat, defs[k].group(1).strip()) is not None, "ok",
           defs[k].group(1).strip() if defs[k] else "no definition")
args = re.findall(r"--corners\s+(\S+)", bm) + re.findall(r"--seeds\s+(\S+)", bm)
record("Makefile", "every --corners / --seeds of block.mk is a variable", args and all(
    a in ("$(NOMINAL)", "$(BINDING)", "$(MC)", "$(SUPPLY)", "$(SEEDS)", "\\$$corners") for a in args), "ok", " ".join(args))
# a make of its own: none of the calling make's flags or jobserver (the unit stage runs under make)
menv = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
p = subprocess.run(["make", "-n", "--no-print-directory", f"BLOCK={BLOCK.name}", "sim", "mc", "info"], cwd=ROOT,
                   capture_output=True, text=True, timeout=120, env=menv)
cs = set(re.findall(r"--corners\s+(\S+)", p.stdout))
seeds = set(re.findall(r"--seeds\s+(\S+)", p.stdout))
want_cs = {BLOCK.corner(k) for k in ("binding", "mc", "nominal", "supply")}
record("Makefile", "make -n sim mc info: --corners the declared sets and corners", p.returncode == 0 and cs == want_cs,
       " ".join(sorted(want_cs)), " ".join(sorted(cs)) if p.returncode == 0 else f"exit {p.returncode}")
record("Makefile", "make -n mc: --seeds 1..the spec's mc_seeds", seeds == {f"1-{COND['mc_seeds']:g}"},
       f"1-{COND['mc_seeds']:g}", " ".join(seeds))

# ---------------------------------------------------------------------------------------------------------------
print(f"Corners and conditions (flow/corners.tsv, {len(TABLE)} corners; blocks/sro_core/spec.tsv; flow/bench.py "
      f"--dry-run, {len(runs)} decks of {len(benches)} benches):")
head = ("group", "case", "expected", "got", "ok")
w = [min(n, max(len(str(t[i])) for t in table + [head])) for i, n in enumerate((13, 80, 36, 36))]
for t in [head + ("",)] + table:
    print("  " + "  ".join(str(t[i])[:w[i]].ljust(w[i]) for i in range(4)) + f"  {t[4]:3s}  {t[5]}".rstrip())
bad = [f"{t[0]}: {t[1]}" for t in table if t[4] != "yes"]
if bad:
    print("test_conditions: FAILED")
    for b in bad:
        print("  " + b)
    sys.exit(1)
print(f"test_conditions: ok ({len(table)} cases; VDD {COND['vdd']:g} V, tones {COND['fin_lo']:g}/{COND['fin_c']:g}/"
      f"{COND['fin_hi']:g} GHz)")
