#!/usr/bin/env python3
"""The extracted netlist is reproducible and canonical.

    python3 tests/test_pex_canonical.py [--extract [--views DIR] [--top TOP] [--work DIR] [--kpex PATH]]

1. Unit (well under a second, no kit): signoff/pexcanon.py on the committed fixtures
   tests/cases/pex_canon_*.spice:
   - the same circuit written another way (ports, device ids and order, net names, the node that
     carries an unlabelled net's bare name, R/C order and names, swapped terminals, value notation)
     gives the same text; so does a circuit whose symmetric nets only the search can tell apart;
   - a circuit with one net moved, and one with two fingers' locations swapped, give other texts;
   - the text is the same circuit (same_circuit), and canonicalising it again changes nothing.
2. Extraction (with --extract, as `make pexrepeat` runs it; about 20 s, two kpex runs side by side, one thread each):
   signoff/pex.py twice on the same GDS (the generator's views DIR/<top>_pex_in.gds, <top>_pex_in.cdl and
   <top>_spirals.spice; default build/sro_core/views and the declared top cell of sro_core) into WORK/x1 and WORK/x2,
   each writing <top>_pex.spice; the two wrapped netlists must have the same sha256, hold as many devices, R and C
   as the raw kpex netlists do, the core's ports (<top>_pex_core) must be in the schematic's order, and the header
   holds no run-dependent text.

Prints the table of cases and `test_pex_canonical: ok`; exits 1 on a failure.
"""
import argparse
import hashlib
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "signoff"))
sys.path.insert(0, str(ROOT))
import pexcanon as pc  # noqa: E402
from flow import blocks  # noqa: E402

FAILS = []
TABLE = []


def check(cond, msg):
    if not cond:
        FAILS.append(msg)
        print("FAIL:", msg)
    return cond


def case(name, expected, ok, got=""):
    TABLE.append((name, expected, got or (expected if ok else "differs"), "yes" if ok else "NO"))


