#!/usr/bin/env python3
"""The spirals' metal corner in the netlist follows the kit's RES corner and the temperature as the model says.

For each RES section and temperature of the brief's PVT set (spec cond rows pvt_res x pvt_temp: every metal corner
the spiral model has, whether or not the table's corners use it yet; the table's 45 corners are all res_typ)
ngspice measures the DC resistance of the tank spiral ind_p in the generator's SPICE view (`spirals_sro_core`,
ind_n left open), with the kit's sections loaded as a corner file loads them, and compares it with `sro-gen spiral`
at the metal corner that RES section maps to (res_typ -> typ, res_wcs -> max, res_bcs -> min) and that
temperature: within 1 %. A RES section or temperature the netlist ignored, a swapped min/max, or a TC of the wrong
sign fails.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "target", "release", "sro-gen")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import specdb  # noqa: E402

MAP = {"res_typ": "typ", "res_wcs": "max", "res_bcs": "min"}


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(pdk_root, "ihp-sg13g2")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    with tempfile.TemporaryDirectory() as d:
        p = subprocess.run([GEN, "--out", os.path.join(d, "v")], capture_output=True, text=True, env=env)
        assert p.returncode == 0, p.stderr
        cdl = open(os.path.join(d, "v", "sro.cdl")).read()
        w, s, dd, n = re.search(r"^LLind_p .* inductor w=([\d.]+)u s=([\d.]+)u d=([\d.]+)u nr_r=(\d+)", cdl, re.M).groups()
        shutil.copy(os.path.join(kit, "libs.tech/ngspice/.spiceinit"), d)
        rows, bad = [], []
        cond = specdb.conditions()
        points = [(res, float(t)) for res in cond["pvt_res"].split(",") for t in cond["pvt_temp"].split(",")]
        for res, temp in points:
            c = f"{res}_{temp:g}"
            inc = os.path.join(d, f"{c}.inc")
            open(inc, "w").write(f".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib {res}\n"
                                 f".temp {temp:g}\n")
            deck = os.path.join(d, f"{c}.cir")
            open(deck, "w").write(
                f"* spiral metal corner, {c}\n.include {inc}\n"
                f".include {d}/v/sro.spice\n"
                "V1 a 0 0\nXs a b x y 0 spirals_sro_core\nVb b 0 1m\nRx x 0 1e12\nRy y 0 1e12\n"
                ".control\nset num_threads=1\nop\nlet r = 1m/abs(i(Vb))\necho MEAS r $&r\n.endc\n.end\n")
            p = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=d, env=env)
            m = re.search(r"^MEAS r (\S+)", p.stdout, re.M)
            assert m, f"{c}: ngspice gave no resistance\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}"
            r_spice = float(m.group(1))
            q = subprocess.run([GEN, "spiral", "--turns", n, "--width", w, "--space", s, "--inner-d", dd, "--metal",
                                MAP[res], "--temp", f"{temp:g}"], capture_output=True, text=True, env=env)
            assert q.returncode == 0, q.stderr
            r_model = float(re.search(r"^R_dc\t(\S+)", q.stdout, re.M).group(1))
            err = r_spice / r_model - 1
            ok = abs(err) < 0.01
            rows.append(f"  {res:8s} {temp:>5} C  netlist {r_spice:.4f} ohm  model ({MAP[res]}, {temp} C) "
                        f"{r_model:.4f} ohm  {100 * err:+.2f} %  {'ok' if ok else 'FAIL'}")
            if not ok:
                bad.append(c)
    print("Spiral metal corner: the netlist's DC resistance of ind_p vs the model at each RES section's metal and temperature")
    print("\n".join(rows))
    if bad:
        print("test_spiral_corner: FAILED " + ", ".join(bad))
        return 1
    print("test_spiral_corner: ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
