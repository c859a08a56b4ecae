#!/usr/bin/env python3
"""The spirals' metal corner in the netlist follows the kit's RES corner and the temperature as the model says.

For each RES section and temperature of the specification's PVT set (blocks/sro_core/spec.tsv cond rows pvt_res x
pvt_temp: every metal corner the spiral model has) ngspice measures the DC resistance of the tank spiral ind_p in the
generator's SPICE view (`sro-gen --block sro_core --out DIR`: <top>.spice, subckt spirals_<top>, ind_n left open),
with the kit's sections loaded as the flow loads a corner (flow/corners.py inc_text of the corner of flow/corners.tsv
at mos_tt / cap_typ, that RES section and that temperature), and compares it with `sro-gen spiral` at the metal
corner flow/corners.tsv's metal column gives that RES section (one metal corner per RES section over the whole
table) and that temperature: within 1 %. A RES section or temperature the netlist ignored, a swapped min/max, or a
TC of the wrong sign fails. Prints the table of cases; exit 1 on any failure.

SRO_GEN: the generator to run (default target/release/sro-gen).
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.environ.get("SRO_GEN") or os.path.join(ROOT, "target", "release", "sro-gen")
sys.path.insert(0, ROOT)
from flow import blocks, corners, spec  # noqa: E402


def metal_of(res):
    """The metal corner flow/corners.tsv gives a RES section: the one value of its metal column over every corner
    that loads that section."""
    got = {c["metal"] for c in corners.table().values() if c["res"] == res}
    if len(got) != 1:
        raise ValueError(f"flow/corners.tsv: RES section {res} goes with metal corners {sorted(got)}")
    return got.pop()


def corner_at(res, temp):
    """The corner of the table at mos_tt / cap_typ, RES section res, temperature temp, nominal supply, no mismatch."""
    hits = [c for c in corners.table().values() if (c["mos"], c["mim"], c["res"], c["temp"]) == ("mos_tt", "cap_typ", res, temp)
            and "pvt" in c["sets"]]
    if len(hits) != 1:
        raise ValueError(f"flow/corners.tsv: {len(hits)} pvt corners at mos_tt/cap_typ/{res}/{temp:g} C")
    return hits[0]


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(pdk_root, "ihp-sg13g2")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    block = blocks.load("sro_core")
    top = block.top
    with tempfile.TemporaryDirectory() as d:
        p = subprocess.run([GEN, "--block", block.name, "--out", os.path.join(d, "v")], capture_output=True, text=True,
                           env=env)
        assert p.returncode == 0, p.stdout[-2000:] + p.stderr
        cdl = open(os.path.join(d, "v", f"{top}.cdl")).read()
        w, s, dd, n = re.search(r"^LLind_p .* inductor w=([\d.]+)u s=([\d.]+)u d=([\d.]+)u nr_r=(\d+)", cdl, re.M).groups()
        shutil.copy(os.path.join(kit, "libs.tech/ngspice/.spiceinit"), d)
        rows, bad = [], []
        cond = spec.load(block)[1]
        points = [(res, float(t)) for res in cond["pvt_res"] for t in cond["pvt_temp"]]
        for res, temp in points:
            metal = metal_of(res)
            c = corner_at(res, temp)
            inc = os.path.join(d, f"{c['name']}.inc")
            open(inc, "w").write(corners.inc_text(c))
            deck = os.path.join(d, f"{c['name']}.cir")
            open(deck, "w").write(
                f"* spiral metal corner, {c['name']}\n.include {inc}\n"
                f".include {d}/v/{top}.spice\n"
                f"V1 a 0 0\nXs a b x y 0 spirals_{top}\nVb b 0 1m\nRx x 0 1e12\nRy y 0 1e12\n"
                ".control\nset num_threads=1\nop\nlet r = 1m/abs(i(Vb))\necho MEAS r $&r\n.endc\n.end\n")
            p = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=d, env=env)
            m = re.search(r"^MEAS r (\S+)", p.stdout, re.M)
            assert m, f"{c['name']}: ngspice gave no resistance\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}"
            r_spice = float(m.group(1))
            q = subprocess.run([GEN, "spiral", "--turns", n, "--width", w, "--space", s, "--inner-d", dd, "--metal",
                                metal, "--temp", f"{temp:g}"], capture_output=True, text=True, env=env)
            assert q.returncode == 0, q.stderr
            r_model = float(re.search(r"^R_dc\t(\S+)", q.stdout, re.M).group(1))
            err = r_spice / r_model - 1
            ok = abs(err) < 0.01
            rows.append((c["name"], res, f"{temp:g} C", metal, f"{r_spice:.4f}", f"{r_model:.4f}", f"{100 * err:+.2f} %",
                         "yes" if ok else "NO"))
            if not ok:
                bad.append(c["name"])
    print("Spiral metal corner: the netlist's DC resistance of ind_p (ohm) vs the model at each RES section's metal "
          "corner (flow/corners.tsv) and temperature")
    head = ("corner", "RES", "T", "metal", "netlist", "model", "diff", "ok")
    w = [max(len(r[i]) for r in rows + [head]) for i in range(len(head))]
    for r in [head] + rows:
        print("  " + "  ".join(x.ljust(w[i]) for i, x in enumerate(r)))
    if bad:
        print("test_spiral_corner: FAILED " + ", ".join(bad))
        return 1
    print(f"test_spiral_corner: ok ({len(rows)} cases)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
