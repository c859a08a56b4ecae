#!/usr/bin/env python3
"""Every gate of the specification table has a case just past its limit that must fail and one just inside that
must pass (tests/cases/gates.tsv on tests/cases/results_base.tsv), run through flow/spec_table.py --block sro_core as
the flow runs it. The Monte Carlo gate is run from the seeds up: blocks/sro_core/mc_stats.py on 20 committed seeds
whose spread puts mean - 3 sigma just past / just inside the limit, then the spec table. A seed whose rerun differs
must fail mc_stats. Bad input is refused (exit 2, no table written): a specification table whose limit is not its
figure, for each kind (min, max, range at either edge, a numeric and a list condition), while the same figure
written another way is read; a malformed results file. A row that two blocks state differently is refused by
flow.spec.check_all (a planted blocks folder through CLARQ_BLOCKS_DIR), the same row stated alike is not.

Prints the gate table (gate, case, expected, got) and writes it to build/gates_spec.tsv for `make gates`
(flow/gates.py). Exit 1 if a case does not come out as expected.
"""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from flow import blocks  # noqa: E402
from flow.tables import read_tsv  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BLOCK = blocks.load("sro_core")
SPEC = BLOCK.spec_path
MC = BLOCK.corner("mc")
SPEC_TABLE = os.path.join(ROOT, "flow", "spec_table.py")
MC_STATS = os.path.join(ROOT, "blocks", "sro_core", "mc_stats.py")


def run(script, *args, env=None):
    return subprocess.run([sys.executable, script, *args], capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))


def spec_table(results, d, strict=False, spec=None):
    out = os.path.join(d, "spec_out")
    shutil.rmtree(out, ignore_errors=True)
    p = run(SPEC_TABLE, "--block", BLOCK.name, "--results", results, "--out-dir", out,
            *(["--spec", spec] if spec else []), *(["--strict"] if strict else []))
    return p, out


def outcome(results, d, view, corner, row):
    """('pass' | 'fail', evidence) with every way the table reports it checked to agree."""
    p, out = spec_table(results, d)
    assert p.returncode == 0, p.stdout + p.stderr
    head = f"Not met ({BLOCK.name}):"
    assert head in p.stdout, f"no '{head}' line"
    unmet = p.stdout.split(head, 1)[1]
    written = read_tsv(os.path.join(out, "unmet.tsv")) if os.path.exists(os.path.join(out, "unmet.tsv")) else None
    assert written is not None, "no unmet.tsv written"
    strict = spec_table(results, d, strict=True)[0].returncode
    if unmet.strip() == "none":
        assert strict == 0, "UNMET empty but --strict failed"
        assert not written, f"UNMET printed empty, unmet.tsv holds {written}"
        return "pass", "UNMET: none"
    assert strict == 1, "UNMET not empty but --strict passed"
    lines = [l.strip() for l in unmet.splitlines() if l.strip().startswith("- ")]
    assert sorted(w["row"] for w in written) == sorted(l[2:].split()[0] for l in lines), \
        f"unmet.tsv {written} is not the printed UNMET {lines}"
    if row != "-":
        hit = [l for l in lines if l.startswith(f"- {row} ")]
        assert hit, f"UNMET does not name row {row}: {lines}"
        where = f"{view}/{corner}"
        assert where in hit[0] or hit[0].endswith("no measurement"), f"UNMET row {row} does not name {where}: {hit[0]}"
        status = [l.rstrip("\n").split("\t") for l in open(os.path.join(out, "spec.tsv"))]
        if any(s[:3] == [row, view, corner] for s in status):
            assert any(s[:3] == [row, view, corner] and s[5] == "FAIL" for s in status), status
        return "fail", hit[0][2:]
    return "fail", "; ".join(l[2:] for l in lines)


def compose(base, row, view, corner, value, path):
    lines = [l for l in open(base) if not l.startswith("#")]
    out, done = [lines[0]], row == "-"
    for l in lines[1:]:
        c = l.rstrip("\n").split("\t")
        if c[:3] == [row, view, corner]:
            done = True
            if value == "DROP":
                continue
            l = "\t".join(c[:3] + [value]) + "\n"
        out.append(l)
    if not done:
        out.append("\t".join([row, view, corner, value]) + "\n")
    open(path, "w").writelines(out)


def spec_with(path, row, limit):
    """A copy of the block's spec table with row `row`'s limit column set to `limit` (its figure unchanged)."""
    lines, hit = [], False
    for l in open(SPEC):
        c = l.rstrip("\n").split("\t")
        if not l.startswith("#") and c[0] == row:
            c[5], hit = limit, True
            l = "\t".join(c) + "\n"
        lines.append(l)
    assert hit, f"no row {row} in {SPEC}"
    open(path, "w").writelines(lines)
    return path


