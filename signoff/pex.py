#!/usr/bin/env python3
"""RC parasitic extraction of one block with klayout-pex (kpex 2.5D engine), IHP SG13G2.

    pex.py --kpex build/venv/bin/kpex --gds X.gds --cdl X.cdl --top TOP \
           --out-dir O --out X_pex.spice [--sub-port VSS] [--mode RC]

Runs
    kpex extract --pdk ihp-sg13g2 --gds X.gds --cell TOP --schematic X.cdl --2.5D
         --mode RC --blackbox True --out-dir O --threads 1 --cache-lvs False
         --out-netlist O/TOP_kpex.spice
and writes X_pex.spice (atomically: temp file + rename) holding two subckts:

    .SUBCKT TOP_pex <ports of .SUBCKT TOP in X.cdl, same order>
    Xcore <the same ports; sub! tied to --sub-port> TOP_pex_core
    .ENDS TOP_pex
    .SUBCKT TOP_pex_core <extracted ports: schematic order, then sub! if present>
    X1 ... sg13_lv_nmos w=.. l=..    (devices as X cards for the kit's ngspice models)
    R1 a b <ohms>
    C1 a b <value>f                  (coupling and ground C; ground C goes to the substrate net)
    .ENDS TOP_pex_core

so a bench swaps `X1 ... TOP` for `X1 ... TOP_pex` with the same node order, and
both the schematic subckt TOP and the extracted one can sit in one deck.

Reproducible, canonical output: the same GDS gives the same bytes.
  * Cause of the run-to-run changes (kpex 0.6.12, KLayout 0.30.8): kpex is deterministic for one
    LVS database, but KLayout's LVS run that makes it is not: Ruby's garbage collector (whose
    conservative stack scan keeps a different set of temporary DRC layers alive in each run)
    changes the layer list, the numbering of nets and devices and how net shapes are cut into
    polygons.  kpex follows that order (ports, X$<id>, $<net>, .P<k> names) and the cut changes
    how some C is shared between neighbouring nodes (single C cards by up to 5 %, after TICER
    1.7 %; totals equal).  Neither PYTHONHASHSEED, ASLR off, one CPU nor GC.disable alone fix it.
    So kpex gets, through KPEX_KLAYOUT_EXE, a wrapper (written into --out-dir) that runs KLayout
    scripts with Ruby's GC off (GC.disable, GC.start a no-op); the LVS log must show its marker.
    kpex itself runs with PYTHONHASHSEED=0.
  * The kpex subckt is then rewritten in canonical order (signoff/pexcanon.py): ports in the
    schematic's order, devices by model and layout location (from kpex's LVS database),
    internal nets n<k> by a canonical labelling of the graph, R/C cards by their nets; checked
    to be the same circuit, element for element.  R values %.12g, C %.6g fF: kpex's own
    precision, no rounding.
  * The header holds no date and no run folder (file names and the layout's sha256 only).

Hierarchical layouts: kpex extracts the top cell's own shapes as a flat netlist and takes the
labels of every level as ports (a placed cell's "d", "g" next to the top's), so a GDS with more
than one cell is flattened first (flatten_gds): TOP with every placed cell's shapes moved into
it and only TOP's own texts (a placed cell's texts name that cell's nets; flattened they would
put those names on the top's nets, as sro-gen's Cell::flatten also leaves them out), written as
O/<stem>_flat.gds without timestamps, so the same input gives the same bytes.  kpex then runs on
that file; a GDS of one cell is passed as it is.  The schematic may stay hierarchical (X cards
calling .SUBCKTs): kpex's LVS step flattens it as it needs, and the extracted netlist and its
canonical form are the same with the flattened CDL.

Substrate: kpex names the substrate `sub!` and makes it a port when no labelled net
ties it (no ptap on a labelled net).  sub! is TIED to the wrapper port --sub-port
(default VSS); when the substrate is already tied to VSS kpex uses VSS itself and
no sub! appears.  A schematic port with no extracted net, or an extracted port that is
neither a schematic port nor sub!, is an error.

kpex 0.6.12 quirks (seen on kit 0.3.0): kpex runs its OWN bundled copy of the sg13g2 LVS
deck with no_simplify, so multi-finger MOS stay split (one X card per finger) and its
log says "Netlists don't match" even for a clean block; that is not fatal and not a
sign-off LVS (use signoff/lvs.py).  --blackbox True keeps cap_cmim as a device;
without it the MIM is replaced by a parasitic C.

Exit codes: 0 ok, 1 extraction failed / netlist inconsistent, 2 bad arguments, 3 nokit.
"""
import argparse
import hashlib
import os
import re
import shlex
import shutil
import sys
import tempfile
from pathlib import Path

