"""Specification tables: blocks/<name>/spec.tsv, one per block, every row with its figure and limit.

Columns: row quantity unit kind figure limit binding reason
  kind     min / max / range (a gated figure), info (printed only), cond (a bench condition: its value is `limit`)
  figure   the specification's figure in words: '>= 35 dB', '<= 1.5 mA', '4.5 GHz +-10 %', '+-1 %', '-5..5 %',
           '1.2 V', 'tt, ss, ff' (a list), '-' (no figure: info and stretch rows)
  limit    the same figure as the flow reads it: 35, 1.5, 4.05..4.95, -1..1, 1.2, mos_tt,mos_ss,mos_ff
  binding  binding (enters UNMET when not met), stretch (printed, listed until measured), info, cond
  reason   the engineering rationale

A table whose limit is not its figure is refused (a limit never moves away from the specification's figure), and
so is a row or condition that two blocks state differently: the union of the blocks' tables is one specification.
"""
import math
import re

from flow import blocks
from flow.tables import read_tsv

COLUMNS = ["row", "quantity", "unit", "kind", "figure", "limit", "binding", "reason"]
KINDS = ("min", "max", "range", "info", "cond")
BINDING = ("binding", "stretch", "info", "cond")
NUM = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# Units a bench condition is written in, and their SI scale (the decks get .params in SI units).
SI = {"GHz": 1e9, "MHz": 1e6, "kHz": 1e3, "Hz": 1.0, "V": 1.0, "mV": 1e-3, "uV": 1e-6, "A": 1.0, "mA": 1e-3,
      "uA": 1e-6, "dBm": 1.0, "ohm": 1.0, "kohm": 1e3}
# Prefixes of the kit's section names in a list condition (mos_tt stands for the figure's tt).
SECTION_PREFIX = ("mos_", "cap_", "res_")


class SpecError(ValueError):
    pass


def _unit(where, got, unit):
    if got and got != unit:
        raise SpecError(f"{where}: the figure is in {got}, the row in {unit}")


def parse_figure(where, kind, unit, text):
    """The limit the specification's words give: a number (min, max, a numeric cond), (lo, hi) (range), a list of
    items (a list cond), or None ('-')."""
    f = text.strip()
    if f == "-":
        return None
    m = re.fullmatch(rf"(>=|<=)\s*({NUM})\s*(\S*)", f)
    if m:
        if kind != {">=": "min", "<=": "max"}[m.group(1)]:
            raise SpecError(f"{where}: figure '{f}' on a {kind} row")
        _unit(where, m.group(3), unit)
        return float(m.group(2))
    m = re.fullmatch(rf"({NUM})\s*(\S*)\s*\+-\s*({NUM})\s*%", f)
    if m and kind == "range":
        _unit(where, m.group(2), unit)
        c, p = float(m.group(1)), float(m.group(3))
        return c * (1 - p / 100), c * (1 + p / 100)
    m = re.fullmatch(rf"\+-\s*({NUM})\s*(\S*)", f)
    if m and kind == "range":
        _unit(where, m.group(2), unit)
        return -float(m.group(1)), float(m.group(1))
    m = re.fullmatch(rf"({NUM})\s*\.\.\s*({NUM})\s*(\S*)", f)
    if m and kind == "range":
        _unit(where, m.group(3), unit)
        return float(m.group(1)), float(m.group(2))
    if kind == "cond":
        m = re.fullmatch(rf"({NUM})\s*(\S*)", f)
        if m:
            _unit(where, m.group(2), unit)
            return float(m.group(1))
        items = [x.strip() for x in f.split(",")]
        last = items[-1].rsplit(" ", 1)
        if len(last) == 2 and last[1] == unit:
            items[-1] = last[0]
        return items
    raise SpecError(f"{where}: cannot read the figure '{f}' of a {kind} row")


def parse_limit(where, kind, text):
    t = text.strip()
    if t == "-":
        return None
    try:
        if kind == "range":
            lo, hi = t.split("..")
            return float(lo), float(hi)
        if kind in ("min", "max"):
            return float(t)
        if kind == "cond":
            return float(t) if re.fullmatch(NUM, t) else t.split(",")
    except ValueError:
        pass
    raise SpecError(f"{where}: cannot read the limit '{t}' of a {kind} row")


