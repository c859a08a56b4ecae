#!/usr/bin/env python3
"""KLayout LVS of one block against a CDL schematic with the IHP SG13G2 kit.

Run with $PYTHON_EXE (the Python that has the `klayout` module):

    lvs.py --gds X.gds --cdl X.cdl --top TOP --run-dir D

Runs KIT/libs.tech/klayout/tech/lvs/run_lvs.py --run_mode=deep (strict top-level ports,
device sizes compared).  run_lvs.py exits 0 on a mismatch too, so the verdict is
taken from two places that must agree:
  * the KLayout log D/<stem>.log: "Congratulations! Netlists match." or
    "ERROR : Netlists don't match" (the deck's `compare && flag_missing_ports`);
  * the cross-reference in D/<stem>.lvsdb (read with klayout.db.LayoutVsSchematic):
    circuit/net/device/pin pair status, used for the reason.
Top-level ports: the deck's own strict check (flag_missing_ports) wants every port's
layout net to carry exactly the port's name. The kit's inductor recognition puts texts
LA/LB(/LC) on the inductor's port nets, so a port wired straight to a spiral reads
"LB|outp" and the kit check fails on a correct layout. We therefore run the deck with
--ignore_top_ports_mismatch and do the same check ourselves, as strictly, allowing only
those inductor port texts beside the port's own name (check_port_names below).

Completeness: a match counts only if every device of both netlists was compared
(check_complete below, on the lvsdb's netlists as compared, i.e. after the deck's
simplification): no circuit of either netlist under TOP is a black box (blanked, i.e.
marked dont_purge, or holding neither devices nor subcircuits: only its pins would be
compared), no circuit pair was skipped, and the devices by class are as many in the
layout as in the schematic, for each circuit pair and over the whole hierarchy under TOP
(each circuit counted once per placement).  A hierarchical layout is compared circuit by
circuit against a hierarchical CDL (X cards calling .SUBCKTs of M/C/L devices).

Exit codes (a planted fault is caught by this normal exit, flow/faults.py):
  0  match
  1  mismatch
  2  bad arguments
  3  nokit: kit, run_lvs.py or klayout missing
  4  the LVS run itself failed or its outcome could not be read
"""
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from kitpaths import EXIT_FAIL, EXIT_OK, EXIT_TOOL, die, kit_klayout_script, log_tail, run_logged
MATCH_TXT = "Congratulations! Netlists match."
MISMATCH_TXT = "ERROR : Netlists don't match"


def find_run_lvs():
    return kit_klayout_script('lvs/run_lvs.py')


def dev_desc(dev):
    if dev is None:
        return "-"
    cls = dev.device_class()
    params = []
    for pd in cls.parameter_definitions():
        if pd.is_primary:
            params.append(f"{pd.name}={dev.parameter(pd.id()):.4g}")
    return f"{dev.expanded_name()} {cls.name} {' '.join(params)}".strip()


def param_diff(a, b):
    """Primary parameters that differ between devices a and b of one class."""
    out = []
    for pd in a.device_class().parameter_definitions():
        if not pd.is_primary:
            continue
        va, vb = a.parameter(pd.id()), b.parameter(pd.id())
        if abs(va - vb) > 1e-9 * max(abs(va), abs(vb), 1e-30):
            out.append(f"{pd.name} layout {va:.4g} vs schematic {vb:.4g}")
    return out


def circuit_named(netlist, name):
    """The SPICE reader upper-cases subckt names: look a circuit up case-insensitively."""
    if netlist is None:
        return None
    return next((c for c in netlist.each_circuit() if c.name.lower() == name.lower()), None)