def load(name, top):
    text = (CASES / name).read_text()
    locs = {}
    for m in re.finditer(r"(?m)^\*\s*loc\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s*$", text):
        locs[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    ports, els = pc.parse_subckt(text, top)
    return ports, els, locs or None


def canon(name, top, port_order):
    ports, els, locs = load(name, top)
    text, names = pc.canonical_subckt(ports, els, top + "_core", port_order=port_order, locations=locs)
    check(pc.same_circuit(ports, els, text, top + "_core", names), f"{name}: canonical text is not the same circuit")
    # idempotent: the canonical text canonicalised again (renamed devices: locations follow the names)
    ports2, els2 = pc.parse_subckt(text, top + "_core")
    locs2 = None
    if locs:
        old_dev = [e for e in els if e["kind"] == "X"]
        new_dev = [e for e in els2 if e["kind"] == "X"]
        # X<k> in the text is the k-th device by (model, location, ...): give it its location back
        order = sorted(old_dev, key=lambda e: (e["model"], locs[e["name"]],
                                               tuple(names[n] for n in e["nets"]), tuple(e["params"])))
        locs2 = {f"X{k + 1}": locs[e["name"]] for k, e in enumerate(order)}
        check([e["name"] for e in new_dev] == [f"X{k + 1}" for k in range(len(new_dev))],
              f"{name}: devices not renamed X1..Xn in order")
    again, _ = pc.canonical_subckt(ports2, els2, top + "_core", port_order=port_order, locations=locs2)
    check(again == text, f"{name}: canonicalising the canonical text changed it")
    return text, els


def unit():
    n0 = len(FAILS)
    order = ["VSS", "outp", "q", "rfn"]
    a, els_a = canon("pex_canon_a.spice", "cell", order)
    b, _ = canon("pex_canon_a_perm.spice", "cell", order)
    case("a_perm: same circuit written another way", "same text", check(
        a == b, "pex_canon_a and pex_canon_a_perm (same circuit, other order and names) differ:\n"
        + "\n".join(f"  {x!r}\n  {y!r}" for x, y in zip(a.splitlines(), b.splitlines()) if x != y)))
    moved, _ = canon("pex_canon_a_moved.spice", "cell", order)
    case("a_moved: one net moved", "other text",
         check(moved != a, "pex_canon_a_moved (one net moved) gives the same text as pex_canon_a"))
    swapped, _ = canon("pex_canon_a_swapped.spice", "cell", order)
    case("a_swapped: fingers' locations swapped", "other text", check(
        swapped != a, "pex_canon_a_swapped (fingers' locations swapped) gives the same text as pex_canon_a"))
    lines = a.splitlines()
    case("ports in the given order", ".SUBCKT cell_core VSS outp q rfn",
         check(lines[0] == ".SUBCKT cell_core VSS outp q rfn", f"ports not in the given order: {lines[0]}"), lines[0])
    devs = [ln for ln in lines if ln.startswith("X")]
    case("devices by model: X1 the cap", "X1 cap_cmim", check(devs[0].startswith("X1 ") and "cap_cmim" in devs[0],
                                                               f"first device is not the cap: {devs[0]}"))
    # the left finger (x=1000, X$1 in pex_canon_a) has the 0.125f gate-drain C: it must be X2
    x2 = next(ln for ln in devs if ln.startswith("X2 "))
    d, g = x2.split()[1], x2.split()[2]
    c = [ln for ln in lines if ln.startswith("C") and set(ln.split()[1:3]) == {d, g}]
    case("devices by location: X2 the left finger", "X2 with 0.125f", check(
        len(c) == 1 and c[0].endswith(" 0.125f"), f"X2 (left finger) is not the one with 0.125f: {x2} {c}"))
    n_el = {k: sum(e["kind"] == k for e in els_a) for k in "XRC"}
    n_txt = {k: sum(ln.startswith(k) for ln in lines) for k in "XRC"}
    case("element counts kept", str(n_el), check(n_el == n_txt, f"element counts changed: {n_el} -> {n_txt}"), str(n_txt))
    # symmetric nets: only the search tells them apart
    s1, _ = canon("pex_canon_sym.spice", "sym", ["A", "B", "VSS"])
    s2, _ = canon("pex_canon_sym_perm.spice", "sym", ["A", "B", "VSS"])
    case("sym_perm: symmetric nets", "same text", check(
        s1 == s2, "pex_canon_sym and pex_canon_sym_perm (same circuit) differ:\n" + s1 + "\n" + s2))
    w1, _ = canon("pex_canon_wl.spice", "wl", ["A"])
    w2, _ = canon("pex_canon_wl_perm.spice", "wl", ["A"])
    case("wl_perm: same circuit written another way", "same text", check(
        w1 == w2, "pex_canon_wl and pex_canon_wl_perm (same circuit) differ:\n" + w1 + "\n" + w2))
    case("same circuit and idempotent (every fixture)", "yes", len(FAILS) == n0 or not any(
        "not the same circuit" in f or "changed it" in f or "renamed" in f for f in FAILS[n0:]))
    if not FAILS:
        print("  unit: fixtures canonical, same circuit, idempotent; moved/swapped differ")


def counts(path, top):
    ports, els = pc.parse_subckt(Path(path).read_text(errors="replace"), top)
    return ports, {k: sum(e["kind"] == k for e in els) for k in "XRC"}


def extraction(views, top, work, kpex):
    py = Path(kpex).parent / "python"
    inputs = [views / f"{top}_pex_in.gds", views / f"{top}_pex_in.cdl", views / f"{top}_spirals.spice"]
    for f in inputs + [Path(kpex), py]:
        check(f.exists(), f"missing {f} (make views kpex)")
    if FAILS:
        case("extraction inputs", "present", False, "missing")
        return
    runs = [work / "x1", work / "x2"]
    procs = []
    for r in runs:
        r.mkdir(parents=True, exist_ok=True)
        cmd = [str(py), str(ROOT / "signoff" / "pex.py"), "--kpex", str(kpex), "--gds", str(inputs[0]),
               "--cdl", str(inputs[1]), "--top", top, "--out-dir", str(r / "pex"),
               "--out", str(r / f"{top}_pex.spice"), "--splice", str(inputs[2]), "--reduce", "ticer"]
        procs.append((r, subprocess.Popen(cmd, stdout=open(r / "pex.log", "w"), stderr=subprocess.STDOUT)))
    for r, p in procs:
        case(f"pex.py in {r.name}", "exit 0", check(p.wait() == 0, f"pex.py failed in {r} (see {r / 'pex.log'})"))
    if FAILS:
        return
    out = f"{top}_pex.spice"
    sha = [hashlib.sha256((r / out).read_bytes()).hexdigest() for r in runs]
    for r, h in zip(runs, sha):
        print(f"  {h}  {r / out}")
    case("two extractions of one GDS", "same sha256", check(sha[0] == sha[1], "two extractions of one GDS give different netlists"))
    cdl_ports = next(ln.split()[2:] for ln in pc.logical_lines(inputs[1].read_text())
                     if ln.lower().startswith(f".subckt {top.lower()} "))
    for r in runs:
        raw_ports, raw_n = counts(r / "pex" / f"{top}_kpex.spice", top)
        core_ports, core_n = counts(r / out, f"{top}_pex_core")
        # pex.py drops the ContBar R at each rppd terminal (the model holds the contact) and says how many.
        dropped = re.search(r"^\* rppd: (\d+) ContBar resistances removed", (r / out).read_text(), re.M)
        want = dict(raw_n, R=raw_n["R"] - int(dropped.group(1))) if dropped else raw_n
        case(f"{r.name}: counts as kpex's" + (f" less {dropped.group(1)} rppd ContBar R" if dropped else ""), str(want),
             check(want == core_n, f"{r}: element counts raw {raw_n} (expected {want}) != canonical {core_n}"), str(core_n))
        case(f"{r.name}: core ports in schematic order", "yes", check(core_ports[:len(cdl_ports)] == cdl_ports, f"{r}: core ports {core_ports} not in schematic order"))
        case(f"{r.name}: ports kept", "yes", check(sorted(raw_ports) == sorted(core_ports), f"{r}: ports changed: {raw_ports} -> {core_ports}"))
        head = (r / out).read_text().split(".SUBCKT", 1)[0]
        case(f"{r.name}: header run-independent", "yes", check(str(work) not in head and "Date" not in head, f"{r}: run-dependent text in the header"))
    if not FAILS:
        print(f"  extraction: two runs, identical sha256; counts {core_n} as kpex's")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--extract", action="store_true",
                    help="also extract the same GDS twice and compare (needs the views and kpex; make pexrepeat)")
    ap.add_argument("--views", default=str(ROOT / "build" / "sro_core" / "views"),
                    help="folder with <top>_pex_in.gds/.cdl and <top>_spirals.spice (default build/sro_core/views)")
    ap.add_argument("--top", default=blocks.load("sro_core").top, help="the top cell (default sro_core's declared top)")
    ap.add_argument("--work", help="run folder (default: a new temporary folder)")
    ap.add_argument("--kpex", default=str(ROOT / "build" / "venv" / "bin" / "kpex"))
    a = ap.parse_args()
    unit()
    if a.extract and not FAILS:
        work = Path(a.work) if a.work else Path(tempfile.mkdtemp(prefix="test_pex_canonical."))
        extraction(Path(a.views), a.top, work.resolve(), a.kpex)
    print("Canonical extracted netlist cases:")
    w = [max(len(t[i]) for t in TABLE + [("case", "expected", "got")]) for i in range(3)]
    for t in [("case", "expected", "got", "ok")] + TABLE:
        print("  " + "  ".join(t[i].ljust(w[i]) for i in range(3)) + "  " + t[3])
    if FAILS:
        print(f"test_pex_canonical: {len(FAILS)} failure(s)")
        sys.exit(1)
    print("test_pex_canonical: ok")


if __name__ == "__main__":
    main()