def _same(a, b):
    if isinstance(a, tuple):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, float):
        return isinstance(b, float) and math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)
    if isinstance(a, list):
        strip = lambda s: next((s[len(p):] for p in SECTION_PREFIX if s.startswith(p)), s)
        num = lambda s: float(s) if re.fullmatch(NUM, s) else s
        return isinstance(b, list) and [num(strip(x)) for x in b] == [num(x) for x in a]
    return a == b


def load_file(path):
    """(rows, cond) of one specification table: rows are the min/max/range/info rows with `lim` parsed; cond maps a
    condition's name to its value (a float or a list of strings). Refuses a table whose limit is not its figure."""
    rows, cond = [], {}
    table = read_tsv(path)
    if table and sorted(table[0]) != sorted(COLUMNS):
        raise SpecError(f"{path}: columns {list(table[0])}, expected {COLUMNS}")
    seen = set()
    for r in table:
        where = f"{path}: row {r['row']}"
        if r["row"] in seen:
            raise SpecError(f"{where}: stated twice")
        seen.add(r["row"])
        if r["kind"] not in KINDS or r["binding"] not in BINDING:
            raise SpecError(f"{where}: kind {r['kind']} / binding {r['binding']}")
        if (r["kind"] == "cond") != (r["binding"] == "cond") or (r["kind"] == "info" and r["binding"] not in ("info", "stretch")):
            raise SpecError(f"{where}: kind {r['kind']} with binding {r['binding']}")
        if not r["reason"].strip() or r["reason"].strip() == "-":
            raise SpecError(f"{where}: no reason")
        fig = parse_figure(where, r["kind"], r["unit"], r["figure"])
        lim = parse_limit(where, r["kind"], r["limit"])
        if fig is None and lim is not None:
            raise SpecError(f"{where}: a limit ({r['limit']}) without the specification's figure")
        if r["kind"] in ("min", "max", "range", "cond") and lim is None:
            raise SpecError(f"{where}: a {r['kind']} row without a limit")
        if fig is not None and not _same(fig, lim):
            raise SpecError(f"{where}: limit {r['limit']} is not the specification's figure '{r['figure']}'")
        if r["kind"] == "cond":
            cond[r["row"]] = lim
        else:
            r["lim"] = lim
            rows.append(r)
    return rows, cond


_cache = {}


def load(block):
    """(rows, cond) of a block (a name or a flow.blocks.Block), checked against every other block's table."""
    name = block if isinstance(block, str) else block.name
    if name not in _cache:
        check_all()
        _cache[name] = load_file(blocks.load(name).spec_path)
    return _cache[name]


def check_all(names=None):
    """Every block's table loads, and a row or condition two blocks share is stated the same way in both."""
    stated = {}
    for n in names or blocks.names():
        path = blocks.load(n).spec_path
        for r in read_tsv(path):
            mine = (r["unit"], r["kind"], r["figure"], r["limit"])
            if r["row"] in stated and stated[r["row"]][0] != mine:
                raise SpecError(f"row {r['row']}: {path} states {mine}, {stated[r['row']][1]} states {stated[r['row']][0]}")
            stated.setdefault(r["row"], (mine, path))
        load_file(path)


def row(block, name):
    for r in load(block)[0]:
        if r["row"] == name:
            return r
    raise SpecError(f"block {block}: no spec row {name}")


def bench_params(block):
    """The block's bench conditions as ngspice .param values in SI units (every numeric condition in a unit of SI,
    in table order), except the supply: a run's vdd is its corner's (flow/corners.tsv)."""
    rows = read_tsv(blocks.load(block).spec_path if isinstance(block, str) else block.spec_path)
    cond = load(block)[1]
    return {r["row"]: cond[r["row"]] * SI[r["unit"]] for r in rows
            if r["kind"] == "cond" and r["unit"] in SI and isinstance(cond[r["row"]], float) and r["row"] != "vdd"}


def mc_seeds(block):
    return list(range(1, int(load(block)[1]["mc_seeds"]) + 1))


if __name__ == "__main__":
    # spec.py cond BLOCK NAME: a condition's value, for the Makefile (spec.py cond sro_core mc_seeds -> 20)
    import sys
    if len(sys.argv) != 4 or sys.argv[1] != "cond":
        sys.exit("usage: python3 -m flow.spec cond BLOCK NAME")
    v = load(sys.argv[2])[1][sys.argv[3]]
    print(",".join(v) if isinstance(v, list) else f"{v:g}")