def xref_report(lvsdb_path, top):
    """Return (xref_says_match: bool|None, reasons: list[str], notes: list[str])."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        return None, ["lvsdb has no cross-reference (was the comparison run?)"], []
    X = db.NetlistCrossReference
    ref = lvs.reference
    if circuit_named(ref, top) is None:
        n = 0 if ref is None else sum(1 for _ in ref.each_circuit())
        return False, [f"schematic has no circuit {top} after reading ({n} circuits): "
                       "X cards for primitive devices make the CDL read as empty; use M/C/R/L letters"], []
    ok_status = (X.Match, X.MatchWithWarning)
    reasons, notes, verdict = [], [], True
    top_seen = False
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if name.lower() == top.lower():
            top_seen = True
        st = cp.status()
        if st not in ok_status:
            verdict = False
        if a is None or b is None:
            reasons.append(f"circuit {name} only in {'schematic' if a is None else 'layout'}")
            continue
        if st == X.MatchWithWarning:
            notes.append(f"circuit {name}: match with warning")
        if not any(True for _ in b.each_device()) and any(True for _ in a.each_device()):
            reasons.append(f"circuit {name}: schematic has no devices (X cards? LVS needs M/C/R/L letters)")
        # devices
        lay_only = [dp.first() for dp in xref.each_device_pair(cp) if dp.second() is None]
        sch_only = [dp.second() for dp in xref.each_device_pair(cp) if dp.first() is None]
        for dp in xref.each_device_pair(cp):
            if dp.first() is None or dp.second() is None:
                continue
            d = param_diff(dp.first(), dp.second())
            # KLayout pairs a device whose size differs as "match with warning": name its sizes.
            if dp.status() not in ok_status or (d and st not in ok_status):
                reasons.append(f"device {dev_desc(dp.first())} <-> {dev_desc(dp.second())}"
                               + (f": {'; '.join(d)}" if d else ": mismatch"))
        used = set()
        for la in lay_only:
            for i, sb in enumerate(sch_only):
                if i not in used and sb.device_class().name == la.device_class().name:
                    used.add(i)
                    d = param_diff(la, sb)
                    reasons.append(f"device layout {dev_desc(la)} / schematic {dev_desc(sb)}"
                                   + (f": {'; '.join(d)}" if d else ": connections differ"))
                    break
            else:
                reasons.append(f"device only in layout: {dev_desc(la)}")
        for i, sb in enumerate(sch_only):
            if i not in used:
                reasons.append(f"device only in schematic: {dev_desc(sb)}")
        # nets: an unmatched net shows up as (layout, None) and (None, schematic)
        lay_n, sch_n, pair_n = [], [], []
        for np_ in xref.each_net_pair(cp):
            if np_.status() in ok_status:
                continue
            na, nb = np_.first(), np_.second()
            if na is not None and nb is not None:
                pair_n.append(f"{na.expanded_name()}/{nb.expanded_name()}")
            elif na is not None:
                lay_n.append(na.expanded_name())
            else:
                sch_n.append(nb.expanded_name())
        both = [n for n in sch_n if n in lay_n]
        if both:
            reasons.append(f"nets unmatched (same name both sides): {', '.join(both)}")
        if [n for n in lay_n if n not in both]:
            reasons.append(f"layout nets unmatched: {', '.join(n for n in lay_n if n not in both)}")
        if [n for n in sch_n if n not in both]:
            reasons.append(f"schematic nets unmatched: {', '.join(n for n in sch_n if n not in both)}")
        if pair_n:
            reasons.append(f"net pairs mismatched (layout/schematic): {', '.join(pair_n)}")
        # pins (top ports are compared strictly by the deck's flag_missing_ports)
        lay_p, sch_p = [], []
        for pp in xref.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            if pa is None and pb is not None:
                sch_p.append(pb.expanded_name())
            elif pb is None and pa is not None:
                lay_p.append(pa.expanded_name())
            elif pp.status() not in ok_status:
                reasons.append(f"port {pa.expanded_name()}/{pb.expanded_name()}: mismatch")
        both = [n for n in sch_p if n in lay_p]
        if both:
            reasons.append(f"ports not paired because their nets differ: {', '.join(both)}")
        for n in sch_p:
            if n not in both:
                reasons.append(f"port {n}: in schematic, no labelled layout net "
                               "(text on <metal>/25 missing or not on the net)")
        for n in lay_p:
            if n not in both:
                reasons.append(f"port {n}: labelled in layout, not a schematic port")
    if not top_seen:
        reasons.append(f"circuit {top} not in the cross-reference")
        verdict = False
    return verdict, reasons, notes


# Texts the kit's LVS places on inductor port nets (ind_derivations.lvs: LA, LB, LC).
INDUCTOR_PORT_TEXTS = {"LA", "LB", "LC"}


def check_port_names(lvsdb_path, top):
    """Every schematic port of TOP must sit on a layout net named after it. A layout net's name
    lists all its texts joined by '|' (',' in the lvsdb): the port's name must be one of them and the others may
    only be the kit's inductor port texts. Returns a list of problems (empty when clean)."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    xref = lvs.xref()
    sch = circuit_named(lvs.reference, top)
    if sch is None:
        return [f"schematic has no circuit {top}"]
    problems = []
    for pin in sch.each_pin():
        name = pin.name()
        net = sch.net_for_pin(pin.id())
        lay = xref.other_net_for(net) if net is not None else None
        if lay is None:
            problems.append(f"port {name}: no layout net paired with it")
            continue
        # SPICE names are case-insensitive (the reader upper-cases the schematic's).
        name = name.upper()
        parts = set(re.split(r"[|,]", lay.name.upper())) if lay.name else set()
        if name not in parts:
            problems.append(f"port {name}: its layout net is named '{lay.name or '(unnamed)'}' "
                            "(text on <metal>/25 missing or on another net)")
        elif parts - {name} - INDUCTOR_PORT_TEXTS:
            problems.append(f"port {name}: its layout net also carries {sorted(parts - {name})}")
    return problems


