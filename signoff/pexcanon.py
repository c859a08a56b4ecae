"""Canonical form of an extracted (kpex) subckt: the same circuit gives the same bytes.

klayout-pex numbers devices (X$<id>), unlabelled nets ($<id>) and device-terminal nodes (.P<k>)
in the order of KLayout's LVS database, and writes ports, devices and R/C cards in that order.
signoff/pex.py makes that database reproducible (see there); this module then writes the subckt
in an order that only the circuit (and the layout location of its devices) decides, so that the
kit's per-instance mismatch draws (made in netlist order) belong to the same physical device
whatever the names and the order of the input:

  * ports: in a given order (the schematic's); extra ports (e.g. sub!) after them, sorted;
  * devices (X cards): sorted by model, then layout location (x, y in nm, from the LVS database,
    if given), then nets and parameters; renamed X1, X2, ...;
  * internal nets: numbered by a canonical labelling of the circuit graph (colour refinement over
    nets and elements, starting from the ports, the device models/locations/parameters and the
    R/C values; nets that refinement cannot tell apart are split by a search that keeps the
    smallest text, so any input order and any net names give the same result).  The new name
    keeps the run-independent part of kpex's name, the labelled net and the layer:
    outp.$117.Metal2 -> outp.n23.Metal2; nodes of unlabelled nets are plain n<k> (kpex gives one
    of them the bare net name, $5, and which one depends on the device numbering);
  * R and C cards: sorted by their two nets (lower rank first), then value; renamed R1.., C1..;
  * values: R as %.12g in ohm, C as %.6g in fF with suffix f (kpex's own precision: no rounding
    beyond what kpex writes); device parameters as %.9g.

The graph is unchanged: every element keeps its model, parameters, value and nets (renamed one
to one); same_circuit() checks that.  Pure Python; device locations come from the caller.
"""
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
R_DIGITS = 12  # significant digits of R values (kpex writes 12)
C_DIGITS = 6   # significant digits of C values in fF (kpex writes 6)
P_DIGITS = 9   # significant digits of device parameters


def spice_value(tok):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     tok.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def fmt(x, digits):
    s = f"{x:.{digits}g}"
    return "0" if s in ("0", "-0") else s


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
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


def parse_subckt(text, name):
    """(ports, elements) of .SUBCKT name.  An element is a dict:
    kind 'X' | 'R' | 'C', name, nets (list), model and params (X), value (R, C; float)."""
    lines = logical_lines(text)
    start = None
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            start = i
            break
    if start is None:
        raise ValueError(f"no .SUBCKT {name}")
    ports = [t for t in lines[start].split()[2:] if "=" not in t]
    elements = []
    for line in lines[start + 1:]:
        tok = line.split()
        key = tok[0].lower()
        if key == ".ends":
            return ports, elements
        if key.startswith("."):
            raise ValueError(f".SUBCKT {name}: unexpected control line {line!r}")
        kind = key[0].upper()
        if kind in "RC":
            if len(tok) < 4:
                raise ValueError(f"short {kind} card: {line!r}")
            extra = tok[4:]
            if extra:
                raise ValueError(f"{kind} card with more than two nets and a value: {line!r}")
            elements.append({"kind": kind, "name": tok[0], "nets": tok[1:3],
                             "value": spice_value(tok[3])})
        elif kind == "X":
            pos = [t for t in tok[1:] if "=" not in t]
            params = [t for t in tok[1:] if "=" in t]
            if len(pos) < 2:
                raise ValueError(f"short X card: {line!r}")
            if params and tok.index(params[0]) < tok.index(pos[-1]):
                raise ValueError(f"X card with a net after a parameter: {line!r}")
            ps = []
            for p in params:
                k, v = p.split("=", 1)
                try:
                    v = fmt(spice_value(v), P_DIGITS)
                except ValueError:
                    pass
                ps.append(f"{k.lower()}={v}")
            elements.append({"kind": "X", "name": tok[0], "nets": pos[:-1], "model": pos[-1],
                             "params": ps})
        else:
            raise ValueError(f".SUBCKT {name}: unsupported card {line!r} (only X, R, C)")
    raise ValueError(f".SUBCKT {name} has no .ENDS")


def net_hint(name, labelled):
    """The run-independent parts of a kpex node name: (labelled net or '', layer or '')."""
    n = name.lstrip("\\")
    parts = n.split(".")
    base = parts[0].lstrip("\\")
    layer = parts[-1] if len(parts) >= 3 else ""
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", layer or "x"):
        layer = ""
    if base not in labelled:
        # a net without a label: kpex names one of its nodes after the LVS net ($5) and the
        # others $5.P<k>.<layer>, and which node gets the bare name changes between runs
        return ("", "")
    return (base, layer)