def planted_blocks(d, vdd_figure, vdd_limit):
    """A blocks folder holding sro_core and quench as declared, quench's vdd row stated with this figure and limit."""
    folder = os.path.join(d, "blocks_planted")
    shutil.rmtree(folder, ignore_errors=True)
    for name in ("sro_core", "quench"):
        src = blocks.load(name).folder
        os.makedirs(os.path.join(folder, name))
        for f in ("block.toml", "spec.tsv", "faults.tsv"):
            shutil.copy(os.path.join(src, f), os.path.join(folder, name, f))
    p = os.path.join(folder, "quench", "spec.tsv")
    lines = []
    for l in open(p):
        c = l.rstrip("\n").split("\t")
        if not l.startswith("#") and c[0] == "vdd":
            c[4], c[5] = vdd_figure, vdd_limit
            l = "\t".join(c) + "\n"
        lines.append(l)
    open(p, "w").writelines(lines)
    return folder


def main():
    table = []
    base = os.path.join(CASES, "results_base.tsv")
    with tempfile.TemporaryDirectory() as d:
        for case in read_tsv(os.path.join(CASES, "gates.tsv")):
            res = os.path.join(d, "results.tsv")
            compose(base, case["row"], case["view"], case["corner"], case["value"], res)
            try:
                got, ev = outcome(res, d, case["view"], case["corner"], case["row"])
            except AssertionError as e:
                got, ev = "error", str(e)
            gate = case["row"] if case["row"] != "-" else "all rows"
            change = "none" if case["row"] == "-" else f"{case['row']} {case['view']}/{case['corner']} = {case['value']}"
            table.append((f"spec {gate}", case["case"], change, case["expect"], got, ev))
        # The screening view stands in where the full extracted view has no figure: a corner held by the screen
        # alone (every extracted row there moved to view `screen`) is judged like any other, and is not missing.
        for case, value, expect in (("screen_stands_in_past", "34.99", "fail"), ("screen_stands_in_inside", "35.01", "pass")):
            res = os.path.join(d, "results.tsv")
            with open(res, "w") as f:
                for l in open(base):
                    if l.startswith("#"):
                        continue
                    c = l.rstrip("\n").split("\t")
                    if c[1:3] == ["extracted", "ff_typ_typ_85"]:
                        c[1] = "screen"
                        if c[0] == "gain":
                            c[3] = value
                    f.write("\t".join(c) + "\n")
            try:
                got, ev = outcome(res, d, "screen", "ff_typ_typ_85", "gain")
            except AssertionError as e:
                got, ev = "error", str(e)
            table.append(("spec gain (screen)", case, f"extracted rows of ff_typ_typ_85 only on the screen, gain {value}",
                          expect, got, ev))
        # Monte Carlo: from the seeds to the gate
        for name, expect in (("past", "fail"), ("inside", "pass")):
            out = os.path.join(d, "mc.tsv")
            p = run(MC_STATS, "--meas", os.path.join(CASES, f"mc_seeds_{name}.tsv"), "--out", out)
            if p.returncode != 0:
                table.append(("MC spread", f"mc_seeds_{name}", "20 seeds", expect, "error", p.stdout + p.stderr))
                continue
            r = read_tsv(out)[0]
            value = r["value"]
            res = os.path.join(d, "results.tsv")
            compose(base, "gain_mc", "extracted", MC, value, res)
            try:
                assert (r["row"], r["view"], r["corner"]) == ("gain_mc", "extracted", MC), f"mc_stats wrote {r}"
                got, ev = outcome(res, d, "extracted", MC, "gain_mc")
            except AssertionError as e:
                got, ev = "error", str(e)
            table.append(("MC spread", f"mc_seeds_{name}", f"20 seeds, mean - 3 sigma {float(value):.2f} dB",
                          expect, got, ev))
        # a fixed seed must give a fixed result: a rerun that differs fails mc_stats, one that agrees passes
        for case, gain, expect in (("seed_rerun_differs", "38.4", "fail"), ("seed_rerun_same", None, "pass")):
            meas = os.path.join(d, "rerun.tsv")
            shutil.copy(os.path.join(CASES, "mc_seeds_inside.tsv"), meas)
            first = {r["name"]: r["value"] for r in read_tsv(meas) if r["corner"] == f"{MC}#1"}
            with open(meas, "a") as f:
                f.write(f"extracted\t{MC}#1r\tmc_c16\tgain_db\t{gain or first['gain_db']}\n"
                        f"extracted\t{MC}#1r\tmc_c16\tsig_over_selfstart_db\t{first['sig_over_selfstart_db']}\n")
            p = run(MC_STATS, "--meas", meas, "--out", os.path.join(d, "mc.tsv"))
            got = "fail" if p.returncode == 1 and "different figures" in p.stdout else \
                "pass" if p.returncode == 0 and "identical figures" in p.stdout else f"exit {p.returncode}"
            table.append(("MC seed", case, f"seed 1 rerun gives gain {gain or first['gain_db']}", expect, got,
                          (p.stdout.strip().splitlines() or ["-"])[-1]))
        # a limit is the specification's figure: a table whose limit is not its figure is refused (exit 2, no table),
        # the same figure written another way is read
        for case, row, limit, expect in (
                ("min_limit_off", "gain", "35.01", "fail"), ("min_limit_same", "gain", "35.0", "pass"),
                ("max_limit_off", "i_avg", "1.501", "fail"), ("max_limit_same", "i_avg", "1.50", "pass"),
                ("range_hi_off", "f0", "4.05..4.96", "fail"), ("range_lo_off", "f0", "4.04..4.95", "fail"),
                ("range_same", "f0", "4.050..4.950", "pass"),
                ("cond_number_off", "fin_c", "4.55", "fail"), ("cond_number_same", "fin_c", "4.50", "pass"),
                ("cond_list_off", "pvt_temp", "-40,27,125", "fail"), ("cond_list_short", "pvt_mos",
                                                                      "mos_tt,mos_ss,mos_ff,mos_sf", "fail"),
                ("cond_list_same", "pvt_temp", "-40.0,27,85", "pass")):
            spec = spec_with(os.path.join(d, "spec.tsv"), row, limit)
            p, out = spec_table(base, d, spec=spec)
            if p.returncode == 2 and "is not the specification's figure" in p.stderr and not os.path.exists(out):
                got = "fail"
            elif p.returncode == 0 and os.path.exists(os.path.join(out, "rows.tsv")):
                got = "pass"
            else:
                got = f"exit {p.returncode}"
            kind = next(r["kind"] for r in read_tsv(SPEC) if r["row"] == row)
            table.append((f"spec limit ({kind})", case, f"{row} limit -> {limit}", expect, got,
                          p.stderr.strip() or "read"))
        # one specification over the blocks: a row two blocks state differently is refused by check_all
        check = "from flow import spec; spec.check_all(); print('check_all: ok')"
        for case, fig, lim, expect in (("row_two_ways", "1.25 V", "1.25", "fail"), ("row_alike", "1.2 V", "1.2", "pass")):
            folder = planted_blocks(d, fig, lim)
            p = subprocess.run([sys.executable, "-c", check], capture_output=True, text=True, cwd=ROOT,
                               env=dict(os.environ, CLARQ_BLOCKS_DIR=folder))
            got = "fail" if p.returncode != 0 and "SpecError" in p.stderr and "row vdd" in p.stderr else \
                "pass" if p.returncode == 0 and "check_all: ok" in p.stdout else f"exit {p.returncode}"
            table.append(("spec blocks", case, f"quench states vdd '{fig}' / {lim}, sro_core '1.2 V' / 1.2", expect, got,
                          (p.stderr.strip().splitlines() or p.stdout.strip().splitlines() or ["-"])[-1]))
        # a malformed results file is refused and leaves no table behind
        bad = os.path.join(d, "bad.tsv")
        open(bad, "w").write("row\tview\tcorner\tvalue\ngain\textracted\n")
        p, out = spec_table(bad, d)
        table.append(("spec input", "results_malformed", "a results line with 2 of 4 fields", "fail",
                      "fail" if p.returncode == 2 and not os.path.exists(out) else "pass", p.stderr.strip()))
    head = ("gate", "case", "change", "expected", "got", "ok", "evidence")
    rows = [r[:5] + ("yes" if r[3] == r[4] else "NO", r[5].replace("\n", " ")) for r in table]
    w = [max(len(r[i]) for r in rows + [head]) for i in range(len(head) - 1)]
    print("Gate cases of the specification table (tests/cases, flow/spec_table.py --block sro_core):")
    for r in [head] + rows:
        print("  " + "  ".join(c.ljust(w[i]) for i, c in enumerate(r[:-1])) + "  " + r[-1][:160])
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "gates_spec.tsv"), "w") as f:
        f.write("\t".join(head[:6] + ("time", "evidence")) + "\n")
        f.write("".join("\t".join(r[:6] + ("-", r[6])) + "\n" for r in rows))
    bad = [r[1] for r in rows if r[5] != "yes"]
    if bad:
        print("test_gates: FAILED cases: " + ", ".join(bad))
        return 1
    print(f"test_gates: ok ({len(rows)} cases)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
