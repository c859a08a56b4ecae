#!/usr/bin/env python3
"""blocks/sro_core/compare_table.py: the block's specification table against the one printed before the blocks became
folders, on planted tables (`row view corner value limit status`, as flow/spec_table.py writes spec.tsv).

- the old corner names map onto the corner table's (flow/corners.tsv): tt -> tt_typ_typ_27, ss_wcs_85 ->
  ss_wcs_typ_85, ff_bcs_m40 -> ff_bcs_typ_m40, tt_mm -> tt_typ_typ_27_mm, tt#vdd1.14 -> tt_typ_typ_27_1v14,
  tt#step -> tt_typ_typ_27#step, and a name that is not <mos>_<mim>_<temp> is bad input (exit 2);
- a table equal to the fixture (the fixture in the old names) passes;
- a value changed at the last printed digit (the row's unit's decimals: GHz 4, dB 2, mA 4, % 2, codes 0) fails; one
  changed below the printed digit passes, in dB, GHz, mA and a code row;
- a row missing from either side fails; a status or a limit that differs fails.
Prints the table of cases; exit 1 on any failure.
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SC = os.path.join(ROOT, "blocks", "sro_core")
sys.path.insert(0, SC)
sys.path.insert(0, ROOT)
import compare_table  # noqa: E402

COMPARE = os.path.join(SC, "compare_table.py")
HEAD = "row\tview\tcorner\tvalue\tlimit\tstatus\n"
# (row, view, old corner, new corner, value, limit, status)
ROWS = [
    ("f0", "extracted", "tt", "tt_typ_typ_27", "4.51234", "4.05..4.95", "pass"),
    ("f0", "extracted", "ss_wcs_85", "ss_wcs_typ_85", "4.48871", "4.05..4.95", "pass"),
    ("gain", "extracted", "tt", "tt_typ_typ_27", "51.5861", "35", "pass"),
    ("gain", "extracted", "ff_bcs_m40", "ff_bcs_typ_m40", "39.2577", "35", "pass"),
    ("i_avg", "extracted", "tt", "tt_typ_typ_27", "0.117914", "1.5", "pass"),
    ("trim_code", "extracted", "tt", "tt_typ_typ_27", "16", "-", "info"),
    ("gain_mc", "screen", "tt_mm", "tt_typ_typ_27_mm", "36.912", "35", "pass"),
    ("f0_vdd", "screen", "tt#vdd1.14", "tt_typ_typ_27_1v14", "4.50412", "-", "info"),
    ("step_gain_db", "extracted", "tt#step", "tt_typ_typ_27#step", "0.18", "0.5", "pass"),
    ("area", "layout", "-", "-", "0.0945", "0.1", "pass"),
]
table = []


def record(case, expected, got, note=""):
    table.append((case, expected, got, "yes" if expected == got else "NO", note))


def write(path, rows):
    with open(path, "w") as f:
        f.write(HEAD + "".join("\t".join(r) + "\n" for r in rows))
    return path


def old_rows(changes=None, drop=None):
    out = []
    for r in ROWS:
        if drop == (r[0], r[2]):
            continue
        out.append([r[0], r[1], r[2], r[4], r[5], r[6]])
    return out


def new_rows(changes=None, drop=None):
    out = []
    for r in ROWS:
        if drop == (r[0], r[3]):
            continue
        row = [r[0], r[1], r[3], r[4], r[5], r[6]]
        for (name, corner, col), v in (changes or {}).items():
            if (r[0], r[3]) == (name, corner):
                row[{"value": 3, "limit": 4, "status": 5}[col]] = v
        out.append(row)
    return out


# the name map
for old, new in (("tt", "tt_typ_typ_27"), ("ss_wcs_85", "ss_wcs_typ_85"), ("ff_bcs_m40", "ff_bcs_typ_m40"),
                 ("sf_typ_85", "sf_typ_typ_85"), ("tt_mm", "tt_typ_typ_27_mm"), ("tt#vdd1.14", "tt_typ_typ_27_1v14"),
                 ("tt#vdd1.26", "tt_typ_typ_27_1v26"), ("tt#step", "tt_typ_typ_27#step"),
                 ("ss_wcs_85#step", "ss_wcs_typ_85#step"), ("-", "-")):
    try:
        got = compare_table.new_name(old)
    except ValueError as e:
        got = f"refused: {e}"
    record(f"name {old}", new, got)
for bad in ("tt_typ", "xx_typ_27", "tt#vdd1.5"):
    try:
        got = compare_table.new_name(bad)
    except ValueError:
        got = "refused"
    record(f"name {bad}", "refused", got)

with tempfile.TemporaryDirectory() as d:
    fixture = write(os.path.join(d, "fixture.tsv"), old_rows())

    def compare(case, rows, expect, fix=fixture):
        tab = write(os.path.join(d, f"{case}.tsv"), rows)
        p = subprocess.run([sys.executable, COMPARE, "--fixture", fix, "--table", tab], capture_output=True, text=True)
        got = {0: "pass", 1: "fail"}.get(p.returncode, f"exit {p.returncode}")
        note = next((l.strip() for l in p.stdout.splitlines() if l.strip().startswith("DIFFERS")), "")
        record(case, expect, got, note[:100] or (p.stderr.strip().splitlines() or [""])[-1][:100])

    compare("identical", new_rows(), "pass")
    # the printed digit: dB 2, GHz 4, mA 4, code 0 decimals
    for case, row, corner, value, expect in (
            ("dB_last_digit", "gain", "tt_typ_typ_27", "51.5961", "fail"),          # 51.59 -> 51.60
            ("dB_below_digit", "gain", "tt_typ_typ_27", "51.5889", "pass"),         # 51.59 either way
            ("dB_last_digit_down", "gain", "ff_bcs_typ_m40", "39.2477", "fail"),     # 39.26 -> 39.25
            ("GHz_last_digit", "f0", "ss_wcs_typ_85", "4.48881", "fail"),           # 4.4887 -> 4.4888
            ("GHz_below_digit", "f0", "ss_wcs_typ_85", "4.48868", "pass"),          # 4.4887 either way
            ("mA_last_digit", "i_avg", "tt_typ_typ_27", "0.118014", "fail"),        # 0.1179 -> 0.1180
            ("mA_below_digit", "i_avg", "tt_typ_typ_27", "0.117944", "pass"),       # 0.1179 either way
            ("code_changed", "trim_code", "tt_typ_typ_27", "17", "fail"),
            ("code_same_digits", "trim_code", "tt_typ_typ_27", "16.0", "pass"),
            ("mc_last_digit", "gain_mc", "tt_typ_typ_27_mm", "36.922", "fail"),     # old name tt_mm
            ("supply_last_digit", "f0_vdd", "tt_typ_typ_27_1v14", "4.50422", "fail"),  # old name tt#vdd1.14
            ("step_below_digit", "step_gain_db", "tt_typ_typ_27#step", "0.1804", "pass")):  # old name tt#step
        compare(case, new_rows({(row, corner, "value"): value}), expect)
    compare("row_missing_in_table", new_rows(drop=("gain", "ff_bcs_typ_m40")), "fail")
    fix_short = write(os.path.join(d, "fixture_short.tsv"), old_rows(drop=("gain", "ff_bcs_m40")))
    compare("row_missing_in_fixture", new_rows(), "fail", fix=fix_short)
    compare("status_differs", new_rows({("gain", "ff_bcs_typ_m40", "status"): "FAIL"}), "fail")
    compare("limit_differs", new_rows({("gain", "tt_typ_typ_27", "limit"): "36"}), "fail")
    compare("corner_of_another_supply", [r if r[2] != "tt_typ_typ_27_1v14" else r[:2] + ["tt_typ_typ_27_1v26"] + r[3:]
                                         for r in new_rows()], "fail")
    bad = write(os.path.join(d, "fixture_bad.tsv"), old_rows() + [["gain", "extracted", "tt_typ", "50", "35", "pass"]])
    compare("fixture_corner_unreadable", new_rows(), "exit 2", fix=bad)

print("Specification table against the fixture (blocks/sro_core/compare_table.py):")
head = ("case", "expected", "got", "ok")
w = [max(len(t[i]) for t in table + [head]) for i in range(3)]
for t in [head + ("",)] + table:
    print("  " + "  ".join(t[i][:60].ljust(min(60, w[i])) for i in range(3)) + f"  {t[3]:3s}  {t[4]}".rstrip())
bad = [t[0] for t in table if t[3] != "yes"]
if bad:
    print("test_compare_table: FAILED " + ", ".join(bad))
    sys.exit(1)
print(f"test_compare_table: ok ({len(table)} cases)")
