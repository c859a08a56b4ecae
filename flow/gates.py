#!/usr/bin/env python3
"""gates.py TSV...: print the one gate table from the gate-case tables the tests and the fault runner wrote
(tests/test_gates.py -> build/gates_spec.tsv, flow/faults.py -> build/<block>/faults/gates.tsv): every gate with its
just-past case (must fail) and just-inside case (must pass), expected and got. Exit 1 if a table is missing or a
case did not come out as expected."""
import sys

rows, missing = [], []
for path in sys.argv[1:]:
    try:
        lines = [l.rstrip("\n").split("\t") for l in open(path) if l.strip()]
    except OSError:
        missing.append(path)
        continue
    head = lines[0]
    rows += [dict(zip(head, l)) for l in lines[1:]]
cols = ("gate", "case", "expected", "got", "ok", "change")
table = [cols] + [tuple(r.get(c, "-") for c in cols) for r in rows]
w = [max(len(t[i]) for t in table) for i in range(len(cols))]
print(f"Gate table: {len(rows)} cases (just past a limit: must fail; just inside: must pass)")
for n, t in enumerate(table):
    print("  " + "  ".join(c.ljust(w[i]) for i, c in enumerate(t)))
    if n == 0:
        print("  " + "  ".join("-" * x for x in w))
bad = [r["case"] for r in rows if r.get("ok") != "yes"]
for m in missing:
    print(f"gates: no table {m} (run make test)")
if bad:
    print("gates: NOT as expected: " + ", ".join(bad))
sys.exit(1 if bad or missing else 0)