class _Graph:
    def __init__(self, ports, elements, port_order, locations, labelled):
        self.nets = []
        self.index = {}
        for p in ports:
            self._net(p)
        for e in elements:
            for n in e["nets"]:
                self._net(n)
        self.elements = elements
        self.inc = [[] for _ in self.nets]          # net -> [(element, terminal label)]
        for ei, e in enumerate(elements):
            sym = e["kind"] in "RC"
            for t, n in enumerate(e["nets"]):
                self.inc[self.index[n]].append((ei, 0 if sym else t + 1))
        order = {p: i for i, p in enumerate(port_order)}
        extra = sorted(p for p in ports if p not in order)
        for p in extra:
            order[p] = len(order)
        self.port_order = [p for p in sorted(order, key=order.get) if p in self.index]
        # initial colours (tuples; ranked by sorting, so the text decides, not the input order)
        self.net_init = []
        for n in self.nets:
            if n in order:
                self.net_init.append((0, order[n], n, ""))
            else:
                base, layer = net_hint(n, labelled)
                self.net_init.append((1, 0, base, layer))
        self.el_init = []
        for e in elements:
            if e["kind"] == "X":
                loc = locations.get(e["name"]) if locations else None
                self.el_init.append((0, e["model"], loc or (0, 0), tuple(e["params"]), len(e["nets"])))
            else:
                digits = R_DIGITS if e["kind"] == "R" else C_DIGITS
                v = e["value"] * (1.0 if e["kind"] == "R" else 1e15)
                self.el_init.append((1 if e["kind"] == "R" else 2, fmt(v, digits), (0, 0), (), 2))

    def _net(self, n):
        if n not in self.index:
            self.index[n] = len(self.nets)
            self.nets.append(n)


def _rank(sigs):
    keys = sorted(set(sigs))
    r = {k: i for i, k in enumerate(keys)}
    return [r[s] for s in sigs]


def _refine(g, net_col, el_col):
    """Colour refinement until the number of classes stops growing."""
    n_classes = len(set(net_col)) + len(set(el_col))
    while True:
        el_sig = []
        for ei, e in enumerate(g.elements):
            cols = [net_col[g.index[n]] for n in e["nets"]]
            if e["kind"] in "RC":
                cols.sort()
            el_sig.append((el_col[ei], tuple(cols)))
        new_el = _rank(el_sig)
        net_sig = [(net_col[ni], tuple(sorted((new_el[ei], t) for ei, t in g.inc[ni])))
                   for ni in range(len(g.nets))]
        new_net = _rank(net_sig)
        m = len(set(new_net)) + len(set(new_el))
        net_col, el_col = new_net, new_el
        if m == n_classes:
            return net_col, el_col
        n_classes = m


def _render(g, net_col, names_out, top_name):
    """Text of the subckt for a discrete net colouring."""
    n_ports = len(g.port_order)
    port_set = set(g.port_order)
    internal = sorted((c, ni) for ni, c in enumerate(net_col) if g.nets[ni] not in port_set)
    rank = {}
    name = {}
    for i, p in enumerate(g.port_order):
        rank[g.index[p]] = i
        name[g.index[p]] = p
    for k, (_, ni) in enumerate(internal):
        rank[ni] = n_ports + k
        base, layer = g.net_init[ni][2], g.net_init[ni][3]
        nm = f"n{k + 1}"
        if base:
            nm = f"{base}.{nm}"
        if layer:
            nm = f"{nm}.{layer}"
        name[ni] = nm
    devs, res, caps = [], [], []
    for ei, e in enumerate(g.elements):
        ids = [g.index[n] for n in e["nets"]]
        if e["kind"] == "X":
            init = g.el_init[ei]
            devs.append(((init[1], init[2], tuple(rank[i] for i in ids), init[3]),
                         [name[i] for i in ids], e))
        else:
            if rank[ids[0]] > rank[ids[1]]:
                ids = ids[::-1]
            val = g.el_init[ei][1]
            key = (rank[ids[0]], rank[ids[1]], float(val), val)
            (res if e["kind"] == "R" else caps).append((key, [name[i] for i in ids], val))
    lines = [f".SUBCKT {top_name} {' '.join(g.port_order)}"]
    for k, (_, nets, e) in enumerate(sorted(devs, key=lambda d: d[0])):
        lines.append(" ".join([f"X{k + 1}"] + nets + [e["model"]] + e["params"]))
    for k, (_, nets, val) in enumerate(sorted(res, key=lambda r: r[0])):
        lines.append(f"R{k + 1} {nets[0]} {nets[1]} {val}")
    for k, (_, nets, val) in enumerate(sorted(caps, key=lambda c: c[0])):
        lines.append(f"C{k + 1} {nets[0]} {nets[1]} {val}f")
    lines.append(f".ENDS {top_name}")
    if names_out is not None:
        names_out.update({g.nets[ni]: nm for ni, nm in name.items()})
    return "\n".join(lines) + "\n"


