#!/usr/bin/env python3
"""signoff/lvs.py's completeness check (check_complete): a match counts only if every device of both netlists
was compared. Runs KLayout's netlist comparer (klayout.db, no kit) on small hierarchical netlists, a top placing a
subcircuit `unit` of one MOSFET twice:

- both sides equal: the comparer matches and check_complete finds nothing;
- `unit` blanked on both sides (a black box): the comparer still says match, check_complete refuses it;
- a circuit with neither devices nor subcircuits (only pins) on both sides: refused as a black box too;
- a device class counted by placement: two placements of a one-device `unit` against a schematic whose top holds
  the same two devices flat are 2 = 2 over the hierarchy, but the circuit pairs differ: reported by circuit.

Runs with $PYTHON_EXE (or python3) when this Python lacks the klayout module. Prints the table of cases; exit 1 on a
failure.
"""
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from klayout_python import klayout_db  # noqa: E402

db = klayout_db(__file__, "test_lvs_complete")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
from lvs import check_complete  # noqa: E402

UNIT = """
.SUBCKT unit d g s b
M1 d g s b nmos L=0.13u W=2u
.ENDS unit
"""
HIER = UNIT + """
.SUBCKT top a b g VSS
X1 a g VSS VSS unit
X2 b g VSS VSS unit
.ENDS top
"""
FLAT = """
.SUBCKT top a b g VSS
M1 a g VSS VSS nmos L=0.13u W=2u
M2 b g VSS VSS nmos L=0.13u W=2u
.ENDS top
"""
PINS_ONLY = """
.SUBCKT pins a b
.ENDS pins
.SUBCKT top a b g VSS
M1 a g VSS VSS nmos L=0.13u W=2u
X1 a b pins
.ENDS top
"""


def netlist(text):
    with tempfile.NamedTemporaryFile("w", suffix=".cir", delete=False) as f:
        f.write(text)
    n = db.Netlist()
    n.read(f.name, db.NetlistSpiceReader())
    os.unlink(f.name)
    return n


def run(layout, schematic, blank=()):
    a, b = netlist(layout), netlist(schematic)
    for name in blank:
        a.circuit_by_name(name.upper()).blank()
        b.circuit_by_name(name.upper()).blank()
    x = db.NetlistCrossReference()
    matched = db.NetlistComparer().compare(a, b, x)
    problems, _ = check_complete(a, b, x, "top")
    return matched, problems


table = []


def case(name, got_ok, detail):
    table.append((name, "yes" if got_ok else "NO", detail))


m, p = run(HIER, HIER)
case("equal hierarchies", m and not p, f"match {m}, problems {p}")
m, p = run(HIER, HIER, blank=("unit",))
case("unit blanked both sides", m and len(p) == 2 and all("black box (blanked)" in x for x in p),
     f"comparer match {m}; {p}")
m, p = run(PINS_ONLY, PINS_ONLY)
case("a circuit of pins only", len(p) == 2 and all("PINS" in x and "no devices, no subcircuits" in x for x in p),
     f"comparer match {m}; {p}")
m, p = run(HIER, FLAT)
case("counts per circuit pair", any("devices by class differ" in x for x in p)
     and not any("devices under top" in x for x in p), f"comparer match {m}; {p}")

print("LVS completeness check (signoff/lvs.py check_complete):")
w = max(len(t[0]) for t in table)
for name, ok, detail in table:
    print(f"  {name.ljust(w)}  {ok:3s}  {detail[:150]}")
bad = [t[0] for t in table if t[1] != "yes"]
if bad:
    print("test_lvs_complete: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_lvs_complete: ok ({len(table)} cases)")
