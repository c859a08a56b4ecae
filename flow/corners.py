"""The corners: flow/corners.tsv, one table (name, MOS / MIM / RES sections, temperature, supply, the metal corner
that goes with the RES section, and the named sets each corner belongs to). Nothing else defines a corner: a run's
.lib and .temp lines are written from here (inc_text), and its supply is the corner's.
"""
import os

from flow.tables import read_tsv

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "corners.tsv")
COLUMNS = ["name", "mos", "mim", "res", "temp", "vdd", "metal", "sets"]
# The kit's model files, one per column: a corner loads one section of each.
LIBS = (("mos", "cornerMOSlv.lib"), ("mim", "cornerCAP.lib"), ("res", "cornerRES.lib"))
# The spirals' metal corner for each RES section (the spiral model follows the section's rsh_rppd).
METAL = {"res_typ": "typ", "res_wcs": "max", "res_bcs": "min"}


class CornerError(ValueError):
    pass


_table = {}


def table(path=TABLE):
    """name -> corner dict (temp and vdd as floats, sets as a list), in the table's order. Checked when read."""
    if path not in _table:
        rows = read_tsv(path)
        if rows and list(rows[0]) != COLUMNS:
            raise CornerError(f"{path}: columns {list(rows[0])}, expected {COLUMNS}")
        out = {}
        for r in rows:
            if r["name"] in out:
                raise CornerError(f"{path}: corner {r['name']} twice")
            for key, prefix in (("mos", "mos_"), ("mim", "cap_"), ("res", "res_")):
                if not r[key].startswith(prefix):
                    raise CornerError(f"{path}: corner {r['name']}: {key} section {r[key]} is not {prefix}*")
            if METAL.get(r["res"]) != r["metal"]:
                raise CornerError(f"{path}: corner {r['name']}: metal {r['metal']} does not go with {r['res']}")
            c = dict(r, temp=float(r["temp"]), vdd=float(r["vdd"]), sets=[s for s in r["sets"].split(",") if s])
            out[r["name"]] = c
        _table[path] = out
    return _table[path]


def corner(name, path=TABLE):
    t = table(path)
    if name not in t:
        raise CornerError(f"unknown corner {name} (not in {os.path.relpath(path)})")
    return t[name]


def corner_set(name, path=TABLE):
    """The corners of a named set, in the table's order."""
    got = [c for c, x in table(path).items() if name in x["sets"]]
    if not got:
        raise CornerError(f"no corner set {name} in {path}")
    return got


def inc_text(c):
    """The .lib and .temp lines a run includes for corner c."""
    lines = [f"* corner {c['name']}: {legend(c)} (flow/corners.tsv)"]
    lines += [f".lib {lib} {c[key]}" for key, lib in LIBS]
    lines.append(f".temp {c['temp']:g}")
    return "\n".join(lines) + "\n"


def legend(c):
    """'tt_typ_typ_27 = mos_tt/cap_typ/res_typ 27 C 1.2 V'."""
    return f"{c['name']} = {c['mos']}/{c['mim']}/{c['res']} {c['temp']:g} C {c['vdd']:g} V"


def pvt_point(c):
    """The corner as a point of the PVT set: mismatch sections count as their global corner."""
    strip = lambda s: s.replace("_mismatch", "")
    return strip(c["mos"]), strip(c["mim"]), strip(c["res"]), c["temp"], c["vdd"]


def spec_pvt_set(cond):
    """The specification's PVT set from a block's conditions: pvt_mos x pvt_mim x pvt_res x pvt_temp at vdd."""
    return {(m, cap, r, float(t), float(cond["vdd"])) for m in cond["pvt_mos"] for cap in cond["pvt_mim"]
            for r in cond["pvt_res"] for t in cond["pvt_temp"]}


def nominal_twin(name, path=TABLE):
    """The corner of the same sections and temperature at the nominal supply and without mismatch: the corner
    whose calibration a supply or Monte Carlo corner uses. A corner of the pvt set is its own twin."""
    c = corner(name, path)
    if "pvt" in c["sets"]:
        return name
    mos, mim, res, temp, _ = pvt_point(c)
    twins = [n for n, x in table(path).items() if "pvt" in x["sets"]
             and (x["mos"], x["mim"], x["res"], x["temp"]) == (mos, mim, res, temp)]
    if len(twins) != 1:
        raise CornerError(f"corner {name}: {len(twins)} corners of the pvt set share its sections and temperature")
    return twins[0]
