#!/usr/bin/env python3
"""signoff/pex.py's flatten_gds: what kpex reads when the layout is hierarchical (klayout.db, no kit, no kpex).

A top cell placing a child twice (as drawn and mirrored about the y axis), the child with a box and a text, the top with
a text of its own, and a second top cell that is not the one extracted:
- a layout of one cell is passed as it is (no file written);
- the hierarchical one becomes one cell: the child's boxes moved where the placements put them, the top's text kept,
  the child's texts dropped, the other top cell gone;
- two runs on the same input write the same bytes (no timestamps);
- a top cell that is not in the layout is refused.

Runs with $PYTHON_EXE (or python3) when this Python lacks the klayout module. Prints the table of cases; exit 1 on a
failure.
"""
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from klayout_python import klayout_db  # noqa: E402

db = klayout_db(__file__, "test_pex_flatten")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff"))
from pex import flatten_gds  # noqa: E402

table = []


def case(name, ok, detail=""):
    table.append((name, "yes" if ok else "NO", detail))


def write(path, cells):
    """cells: 'one' (a single cell) or 'hier'."""
    ly = db.Layout()
    ly.dbu = 0.001
    m1, m1t = ly.layer(8, 0), ly.layer(8, 25)
    top = ly.create_cell("top")
    top.shapes(m1t).insert(db.Text("VSS", db.Trans(db.Vector(0, 0))))
    top.shapes(m1).insert(db.Box(0, -100, 50, 0))
    if cells == "hier":
        child = ly.create_cell("unit")
        child.shapes(m1).insert(db.Box(10, 20, 30, 60))
        child.shapes(m1t).insert(db.Text("g", db.Trans(db.Vector(20, 40))))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, False, db.Vector(0, 0))))
        # MY: mirror about the x axis, then a half turn (KLayout's M90), at (100, 0).
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M90, db.Vector(100, 0))))
        other = ly.create_cell("other")
        other.shapes(m1).insert(db.Box(500, 500, 600, 600))
    ly.write(str(path))
    return path


with tempfile.TemporaryDirectory() as d:
    d = Path(d)
    one = write(d / "one.gds", "one")
    got = flatten_gds(one, "top", d)
    case("one cell passed as it is", got == one and not (d / "one_flat.gds").exists(), str(got))

    hier = write(d / "hier.gds", "hier")
    (d / "a").mkdir()
    (d / "b").mkdir()
    fa, fb = flatten_gds(hier, "top", d / "a"), flatten_gds(hier, "top", d / "b")
    case("flat file named after the input", fa == d / "a" / "hier_flat.gds", str(fa))
    case("two runs, same bytes", fa.read_bytes() == fb.read_bytes())
    ly = db.Layout()
    ly.read(str(fa))
    names = sorted(c.name for c in ly.each_cell())
    case("one cell left", names == ["top"], str(names))
    top = ly.cell("top")
    m1, m1t = ly.find_layer(8, 0), ly.find_layer(8, 25)
    boxes = sorted((s.box.left, s.box.bottom, s.box.right, s.box.top) for s in top.shapes(m1).each())
    want = sorted([(0, -100, 50, 0), (10, 20, 30, 60), (70, 20, 90, 60)])
    case("shapes moved into the top", boxes == want, str(boxes))
    texts = [(s.text.string, s.text.x, s.text.y) for s in top.shapes(m1t).each()]
    case("only the top's texts", texts == [("VSS", 0, 0)], str(texts))
    try:
        flatten_gds(hier, "nope", d)
        case("unknown top refused", False)
    except ValueError as e:
        case("unknown top refused", "no cell nope" in str(e), str(e))

print("Flattening the extraction input (signoff/pex.py flatten_gds):")
w = max(len(t[0]) for t in table)
for name, ok, detail in table:
    print(f"  {name.ljust(w)}  {ok:3s}  {detail[:120]}")
bad = [t[0] for t in table if t[1] != "yes"]
if bad:
    print("test_pex_flatten: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_pex_flatten: ok ({len(table)} cases)")
