#!/usr/bin/env python3
"""The block declarations (flow/blocks.py, blocks/<name>/block.toml) and the one summary over them (flow/summary.py).

Declarations:
- every declaration loads; its ports are unique, each with a valid direction and use; a code bus is among its ports;
- planted declarations (a temporary folder, flow.blocks.Block(name, folder)) are refused: a port declared twice, a
  missing field (top, ports), a code bus not among its ports, a code mid out of range, a port of another direction
  or use, a name that is not its folder's, a measure of an undeclared bench; the same declaration unchanged loads;
- flow.blocks.names() puts children before their parents; a block that contains itself or an undeclared child is
  refused (a planted blocks folder through CLARQ_BLOCKS_DIR);
- every built block's benches are written; every declared block has spec.tsv, faults.tsv and README.md.
The summary (flow/summary.py --build DIR):
- with no table at all: UNMET lists every block not built, and each of its rows, benches and faults, and the built
  block that has no table;
- with a built block's planted table (flow/spec_table.py on tests/cases/results_base.tsv): a binding row just past its
  limit is listed, with its view and corner; with every row met, no row of that block is listed but UNMET still holds
  the blocks not built, and --strict exits 1; a planted fault table lists a fault not caught as expected and one not
  planted;
- on a planted blocks folder where every block is built and met (CLARQ_BLOCKS_DIR), UNMET is empty and --strict
  exits 0; the same with one bench deck not written, or one binding row just past, is not.
Prints the table of cases; exit 1 on any failure.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks, spec  # noqa: E402
from flow.tables import read_tsv  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SUMMARY = os.path.join(ROOT, "flow", "summary.py")
SPEC_TABLE = os.path.join(ROOT, "flow", "spec_table.py")
table = []


def record(group, case, expected, got, note=""):
    table.append((group, case, expected, got, "yes" if expected == got else "NO", note))


# ---------------------------------------------------------------------------------------------------------------
# Declarations

names = blocks.names()
decl = {}
for n in names:
    try:
        decl[n] = blocks.Block(n)
        got = "loads"
    except blocks.DeclarationError as e:
        got = f"refused: {e}"
    record("declarations", f"{n} loads", "loads", got)
found = sorted(d for d in os.listdir(blocks.BLOCKS_DIR) if os.path.isfile(os.path.join(blocks.BLOCKS_DIR, d, "block.toml")))
record("declarations", "names() holds every blocks/*/block.toml", " ".join(found), " ".join(sorted(names)))
for n, b in decl.items():
    dup = sorted({p for p in b.port_names if b.port_names.count(p) > 1})
    bad = [p["name"] for p in b.ports if p["direction"] not in ("input", "output", "inout")
           or p["use"] not in ("signal", "analog", "power", "ground", "clock")]
    record("declarations", f"{n}: ports unique, direction and use valid", "ok",
           "ok" if not dup and not bad and b.ports else f"twice {dup}, invalid {bad}")
    if b.code is not None:
        bus = [f"{b.code['bus']}{k}" for k in range(b.code["bits"])]
        record("declarations", f"{n}: code bus {bus[0]}..{bus[-1]} among the ports", "ok",
               "ok" if all(p in b.port_names for p in bus) else "not all ports")
    for f in ("spec.tsv", "faults.tsv", "README.md"):
        record("declarations", f"{n}: {f}", "present", "present" if os.path.isfile(b.file(f)) else "missing")
    if b.built:
        record("declarations", f"{n} (built): every declared bench written", "none missing",
               " ".join(b.missing_benches()) or "none missing")
pos = {n: i for i, n in enumerate(names)}
late = [f"{c} after {n}" for n, b in decl.items() for c in b.children if pos.get(c, 1e9) > pos[n]]
record("declarations", "names(): children before their parents", "ok", "ok" if not late else ", ".join(late))
record("declarations", "some block has children (the order is exercised)", "yes",
       "yes" if any(b.children for b in decl.values()) else "no")

TOML = open(blocks.load("sro_core").path).read()


def plant(d, name, text):
    folder = os.path.join(d, name)
    os.makedirs(folder, exist_ok=True)
    open(os.path.join(folder, "block.toml"), "w").write(text)
    return folder


def refused(folder, name):
    try:
        blocks.Block(name, folder)
        return "loads", ""
    except blocks.DeclarationError as e:
        return "refused", str(e).split(": ", 1)[-1]


with tempfile.TemporaryDirectory() as d:
    ports = re.search(r"(?ms)^ports = \[\n(.*?)^\]", TOML).group(1).splitlines(True)
    vdd = next(l for l in ports if "name = \"VDD\"" in l)
    planted = {
        "unchanged": (TOML, "loads"),
        "port_twice": (TOML.replace(vdd, vdd + vdd), "refused"),
        "no_top": (re.sub(r'(?m)^top = .*\n', "", TOML), "refused"),
        "no_ports": (re.sub(r"(?ms)^ports = \[\n.*?^\]\n", "", TOML), "refused"),
        "bus_not_ports": (TOML.replace('bus = "trim"', 'bus = "tr"'), "refused"),
        "bus_short": (TOML.replace("bits = 5", "bits = 6"), "refused"),
        "mid_out_of_range": (TOML.replace("mid = 16", "mid = 32"), "refused"),
        "mid_top": (TOML.replace("mid = 16", "mid = 31"), "loads"),
        "bad_direction": (TOML.replace('direction = "input",  use = "signal", what = "quench',
                                       'direction = "in",  use = "signal", what = "quench'), "refused"),
        "bad_use": (TOML.replace('use = "ground"', 'use = "gnd"'), "refused"),
        "measure_of_no_bench": (TOML.replace('f0 = ["fr", "f0_hz", 1e-9]', 'f0 = ["frx", "f0_hz", 1e-9]'), "refused"),
        "bad_status": (TOML.replace('status = "built"', 'status = "done"'), "refused"),
    }
    for case, (text, expect) in planted.items():
        if case != "unchanged" and text == TOML:
            record("planted declarations", case, expect, "not planted (the text did not change)")
            continue
        folder = plant(os.path.join(d, case), "sro_core", text)
        got, why = refused(folder, "sro_core")
        record("planted declarations", case, expect, got, why[:90])
    folder = plant(os.path.join(d, "other_name"), "sro_x", TOML)
    got, why = refused(folder, "sro_x")
    record("planted declarations", "name_not_folder", "refused", got, why[:90])

    # the flow order over a planted blocks folder: children first; a cycle and an unknown child refused
    def mini(name, children, status="not built"):
        return (f'name = "{name}"\nstatus = "{status}"\nrelease = 1\ntop = "{name}"\nsummary = "planted"\n'
                f"children = {children!r}\n".replace("'", '"') +
                'ports = [ { name = "VSS", direction = "inout", use = "ground", what = "ground" } ]\n'
                "[benches]\n[corners]\n")
    order = "from flow import blocks; print(' '.join(blocks.names()))"
    for case, blks, expect in (
            ("children_first", {"a_top": ["m_mid", "z_leaf"], "m_mid": ["z_leaf"], "z_leaf": []}, "z_leaf m_mid a_top"),
            ("contains_itself", {"a_top": ["m_mid"], "m_mid": ["a_top"]}, "refused"),
            ("unknown_child", {"a_top": ["nowhere"]}, "refused")):
        root = os.path.join(d, "order_" + case)
        for n, ch in blks.items():
            plant(root, n, mini(n, ch))
        p = subprocess.run([sys.executable, "-c", order], capture_output=True, text=True, cwd=ROOT,
                           env=dict(os.environ, CLARQ_BLOCKS_DIR=root))
        got = p.stdout.strip() if p.returncode == 0 else ("refused" if "DeclarationError" in p.stderr else f"exit {p.returncode}")
        record("flow order", case, expect, got, (p.stderr.strip().splitlines() or [""])[-1][:90])


# ---------------------------------------------------------------------------------------------------------------
# The summary

def summary(build, blocks_dir=None, strict=False):
    env = dict(os.environ)
    if blocks_dir:
        env["CLARQ_BLOCKS_DIR"] = blocks_dir
    p = subprocess.run([sys.executable, SUMMARY, "--build", build] + (["--strict"] if strict else []),
                       capture_output=True, text=True, env=env)
    m = re.search(r"(?m)^UNMET \((\d+)\): (.*)$", p.stdout)
    items = [] if not m else [l[4:] for l in p.stdout[m.end():].splitlines() if l.startswith("  - ")]
    return p, (int(m.group(1)) if m else None), (m.group(2).strip() if m else None), items


def spec_table_into(build, block, results, env=None):
    out = os.path.join(build, block)
    p = subprocess.run([sys.executable, SPEC_TABLE, "--block", block, "--results", results, "--out-dir", out],
                       capture_output=True, text=True, env=dict(os.environ, **(env or {})))
    assert p.returncode == 0, p.stdout + p.stderr
    return out


def results_with(path, row, view, corner, value):
    lines = []
    for l in open(os.path.join(CASES, "results_base.tsv")):
        c = l.rstrip("\n").split("\t")
        if not l.startswith("#") and c[:3] == [row, view, corner]:
            l = "\t".join(c[:3] + [value]) + "\n"
        lines.append(l)
    open(path, "w").writelines(lines)
    return path


def planned_items(b):
    """What UNMET must hold for a block not built: the block, each spec row, bench and fault."""
    rows = spec.load_file(b.spec_path)[0]
    want = [f"{b.name}: block not built"]
    want += [f"{b.name}/{r['row']} ({r['figure']}, {r['binding']}): not built" for r in rows]
    want += [f"{b.name}: bench {bench} ({what}): not written" for bench, what in b.benches.items()]
    want += [f"{b.name}: fault {c['case']} ({c['change']}; caught by {c['gate']}): not planted"
             for c in read_tsv(b.faults_path) if c["case"] != "none"]
    return want


def has(items, text):
    return any(i.startswith(text) for i in items)


not_built = [b for b in decl.values() if not b.built]
built = [b for b in decl.values() if b.built]
core = blocks.load("sro_core")
with tempfile.TemporaryDirectory() as d:
    build = os.path.join(d, "build_empty")
    p, n, head, items = summary(build)
    for b in not_built:
        want = planned_items(b)
        miss = [w for w in want if not has(items, w)]
        record("summary", f"no tables: {b.name} (not built): the block, {len(want) - 1} rows, benches and faults in UNMET",
               "all listed", "all listed" if not miss else f"{len(miss)} missing: {miss[0]}")
    for b in built:
        record("summary", f"no tables: {b.name} (built) listed as without a table", "listed",
               "listed" if has(items, f"{b.name}: built, but no specification table") else "not listed")
    record("summary", "no tables: UNMET count is the listed items", str(len(items)), str(n))
    written = read_tsv(os.path.join(build, "unmet.tsv")) if os.path.exists(os.path.join(build, "unmet.tsv")) else []
    record("summary", "build/unmet.tsv holds the printed UNMET", str(len(items)), str(len(written)))

    # a built block's table: a binding row just past, and every row met (flow/spec_table.py writes rows.tsv, unmet.tsv)
    for case, value, expect in (("gain_past", "34.99", "listed"), ("gain_inside", "35.01", "not listed")):
        build = os.path.join(d, "build_" + case)
        spec_table_into(build, core.name, results_with(os.path.join(d, case + ".tsv"), "gain", "extracted",
                                                       "ss_wcs_typ_85", value))
        p, n, head, items = summary(build)
        hit = [i for i in items if i.startswith(f"{core.name}/gain ")]
        got = "listed" if hit and "extracted/ss_wcs_typ_85=34.99" in hit[0] else ("not listed" if not hit else hit[0])
        record("summary", f"{core.name} table, gain extracted/ss_wcs_typ_85 = {value}", expect, got)
        if case == "gain_inside":
            own = [i for i in items if i.startswith(core.name)]
            record("summary", f"{core.name} all met: no item of {core.name} in UNMET", "none", "; ".join(own) or "none")
            miss = [w for b in not_built for w in planned_items(b) if not has(items, w)]
            record("summary", f"{core.name} all met: UNMET still holds the blocks not built", "all listed",
                   "all listed" if not miss and items else f"{len(miss)} missing")
            ps = summary(build, strict=True)[0]
            record("summary", "--strict with UNMET not empty", "exit 1", f"exit {ps.returncode}")
            # a planted fault table: one case not as expected, one declared fault not run
            cases = read_tsv(core.faults_path)
            os.makedirs(os.path.join(build, core.name, "faults"))
            with open(os.path.join(build, core.name, "faults", "gates.tsv"), "w") as f:
                f.write("gate\tcase\tchange\texpected\tgot\tok\ttime\tevidence\n")
                for c in cases[1:]:
                    wrong = c["case"] == cases[1]["case"]
                    got_ = ("pass" if c["expect"] == "fail" else "fail") if wrong else c["expect"]
                    f.write(f"{c['gate']}\t{c['case']}\t{c['change']}\t{c['expect']}\t{got_}\t{'NO' if wrong else 'yes'}"
                            f"\t1 s\tplanted\n")
            p, n, head, items = summary(build)
            record("summary", f"fault {cases[1]['case']} not caught as expected: listed", "listed",
                   "listed" if has(items, f"{core.name}: fault {cases[1]['case']} expected {cases[1]['expect']}") else "not listed")
            record("summary", f"fault {cases[0]['case']} not run: listed", "listed",
                   "listed" if has(items, f"{core.name}: fault {cases[0]['case']} (") else "not listed")
            others = [i for i in items if i.startswith(f"{core.name}: fault") and cases[0]["case"] not in i
                      and cases[1]["case"] not in i]
            record("summary", "the faults as expected: not listed", "none", "; ".join(others) or "none")

    # UNMET empty only when every block is built and met: a planted blocks folder holding sro_core alone
    planted = os.path.join(d, "blocks_built")
    shutil.copytree(core.folder, os.path.join(planted, core.name), ignore=shutil.ignore_patterns("__pycache__"))
    env = {"CLARQ_BLOCKS_DIR": planted}
    base = os.path.join(CASES, "results_base.tsv")
    past = results_with(os.path.join(d, "past.tsv"), "fm_am", "extracted", "ss_wcs_typ_85", "5.99")
    for case, results, drop, expect in (("all_built_all_met", base, None, "empty"),
                                        ("all_built_row_past", past, None, "1 item"),
                                        ("all_built_bench_missing", base, "qtank", "1 item")):
        build = os.path.join(d, "build_" + case)
        spec_table_into(build, core.name, results, env)
        gone = os.path.join(planted, core.name, "benches", f"{drop}.cir")
        if drop:
            shutil.move(gone, gone + ".away")
        p, n, head, items = summary(build, planted)
        ps = summary(build, planted, strict=True)[0]
        if drop:
            shutil.move(gone + ".away", gone)
        got = "empty" if (n, head, items) == (0, "none", []) else f"{n} item" + ("s" if n != 1 else "")
        note = "; ".join(items)[:100]
        record("summary (all built)", f"{case}: UNMET", expect, got, note)
        record("summary (all built)", f"{case}: --strict", "exit 0" if expect == "empty" else "exit 1", f"exit {ps.returncode}")

print("Block declarations and the summary (flow/blocks.py, flow/summary.py):")
head = ("group", "case", "expected", "got", "ok")
w = [min(m, max(len(str(t[i])) for t in table + [head])) for i, m in enumerate((20, 90, 20, 20))]
for t in [head + ("",)] + table:
    print("  " + "  ".join(str(t[i])[:w[i]].ljust(w[i]) for i in range(4)) + f"  {t[4]:3s}  {t[5]}".rstrip())
bad = [f"{t[0]}: {t[1]} (expected {t[2]}, got {t[3]})" for t in table if t[4] != "yes"]
if bad:
    print("test_blocks: FAILED")
    for b in bad:
        print("  " + b)
    sys.exit(1)
print(f"test_blocks: ok ({len(table)} cases)")