from kitpaths import EXIT_FAIL, EXIT_NOKIT, EXIT_OK, die, kit_dir, log_tail, run_logged
from pexcanon import C_DIGITS, R_DIGITS, canonical_subckt, fmt, logical_lines, parse_subckt, same_circuit

SUB_NAMES = ("sub!",)
GC_OFF_MARK = "pex.py: Ruby GC off for this KLayout run"
GC_OFF_RB = f"""# written by signoff/pex.py: run before kpex's KLayout LVS script (klayout -rm).
# Ruby's garbage collector frees temporary DRC layers at run-dependent times, which changes the
# LVS database (layer list, net/device numbering, shape cuts) and so kpex's netlist.  Keep it off.
GC.disable
module GC
  def self.start(*args, **kw); nil; end
end
module ObjectSpace
  def self.garbage_collect(*args, **kw); nil; end
end
$stdout.puts("{GC_OFF_MARK}")
$stdout.flush
"""


def write_klayout_wrapper(out_dir, klayout):
    """A `klayout` for kpex (KPEX_KLAYOUT_EXE) that runs scripts (-r) with GC_OFF_RB first."""
    rb = out_dir / "klayout_gc_off.rb"
    rb.write_text(GC_OFF_RB)
    sh = out_dir / "klayout_gc_off"
    k, r = shlex.quote(str(klayout)), shlex.quote(str(rb))
    sh.write_text("#!/bin/sh\n"
                  "# written by signoff/pex.py: KLayout for kpex, scripts run with Ruby's GC off\n"
                  f'for a in "$@"; do [ "$a" = "-r" ] && exec {k} -rm {r} "$@"; done\n'
                  f'exec {k} "$@"\n')
    sh.chmod(0o755)
    return sh


def flatten_gds(gds, top, out_dir):
    """The layout kpex reads: `gds` itself when it holds one cell, else a flat copy of TOP in
    out_dir (see the module's note). Raises ValueError when TOP is not in the layout."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    if ly.cells() <= 1:
        return gds
    if not ly.has_cell(top):
        raise ValueError(f"no cell {top} (cells: {', '.join(sorted(c.name for c in ly.each_cell()))})")
    cell = ly.cell(top)
    # The placed cells' texts go: only TOP's own name its nets.
    for ci in cell.called_cells():
        for li in ly.layer_indexes():
            shapes = ly.cell(ci).shapes(li)
            for t in list(shapes.each(kdb.Shapes.STexts)):
                shapes.erase(t)
    cell.flatten(-1, True)
    # Any other top cell of the file is not part of TOP.
    for other in [c.cell_index() for c in ly.top_cells() if c.cell_index() != cell.cell_index()]:
        ly.prune_cell(other, -1)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    flat = out_dir / f"{gds.name.split('.')[0]}_flat.gds"
    tmp = out_dir / f".{flat.name}.tmp"
    ly.write(str(tmp), opts)
    os.replace(tmp, flat)
    return flat


def device_locations(lvsdb, top):
    """{kpex device card name: (model, x, y in nm)} from kpex's LVS database (X$<id> = device id)."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    circ = lvs.netlist().circuit_by_name(top)
    if circ is None:
        raise ValueError(f"no circuit {top} in {lvsdb}")
    return {f"X${d.id()}": (d.device_class().name, round(d.trans.disp.x * 1000), round(d.trans.disp.y * 1000))
            for d in circ.each_device()}


def subckt(text, name):
    """(ports, body lines) of .SUBCKT name (case-insensitive); None if absent."""
    lines = logical_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            for line2 in lines[i + 1:]:
                if line2.split()[0].lower() == ".ends":
                    return ports, body
                body.append(line2)
            raise ValueError(f".SUBCKT {name} has no .ENDS")
    return None


def split_splice(text):
    """Split a SPICE fragment into top-level element lines and .subckt ... .ends blocks."""
    inst, defs, depth = [], [], 0
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            if depth:  # keep comments inside model blocks; drop the fragment's header
                defs.append(line)
            continue
        key = tok[0].lower()
        if key == ".subckt":
            depth += 1
        if depth:
            defs.append(line)
        else:
            inst.append(line)
        if key == ".ends":
            if depth == 0:
                raise ValueError(".ends without .subckt")
            depth -= 1
    if depth:
        raise ValueError("unterminated .subckt")
    return inst, defs