class _SearchState:
    def __init__(self, budget):
        self.budget = budget
        self.best = None          # (text, names) of the smallest text so far
        self.leaves = {}          # text -> names of the first leaf with that text
        self.automorphisms = []   # net permutations (lists) found from leaves with equal texts


def _orbits(n, perms):
    parent = list(range(n))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for p in perms:
        for a, b in enumerate(p):
            ra, rb = find(a), find(b)
            if ra != rb:
                parent[ra] = rb
    return find


def _search(g, net_col, el_col, top_name, st, path):
    """Smallest text over all ways to split the nets that refinement leaves tied
    (individualise-refine; members of a cell that an automorphism already found maps onto an
    explored member are skipped: they give the same texts)."""
    net_col, el_col = _refine(g, net_col, el_col)
    cells = {}
    for ni, c in enumerate(net_col):
        cells.setdefault(c, []).append(ni)
    tied = [c for c in cells if len(cells[c]) > 1]
    if not tied:
        names = {}
        text = _render(g, net_col, names, top_name)
        first = st.leaves.setdefault(text, names)
        if first is not names:    # same text: the map between the two labellings is an automorphism
            back = {nm: g.index[old] for old, nm in names.items()}
            st.automorphisms.append([back[first[old]] for old in g.nets])
        if st.best is None or text < st.best[0]:
            st.best = (text, names)
        return
    st.budget -= 1
    if st.budget < 0:
        raise ValueError("canonical labelling: too many nets alike (search budget exhausted)")
    target = min(tied, key=lambda c: (len(cells[c]), c))     # the smallest cell, by colour
    explored = []
    for ni in cells[target]:
        fixing = [p for p in st.automorphisms if all(p[v] == v for v in path)]
        if explored and fixing:
            find = _orbits(len(g.nets), fixing)
            if any(find(ni) == find(u) for u in explored):
                continue
        explored.append(ni)
        # individualise ni: its own colour just below the rest of its cell
        col = [2 * c + (0 if c != target or i == ni else 1) for i, c in enumerate(net_col)]
        _search(g, col, list(el_col), top_name, st, path + [ni])


def canonical_subckt(ports, elements, new_name, port_order=(), locations=None, labelled=None,
                     search_budget=2000):
    """Canonical text of a parsed subckt (see the module doc).

    port_order: names first in this order (the schematic's); other ports follow, sorted.
    locations:  {device card name: (x, y)} from the layout, or None (devices are then told
                apart by their connections only).
    labelled:   names of the labelled nets (kept as net-name prefix; default: the ports).
    Returns (text, {old net name: new net name})."""
    if labelled is None:
        labelled = set(ports)
    g = _Graph(ports, elements, list(port_order), locations, set(labelled))
    net_col = _rank(g.net_init)
    el_col = _rank(g.el_init)
    st = _SearchState(search_budget)
    _search(g, net_col, el_col, new_name, st, [])
    return st.best


def _signatures(ports, elements, rename):
    sig = []
    for e in elements:
        nets = [rename(n) for n in e["nets"]]
        if e["kind"] == "X":
            sig.append(("X", e["model"], tuple(e["params"]), tuple(nets)))
        else:
            v = e["value"] * (1.0 if e["kind"] == "R" else 1e15)
            sig.append((e["kind"], fmt(v, R_DIGITS if e["kind"] == "R" else C_DIGITS), tuple(sorted(nets))))
    return sorted(sig)


def same_circuit(ports, elements, text, name, names):
    """True if `text` (.SUBCKT name) is the circuit (ports, elements) with its nets renamed by
    `names` (one to one), element for element."""
    if len(set(names.values())) != len(names):
        return False
    ports2, elements2 = parse_subckt(text, name)
    if sorted(names.get(p, p) for p in ports) != sorted(ports2):
        return False
    return _signatures(ports, elements, lambda n: names[n]) == _signatures(ports2, elements2, lambda n: n)