def device_classes(circuit):
    """A circuit's own devices by class (lower-case class name): Counter."""
    return Counter(d.device_class().name.lower() for d in circuit.each_device())


def circuits_under(circuit):
    """The circuit and every circuit it places, directly or not, each once (top first)."""
    seen, todo, out = set(), [circuit], []
    while todo:
        c = todo.pop(0)
        if c is None or c.name in seen:
            continue
        seen.add(c.name)
        out.append(c)
        todo += [sc.circuit_ref() for sc in c.each_subcircuit()]
    return out


def hierarchy_devices(circuit, memo=None):
    """Devices by class over the whole hierarchy under a circuit, each subcircuit counted once
    per placement: Counter."""
    memo = {} if memo is None else memo
    if circuit.name not in memo:
        n = device_classes(circuit)
        for sc in circuit.each_subcircuit():
            ref = sc.circuit_ref()
            if ref is not None:
                n = n + hierarchy_devices(ref, memo)
        memo[circuit.name] = n
    return memo[circuit.name]


def fmt_counts(c):
    return ", ".join(f"{k} {v}" for k, v in sorted(c.items())) or "none"


def check_complete(layout, schematic, xref, top):
    """Why a match would leave devices uncompared: black boxes, skipped circuit pairs, device
    counts by class that differ (per circuit pair and over the hierarchy under TOP). Returns
    (problems, summary line)."""
    import klayout.db as db
    X = db.NetlistCrossReference
    problems = []
    lay_top, sch_top = circuit_named(layout, top), circuit_named(schematic, top)
    if lay_top is None or sch_top is None:
        return [f"circuit {top} missing from the {'layout' if lay_top is None else 'schematic'} netlist"], ""
    for side, root in (("layout", lay_top), ("schematic", sch_top)):
        for c in circuits_under(root):
            empty = not any(True for _ in c.each_device()) and not any(True for _ in c.each_subcircuit())
            if c.dont_purge or empty:
                problems.append(f"circuit {c.name} in the {side} is a black box "
                                f"({'blanked' if c.dont_purge else 'no devices, no subcircuits'}): "
                                "its contents were not compared")
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if cp.status() == X.Skipped:
            problems.append(f"circuit {(a or b).name}: skipped by the comparison")
        if a is None or b is None:
            continue
        ca, cb = device_classes(a), device_classes(b)
        if ca != cb:
            problems.append(f"circuit {a.name}: devices by class differ: layout {fmt_counts(ca)}; "
                            f"schematic {fmt_counts(cb)}")
    ha, hb = hierarchy_devices(lay_top), hierarchy_devices(sch_top)
    if ha != hb:
        problems.append(f"devices under {top} by class differ: layout {fmt_counts(ha)}; schematic {fmt_counts(hb)}")
    n_circ = len(circuits_under(sch_top))
    summary = (f"every device compared: {fmt_counts(hb)} in {n_circ} circuit{'s' if n_circ > 1 else ''}, "
               "no black box")
    return problems, summary