def drop_rppd_contacts(ports, elements):
    """The ContBar resistance kpex puts between an rppd terminal (a poly node) and its Metal1, removed.

    The kit's rppd model already holds each end's contact head: r3_cmc's end resistance rc =
    rz = rzspec / w (resistors_mod.lib), fitted to resistors measured from metal to metal. kpex
    adds the Cont via resistance on top, so an extracted rppd counts its contacts twice (about
    3 % on a 0.5 x 0.5 um resistor, 13 ohm on 394). Where a terminal node of an rppd card is tied
    to the rest of the net by exactly one R (the ContBar) and is not a port, that R is dropped and
    the node merged into the R's other node (its capacitances go with it). Returns (elements,
    the ohms dropped, one per R); no rppd, nothing changes."""
    heads = []
    for dev in [e for e in elements if e["kind"] == "X" and e["model"].lower() == "rppd"]:
        for p in dev["nets"][:2]:
            if p in ports:
                continue
            rs = [e for e in elements if e["kind"] == "R" and p in e["nets"]]
            if len(rs) != 1 or rs[0]["nets"][0] == rs[0]["nets"][1]:
                continue
            r = rs[0]
            m = r["nets"][1] if r["nets"][0] == p else r["nets"][0]
            heads.append(r["value"])
            elements = [e for e in elements if e is not r]
            for e in elements:
                e["nets"] = [m if n == p else n for n in e["nets"]]
    return elements, heads


