#!/usr/bin/env python3
"""signoff/pex.py drops the ContBar resistance kpex puts at an rppd terminal, and nothing else.

The kit's rppd model carries each end's contact head (rz = rzspec / w); kpex adds the Cont via resistance between
the resistor's poly terminal and its Metal1. drop_rppd_contacts removes that one R where the poly node hangs on
the net by it alone and is not a port, merging the node into the metal (its capacitance goes along). Planted
element lists (no kpex): a resistor with a ContBar R at both ends (both dropped, the capacitance moved to the metal
node, the other elements untouched); a terminal that is a port (kept); a terminal tied by two R (kept); an R of a
MOSFET's gate poly (kept); no rppd at all (the list unchanged, as for the SRO core). Prints a table; exit 1 on any
failure.
"""
import copy
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
from pex import drop_rppd_contacts  # noqa: E402


def X(name, nets, model):
    return {"kind": "X", "name": name, "nets": list(nets), "model": model, "params": []}


def R(name, a, b, v):
    return {"kind": "R", "name": name, "nets": [a, b], "value": v}


def C(name, a, b, v):
    return {"kind": "C", "name": name, "nets": [a, b], "value": v}


table, bad = [], []


def case(what, ports, elements, want_dropped, want_nets):
    got_el, heads = drop_rppd_contacts(ports, copy.deepcopy(elements))
    names = {e["name"] for e in got_el}
    dropped = sorted(e["name"] for e in elements if e["name"] not in names)
    nets = {e["name"]: e["nets"] for e in got_el}
    ok = dropped == sorted(want_dropped) and all(nets.get(k) == v for k, v in want_nets.items()) \
        and len(heads) == len(want_dropped)
    table.append((what, ", ".join(dropped) or "-", "yes" if ok else "NO"))
    if not ok:
        bad.append(f"{what}: dropped {dropped}, nets {nets}, heads {heads}")


base = [X("X1", ["a.p", "b.p", "VSS"], "rppd"), R("R1", "a", "a.p", 6.67), R("R2", "b", "b.p", 6.67),
        C("C1", "VSS", "a.p", 0.09e-15), C("C2", "a", "b", 0.01e-15), R("R9", "a", "far", 0.5)]
case("both ends: ContBar R dropped, node merged into the metal", ["a", "b", "VSS"], base, ["R1", "R2"],
     {"X1": ["a", "b", "VSS"], "C1": ["VSS", "a"], "C2": ["a", "b"], "R9": ["a", "far"]})
case("a terminal that is a port is kept", ["a.p", "b", "VSS"], base, ["R2"], {"X1": ["a.p", "b", "VSS"], "R1": ["a", "a.p"]})
two = base + [R("R3", "b.p", "b2", 3.0)]
case("a terminal tied by two R is kept", ["a", "b", "VSS"], two, ["R1"], {"X1": ["a", "b.p", "VSS"], "R2": ["b", "b.p"]})
mos = [X("X2", ["d", "g.p", "s", "VSS"], "sg13_lv_nmos"), R("R4", "g", "g.p", 29.5)]
case("a MOSFET's gate poly R is kept", ["d", "g", "s", "VSS"], mos, [], {"X2": ["d", "g.p", "s", "VSS"], "R4": ["g", "g.p"]})
case("no rppd: nothing changes", ["d", "g", "s", "VSS"], mos + [C("C5", "g", "VSS", 1e-15)], [], {})

print("signoff/pex.py drop_rppd_contacts: the ContBar R at an rppd terminal, and only it")
w = [max(len(r[i]) for r in table + [("case", "dropped", "ok")]) for i in range(3)]
for r in [("case", "dropped", "ok")] + table:
    print("  " + "  ".join(c.ljust(w[i]) for i, c in enumerate(r)))
if bad:
    print("FAILED:\n  " + "\n  ".join(bad))
    sys.exit(1)
print(f"all {len(table)} cases as expected")