def complete_report(lvsdb_path, top):
    """check_complete on an lvsdb."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    return check_complete(lvs.netlist(), lvs.reference, lvs.xref(), top)


def lvsdb_log_messages(lvsdb_path, limit=8):
    """Compare-log messages KLayout stores in the lvsdb: M(E B('...')) / M(W B('...'))."""
    try:
        txt = Path(lvsdb_path).read_text(errors="replace")
    except OSError:
        return []
    msgs = re.findall(r"M\(([EWI])\s+B\('((?:[^'\\]|\\.)*)'\)", txt)
    return [f"{'error' if s == 'E' else 'warning' if s == 'W' else 'info'}: {m.replace(chr(92), '')}"
            for s, m in msgs][:limit]


def main():
    ap = argparse.ArgumentParser(description="IHP SG13G2 KLayout LVS of one block against a CDL netlist.")
    ap.add_argument("--gds", required=True, help="layout (.gds/.gds.gz/.oas)")
    ap.add_argument("--cdl", required=True, help="schematic netlist, CDL style (M/R/C/L device letters)")
    ap.add_argument("--top", required=True, help="top cell = schematic subckt name")
    ap.add_argument("--run-dir", required=True, help="run directory (created; old *.lvsdb in it are removed)")
    args = ap.parse_args()
    script = find_run_lvs()  # nokit first: without the kit nothing else matters

    gds, cdl = Path(args.gds), Path(args.cdl)
    if not gds.is_file():
        ap.error(f"--gds {gds}: no such file")
    if not str(gds).lower().endswith((".gds", ".gds.gz", ".gds2", ".gds2.gz", ".oas")):
        ap.error(f"--gds {gds}: not a .gds/.gds.gz/.gds2/.oas file")
    if not cdl.is_file():
        ap.error(f"--cdl {cdl}: no such file")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(args.top)}\b", cdl.read_text(errors="replace"),
                     re.IGNORECASE | re.MULTILINE):
        ap.error(f"--cdl {cdl}: no .SUBCKT {args.top}")

    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:
        ap.error(f"--gds {gds}: cannot read layout: {e}")
    if not ly.has_cell(args.top):
        ap.error(f"--top {args.top}: no such cell in {gds} "
                 f"(top cells: {', '.join(c.name for c in ly.top_cells()) or 'none'})")

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*_extracted.cir")):
        old.unlink()
    # run_lvs.py names its outputs after os.path.basename(layout).split(".")[0]
    stem = gds.name.split(".")[0]
    lvsdb, klog = run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log"
    if klog.exists():
        klog.unlink()

    cmd = [sys.executable, str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={args.top}", f"--run_dir={run_dir}", "--run_mode=deep",
           "--ignore_top_ports_mismatch"]
    out = run_dir / "lvs.out"
    rc, wall = run_logged(cmd, out)

    logtxt = klog.read_text(errors="replace") if klog.is_file() else ""
    log_match = MATCH_TXT in logtxt
    log_mismatch = MISMATCH_TXT in logtxt
    if rc != 0 or not lvsdb.is_file() or log_match == log_mismatch:
        die(EXIT_TOOL, f"LVS {args.top}: run failed or outcome unreadable (run_lvs.py exit {rc}, "
                       f"lvsdb {'present' if lvsdb.is_file() else 'missing'}, log verdict "
                       f"{'none' if not (log_match or log_mismatch) else 'both'}); see {out}:\n{log_tail(out)}")

    try:
        xmatch, reasons, notes = xref_report(lvsdb, args.top)
    except Exception as e:  # unreadable lvsdb or API change: never a verdict
        die(EXIT_TOOL, f"LVS {args.top}: cannot read cross-reference from {lvsdb}: {e!r}")
    port_problems = check_port_names(lvsdb, args.top) if xmatch is True else []
    reasons += port_problems
    complete_problems, complete_summary = [], ""
    if xmatch is True:
        try:
            complete_problems, complete_summary = complete_report(lvsdb, args.top)
        except Exception as e:  # unreadable lvsdb or API change: never a verdict
            die(EXIT_TOOL, f"LVS {args.top}: cannot check completeness in {lvsdb}: {e!r}")
    reasons += complete_problems
    matched = log_match and xmatch is True and not port_problems and not complete_problems
    if log_match and xmatch is not True:
        die(EXIT_TOOL, f"LVS {args.top}: log says match but the lvsdb cross-reference does not: "
                       f"{'; '.join(reasons)}")
    if matched:
        print(f"LVS {args.top}: match")
        print(f"  {complete_summary}")
        for n in notes:
            print(f"  note: {n}")
    else:
        if not reasons:
            reasons = ["top-level ports are tied to different nets than in the schematic"
                       if any("Port mismatch" in m for m in lvsdb_log_messages(lvsdb))
                       else "deck reported mismatch (see klayout messages / log)"]
        print(f"LVS {args.top}: MISMATCH")
        for r in reasons:
            print(f"  {r}")
        for m in lvsdb_log_messages(lvsdb):
            print(f"  klayout {m}")
    print(f"  lvsdb {lvsdb}  extracted {run_dir / (stem + '_extracted.cir')}  (wall {wall:.1f} s)")
    sys.exit(EXIT_OK if matched else EXIT_FAIL)


if __name__ == "__main__":
    main()
