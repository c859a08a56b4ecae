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
    Xcore <extracted ports, each wired BY NAME to the wrapper port> TOP_pex_core
    .ENDS TOP_pex
    .SUBCKT TOP_pex_core <ports in kpex's order>      <- kpex netlist, renamed
    X$1 ... sg13_lv_nmos w=.. l=..   (devices as X cards for the kit's ngspice models)
    Cext_<n> a b <value>f            (coupling and ground C; ground C goes to the
    Rext_<n> a b <ohms>              substrate net)
    .ENDS TOP_pex_core

so a bench swaps `X1 ... TOP` for `X1 ... TOP_pex` with the same node order, and
both the schematic subckt TOP and the extracted one can sit in one deck.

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
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from kitpaths import EXIT_FAIL, EXIT_NOKIT, EXIT_OK, die, kit_dir, log_tail, run_logged
SUB_NAMES = ("sub!",)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(tok):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     tok.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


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

    kit = kit_dir()
    models = kit / "libs.tech/ngspice/models"
    if not models.is_dir():
        die(EXIT_NOKIT, f"nokit: {models} missing (the netlist's X cards need the kit models)")
    kpex = Path(args.kpex)
    if not (kpex.is_file() and os.access(kpex, os.X_OK)):
        die(EXIT_NOKIT, f"nokit: kpex {kpex} missing (run `make kpex`)")
    if shutil.which("klayout") is None:
        die(EXIT_NOKIT, "nokit: klayout executable not on PATH (kpex runs `klayout -b` for its LVS)")

    out_dir = Path(args.out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    raw = out_dir / f"{args.top}_kpex.spice"
    if raw.exists():
        raw.unlink()
    cmd = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.resolve()),
           "--cell", args.top, "--schematic", str(cdl.resolve()), "--2.5D", "--mode", args.mode,
           "--blackbox", "True", "--out-dir", str(out_dir), "--threads", "1",
           "--cache-lvs", "False", "--out-netlist", str(raw), "--reduce", args.reduce]
    if args.reduce == "ticer":
        cmd += ["--reduce-tau", args.reduce_tau]
    log = out_dir / "kpex.out"
    rc, wall = run_logged(cmd, log, env=dict(os.environ, COLUMNS="200"))
    if rc != 0 or not raw.is_file():
        die(EXIT_FAIL, f"PEX {args.top}: kpex failed (exit {rc}, netlist "
                       f"{'present' if raw.is_file() else 'missing'}); see {log}:\n{log_tail(log, 20)}")

    text = raw.read_text(errors="replace")
    ext = subckt(text, args.top)
    if ext is None:
        die(EXIT_FAIL, f"PEX {args.top}: no .SUBCKT {args.top} in {raw}")
    ext_ports, body = ext

    # wire extracted ports to schematic ports by name
    by_lower = {p.lower(): p for p in sch_ports}
    sub_port = by_lower.get(args.sub_port.lower())
    conn, problems, tied = [], [], []
    for p in ext_ports:
        if p in sch_ports:
            conn.append(p)
        elif p.lower() in by_lower:
            conn.append(by_lower[p.lower()])
        elif p.lower() in SUB_NAMES:
            if sub_port is None:
                problems.append(f"extracted port {p} (substrate) and no schematic port {args.sub_port} "
                                "to tie it to (use --sub-port)")
            else:
                conn.append(sub_port)
                tied.append(f"{p} -> {sub_port}")
        else:
            problems.append(f"extracted port {p} is not a schematic port (label on the wrong net?)")
    missing = [p for p in sch_ports if p not in conn]
    if missing:
        problems.append(f"schematic ports with no extracted net: {', '.join(missing)} "
                        "(no <metal>/25 label on them?)")
    if problems:
        die(EXIT_FAIL, f"PEX {args.top}: port mapping failed:\n  " + "\n  ".join(problems))

    n_r = n_c = n_x = 0
    c_total = 0.0
    for line in body:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "R":
            n_r += 1
        elif kind == "C":
            n_c += 1
            c_total += spice_value(tok[3])
        elif kind == "X":
            n_x += 1

    core = f"{args.top}_pex_core"
    out_lines = [
        f"* {args.top}_pex: kpex 2.5D {args.mode} extraction of {args.top}",
        f"* layout {gds.resolve()}",
        f"* schematic {cdl.resolve()} (port order of .SUBCKT {args.top})",
        f"* raw kpex netlist {raw}",
        f"* {n_x} devices (X cards, kit ngspice models), {n_r} R, {n_c} C, total C {c_total * 1e15:.4f} fF",
        f"* substrate: {'; '.join(tied) if tied else 'no sub! port (substrate is a labelled net)'}",
        "",
        f".SUBCKT {args.top}_pex {' '.join(sch_ports)}",
        f"Xcore {' '.join(conn)} {core}",
    ] + (["* spliced from " + str(Path(args.splice).resolve())] + splice_inst if splice_inst else []) + [
        f".ENDS {args.top}_pex",
        "",
    ] + (splice_defs + [""] if splice_defs else [])
    # the kpex subckt verbatim, only renamed (keeps the original line wrapping)
    in_sub, renamed = False, []
    for rawline in text.splitlines():
        tok = rawline.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == args.top.lower():
            in_sub = True
            renamed.append(" ".join([".SUBCKT", core] + tok[2:]))
            continue
        if in_sub:
            if tok and tok[0].lower() == ".ends":
                renamed.append(f".ENDS {core}")
                in_sub = False
                break
            renamed.append(rawline)
    out_lines += renamed + [""]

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
    if tied:
        print(f"  substrate tied: {', '.join(tied)}")
    print(f"  wrote {out}  (kpex wall {wall:.1f} s, log {log})")
    sys.exit(EXIT_OK)


if __name__ == "__main__":
    main()