def main():
    ap = argparse.ArgumentParser(description="kpex 2.5D RC extraction of one IHP SG13G2 block, "
                                             "wrapped as TOP_pex with the schematic's port order.")
    ap.add_argument("--kpex", required=True, help="kpex executable (make kpex: build/venv/bin/kpex)")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True, help="schematic CDL holding .SUBCKT TOP (gives port order)")
    ap.add_argument("--top", required=True)
    ap.add_argument("--out-dir", required=True, help="kpex run directory")
    ap.add_argument("--out", required=True, help="output netlist (TOP_pex + TOP_pex_core)")
    ap.add_argument("--sub-port", default="VSS",
                    help="schematic port that kpex's substrate node sub! is tied to (default VSS)")
    ap.add_argument("--mode", default="RC", choices=["RC", "CC", "R"], help="kpex 2.5D mode (default RC)")
    ap.add_argument("--reduce", default="none", choices=["none", "floating", "ticer"],
                    help="kpex netlist reduction (ticer: eliminate nodes with time constant <= --reduce-tau)")
    ap.add_argument("--reduce-tau", default="0.1p", help="TICER time-constant threshold (SPICE number)")
    ap.add_argument("--splice", help="SPICE fragment to add to the wrapper: its top-level instance lines go "
                                     "inside TOP_pex (on its port nets), its .subckt blocks after it "
                                     "(used for devices the extraction cannot see, e.g. our spiral models)")
    args = ap.parse_args()
    # nokit first: without the kit, kpex or klayout nothing else matters
    kit = kit_dir()
    models = kit / "libs.tech/ngspice/models"
    if not models.is_dir():
        die(EXIT_NOKIT, f"nokit: {models} missing (the netlist's X cards need the kit models)")
    kpex = Path(args.kpex)
    if not (kpex.is_file() and os.access(kpex, os.X_OK)):
        die(EXIT_NOKIT, f"nokit: kpex {kpex} missing (run `make kpex`)")
    if shutil.which("klayout") is None:
        die(EXIT_NOKIT, "nokit: klayout executable not on PATH (kpex runs `klayout -b` for its LVS)")

    gds, cdl = Path(args.gds), Path(args.cdl)
    if not gds.is_file():
        ap.error(f"--gds {gds}: no such file")
    if not cdl.is_file():
        ap.error(f"--cdl {cdl}: no such file")
    splice_inst, splice_defs = [], []
    if args.splice:
        try:
            splice_inst, splice_defs = split_splice(Path(args.splice).read_text())
        except (OSError, ValueError) as e:
            ap.error(f"--splice {args.splice}: {e}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", args.top):
        ap.error(f"--top {args.top!r}: not a plain cell name")
    try:
        sch = subckt(cdl.read_text(errors="replace"), args.top)
    except ValueError as e:
        ap.error(f"--cdl {cdl}: {e}")
    if sch is None:
        ap.error(f"--cdl {cdl}: no .SUBCKT {args.top}")
    sch_ports = sch[0]
    if not sch_ports:
        ap.error(f"--cdl {cdl}: .SUBCKT {args.top} has no ports")


    out_dir = Path(args.out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        kpex_gds = flatten_gds(gds, args.top, out_dir)
    except (OSError, RuntimeError, ValueError) as e:
        die(EXIT_FAIL, f"PEX {args.top}: cannot flatten {gds}: {e}")
    raw = out_dir / f"{args.top}_kpex.spice"
    run_dir = out_dir / f"{kpex_gds.name.split('.')[0]}__{args.top}"   # kpex's run folder
    lvsdb, lvs_log = run_dir / f"{args.top}.lvsdb.gz", run_dir / f"{args.top}_lvs.log"
    for stale in (raw, lvsdb, lvs_log):
        if stale.exists():
            stale.unlink()
    wrapper = write_klayout_wrapper(out_dir, shutil.which("klayout"))
    cmd = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(kpex_gds.resolve()),
           "--cell", args.top, "--schematic", str(cdl.resolve()), "--2.5D", "--mode", args.mode,
           "--blackbox", "True", "--out-dir", str(out_dir), "--threads", "1",
           "--cache-lvs", "False", "--out-netlist", str(raw), "--reduce", args.reduce]
    if args.reduce == "ticer":
        cmd += ["--reduce-tau", args.reduce_tau]
    log = out_dir / "kpex.out"
    env = dict(os.environ, COLUMNS="200", PYTHONHASHSEED="0", KPEX_KLAYOUT_EXE=str(wrapper))
    rc, wall = run_logged(cmd, log, env=env)
    if rc != 0 or not raw.is_file():
        die(EXIT_FAIL, f"PEX {args.top}: kpex failed (exit {rc}, netlist "
                       f"{'present' if raw.is_file() else 'missing'}); see {log}:\n{log_tail(log, 20)}")
    if not (lvs_log.is_file() and GC_OFF_MARK in lvs_log.read_text(errors="replace")):
        die(EXIT_FAIL, f"PEX {args.top}: kpex's LVS did not run through {wrapper} (no '{GC_OFF_MARK}' "
                       f"in {lvs_log}): the netlist would not be reproducible")

    text = raw.read_text(errors="replace")
    try:
        ext_ports, elements = parse_subckt(text, args.top)
    except ValueError as e:
        die(EXIT_FAIL, f"PEX {args.top}: {raw}: {e}")
    elements, rppd_heads = drop_rppd_contacts(ext_ports, elements)

    # wire extracted ports to schematic ports by name
    by_lower = {p.lower(): p for p in sch_ports}
    sub_port = by_lower.get(args.sub_port.lower())
    to_sch, problems, tied = {}, [], []
    for p in ext_ports:
        if p in sch_ports:
            to_sch[p] = p
        elif p.lower() in by_lower:
            to_sch[p] = by_lower[p.lower()]
        elif p.lower() in SUB_NAMES:
            if sub_port is None:
                problems.append(f"extracted port {p} (substrate) and no schematic port {args.sub_port} "
                                "to tie it to (use --sub-port)")
            else:
                to_sch[p] = sub_port
                tied.append(f"{p} -> {sub_port}")
        else:
            problems.append(f"extracted port {p} is not a schematic port (label on the wrong net?)")
    # the core's ports: the schematic's order, then the substrate port(s) by name
    core_ports = sorted(to_sch, key=lambda p: (0, sch_ports.index(p), p) if p in sch_ports
                        else (1, 0, p.lower(), p) if p.lower() in SUB_NAMES
                        else (0, sch_ports.index(to_sch[p]), p))
    conn = [to_sch[p] for p in core_ports]
    missing = [p for p in sch_ports if p not in conn]
    if missing:
        problems.append(f"schematic ports with no extracted net: {', '.join(missing)} "
                        "(no <metal>/25 label on them?)")
    if problems:
        die(EXIT_FAIL, f"PEX {args.top}: port mapping failed:\n  " + "\n  ".join(problems))

    # device locations from kpex's LVS database: the devices' order in the canonical netlist
    try:
        locs = device_locations(lvsdb, args.top)
    except (ImportError, OSError, RuntimeError, ValueError) as e:
        die(EXIT_FAIL, f"PEX {args.top}: cannot read device locations from {lvsdb}: {e}")
    locations = {}
    for e in elements:
        if e["kind"] != "X":
            continue
        loc = locs.get(e["name"])
        if loc is None or loc[0].lower() != e["model"].lower():
            die(EXIT_FAIL, f"PEX {args.top}: device {e['name']} ({e['model']}) has no device of that id "
                           f"and model in {lvsdb} (found {loc})")
        locations[e["name"]] = loc[1:]

    core = f"{args.top}_pex_core"
    try:
        core_text, names = canonical_subckt(ext_ports, elements, core, port_order=core_ports,
                                            locations=locations)
    except ValueError as e:
        die(EXIT_FAIL, f"PEX {args.top}: canonical form failed: {e}")
    if not same_circuit(ext_ports, elements, core_text, core, names):
        die(EXIT_FAIL, f"PEX {args.top}: internal error: the canonical netlist is not the extracted circuit")

    n_x = sum(e["kind"] == "X" for e in elements)
    n_r = sum(e["kind"] == "R" for e in elements)
    n_c = sum(e["kind"] == "C" for e in elements)
    c_total = sum(e["value"] for e in elements if e["kind"] == "C")
    rel = [abs(float(fmt(e["value"] * (1.0 if e["kind"] == "R" else 1e15),
                         R_DIGITS if e["kind"] == "R" else C_DIGITS))
               / (e["value"] * (1.0 if e["kind"] == "R" else 1e15)) - 1.0)
           for e in elements if e["kind"] in "RC" and e["value"] != 0.0]
    fmt_change = max(rel, default=0.0)

    gds_sha = hashlib.sha256(gds.read_bytes()).hexdigest()
    out_lines = [
        f"* {args.top}_pex: kpex 2.5D {args.mode} extraction of {args.top}"
        + (f", TICER tau {args.reduce_tau}" if args.reduce == "ticer" else
           f", reduction {args.reduce}" if args.reduce != "none" else ""),
        f"* layout {gds.name} (sha256 {gds_sha})",
    ] + ([f"* flattened for kpex into {kpex_gds.name} (sha256 {hashlib.sha256(kpex_gds.read_bytes()).hexdigest()})"]
         if kpex_gds != gds else []) + [
        f"* schematic {cdl.name} (port order of .SUBCKT {args.top})",
    ] + ([f"* rppd: {len(rppd_heads)} ContBar resistances removed at the resistors' terminals "
          f"({sum(rppd_heads):.6g} ohm in all): the kit's rppd model carries its contact heads (rz)"]
         if rppd_heads else []) + [
        f"* {n_x} devices (X cards, kit ngspice models), {n_r} R, {n_c} C, total C {c_total * 1e15:.4f} fF",
        f"* substrate: {'; '.join(tied) if tied else 'no sub! port (substrate is a labelled net)'}",
        "* canonical form (signoff/pexcanon.py): devices by model and layout location, nets n<k> by",
        f"* a canonical labelling, R/C by their nets; R %.{R_DIGITS}g ohm, C %.{C_DIGITS}g fF",
        "",
        f".SUBCKT {args.top}_pex {' '.join(sch_ports)}",
        f"Xcore {' '.join(conn)} {core}",
    ] + (["* spliced from " + Path(args.splice).name] + splice_inst if splice_inst else []) + [
        f".ENDS {args.top}_pex",
        "",
    ] + (splice_defs + [""] if splice_defs else [])
    out_lines += core_text.splitlines() + [""]

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", dir=str(out.parent))
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write("\n".join(out_lines))
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise

    print(f"PEX {args.top}: {n_x} devices, {n_r} R, {n_c} C, total C {c_total * 1e15:.4f} fF")
    print(f"  ports {args.top}_pex: {' '.join(sch_ports)}  (kpex order: {' '.join(ext_ports)})")
    print(f"  canonical form: same circuit checked; values R %.{R_DIGITS}g, C %.{C_DIGITS}g fF "
          f"(largest relative change by that formatting {fmt_change:.1e})")
    print(f"  sha256 {hashlib.sha256(out.read_bytes()).hexdigest()}  {out.name}")
    if tied:
        print(f"  substrate tied: {', '.join(tied)}")
    print(f"  wrote {out}  (kpex wall {wall:.1f} s, log {log})")
    sys.exit(EXIT_OK)


if __name__ == "__main__":
    main()
