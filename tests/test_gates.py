#!/usr/bin/env python3
"""Every gate of the specification table has a case just past its limit that must fail and one just inside
that must pass (tests/cases/gates.tsv on tests/cases/results_base.tsv), run through scripts/spec_table.py as
the flow runs it. The Monte Carlo gate is run from the seeds up: scripts/mc_stats.py on 20 committed seeds
whose spread puts mean - 3 sigma just past / just inside the limit, then the spec table. A seed whose rerun
differs must fail mc_stats. Bad input (a limit moved by more than 2x, a malformed results file) is refused.

Prints the gate table (gate, case, expected, got) and writes it to build/gates_spec.tsv for `make gates`.
"""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import specdb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SPEC = os.path.join(ROOT, "spec", "spec.tsv")


def run(script, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), *args], capture_output=True, text=True)


def spec_table(results, d, strict=False):
    out = os.path.join(d, "spec_out.tsv")
    p = run("spec_table.py", "--spec", SPEC, "--results", results, "--out", out, *(["--strict"] if strict else []))
    return p, out


def outcome(results, d, view, corner, row):
    """('pass' | 'fail', evidence) with every way the table reports it checked to agree."""
    p, out = spec_table(results, d)
    assert p.returncode == 0, p.stdout + p.stderr
    unmet = p.stdout.split("UNMET:", 1)[1]
    strict = spec_table(results, d, strict=True)[0].returncode
    if unmet.strip() == "none":
        assert strict == 0, "UNMET empty but --strict failed"
        return "pass", "UNMET: none"
    assert strict == 1, "UNMET not empty but --strict passed"
    lines = [l.strip() for l in unmet.splitlines() if l.strip().startswith("- ")]
    if row != "-":
        hit = [l for l in lines if l.startswith(f"- {row} ")]
        assert hit, f"UNMET does not name row {row}: {lines}"
        where = f"{view}/{corner}"
        assert where in hit[0] or hit[0].endswith("no measurement"), f"UNMET row {row} does not name {where}: {hit[0]}"
        status = [l.rstrip("\n").split("\t") for l in open(out)]
        if os.path.exists(out) and any(s[:3] == [row, view, corner] for s in status):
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


def main():
    table, bad = [], []
    base = os.path.join(CASES, "results_base.tsv")
    with tempfile.TemporaryDirectory() as d:
        for case in specdb.read_tsv(os.path.join(CASES, "gates.tsv")):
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
        for case, value, expect in (("screen_stands_in_past", "34.9", "fail"), ("screen_stands_in_inside", "35.1", "pass")):
            res = os.path.join(d, "results.tsv")
            with open(res, "w") as f:
                for l in open(base):
                    if l.startswith("#"):
                        continue
                    c = l.rstrip("\n").split("\t")
                    if c[1:3] == ["extracted", "ff_typ_85"]:
                        c[1] = "screen"
                        if c[0] == "gain":
                            c[3] = value
                    f.write("\t".join(c) + "\n")
            try:
                got, ev = outcome(res, d, "screen", "ff_typ_85", "gain")
            except AssertionError as e:
                got, ev = "error", str(e)
            table.append(("spec gain (screen)", case, f"extracted rows of ff_typ_85 only on the screen, gain {value}",
                          expect, got, ev))
        # Monte Carlo: from the seeds to the gate
        for name, expect in (("past", "fail"), ("inside", "pass")):
            out = os.path.join(d, "mc.tsv")
            p = run("mc_stats.py", "--meas", os.path.join(CASES, f"mc_seeds_{name}.tsv"), "--out", out)
            assert p.returncode == 0, p.stdout + p.stderr
            value = specdb.read_tsv(out)[0]["value"]
            res = os.path.join(d, "results.tsv")
            compose(base, "gain_mc", "extracted", "tt_mm", value, res)
            try:
                got, ev = outcome(res, d, "extracted", "tt_mm", "gain_mc")
            except AssertionError as e:
                got, ev = "error", str(e)
            table.append(("MC spread", f"mc_seeds_{name}", f"20 seeds, mean - 3 sigma {float(value):.2f} dB",
                          expect, got, ev))
        # a fixed seed must give a fixed result: a rerun that differs fails mc_stats
        meas = os.path.join(d, "rerun.tsv")
        shutil.copy(os.path.join(CASES, "mc_seeds_inside.tsv"), meas)
        with open(meas, "a") as f:
            f.write("extracted\ttt_mm#1r\tmc\tgain_db\t38.4\nextracted\ttt_mm#1r\tmc\tsig_over_selfstart_db\t50\n")
        p = run("mc_stats.py", "--meas", meas, "--out", os.path.join(d, "mc.tsv"))
        table.append(("MC seed", "seed_rerun_differs", "seed 1 rerun gives another gain", "fail",
                      "fail" if p.returncode == 1 and "different" in p.stdout else "pass",
                      (p.stdout.strip().splitlines() or ["-"])[-1]))
        # the factor-of-2 rule on the limits
        spec = os.path.join(d, "spec.tsv")
        text = open(SPEC).read().replace("\tmin\t>= 35 dB\t35\t35\tbinding\t-", "\tmin\t>= 35 dB\t35\t71\tbinding\tmoved")
        assert text != open(SPEC).read(), "gain row not found in spec/spec.tsv"
        open(spec, "w").write(text)
        p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spec_table.py"), "--spec", spec,
                            "--results", base, "--out", os.path.join(d, "never.tsv")], capture_output=True, text=True)
        table.append(("spec limit", "limit_moved_2x", "gain limit 35 -> 71 dB", "fail",
                      "fail" if p.returncode == 2 and "factor of 2" in p.stderr else "pass", p.stderr.strip()))
        # a malformed results file is refused and leaves no table behind
        bad = os.path.join(d, "bad.tsv")
        open(bad, "w").write("row\tview\tcorner\tvalue\ngain\textracted\n")
        never = os.path.join(d, "never.tsv")
        p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "spec_table.py"), "--spec", SPEC,
                            "--results", bad, "--out", never], capture_output=True, text=True)
        table.append(("spec input", "results_malformed", "a results line with 2 of 4 fields", "fail",
                      "fail" if p.returncode == 2 and not os.path.exists(never) else "pass", p.stderr.strip()))
    head = ("gate", "case", "change", "expected", "got", "ok", "evidence")
    rows = [r[:5] + ("yes" if r[3] == r[4] else "NO", r[5]) for r in table]
    w = [max(len(r[i]) for r in rows + [head]) for i in range(len(head) - 1)]
    print("Gate cases of the specification table (tests/cases):")
    for r in [head] + rows:
        print("  " + "  ".join(c.ljust(w[i]) for i, c in enumerate(r[:-1])) + "  " + r[-1])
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
