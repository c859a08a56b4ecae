"""Block declarations: blocks/<name>/block.toml, the one place that names a block's top cell, its ports in order
with direction and use, its child blocks, benches, measures (spec row <- bench MEAS), corner sets, trim code and
screening view. The generator (sro-gen --block NAME) reads the same file.

    python3 -m flow.blocks built          names of the built blocks, in flow order
    python3 -m flow.blocks all            every declared block
    python3 -m flow.blocks get NAME KEY   one field (top, status, corners.binding, screen.step, code.mid, ...)
"""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The folder of the block declarations; CLARQ_BLOCKS_DIR puts another in its place (tests plant declarations there).
BLOCKS_DIR = os.environ.get("CLARQ_BLOCKS_DIR") or os.path.join(ROOT, "blocks")
STATUS = ("built", "not built")
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "analog", "power", "ground", "clock")


class DeclarationError(ValueError):
    pass


class Block:
    """One block's declaration, checked when read."""

    def __init__(self, name, folder=None):
        self.folder = folder or os.path.join(BLOCKS_DIR, name)
        path = os.path.join(self.folder, "block.toml")
        if not os.path.isfile(path):
            raise DeclarationError(f"no block {name} (no {os.path.relpath(path, ROOT)})")
        with open(path, "rb") as f:
            try:
                d = tomllib.load(f)
            except tomllib.TOMLDecodeError as e:
                raise DeclarationError(f"{path}: {e}") from None
        self.path = path

        def need(key, kind):
            if key not in d:
                raise DeclarationError(f"{path}: no `{key}`")
            if not isinstance(d[key], kind):
                raise DeclarationError(f"{path}: `{key}` is not a {kind.__name__}")
            return d[key]
        self.name = need("name", str)
        if self.name != os.path.basename(os.path.normpath(self.folder)):
            raise DeclarationError(f"{path}: name {self.name} is not its folder's")
        self.status = need("status", str)
        if self.status not in STATUS:
            raise DeclarationError(f"{path}: status `{self.status}` is not one of {STATUS}")
        self.built = self.status == "built"
        self.release = need("release", int)
        self.top = need("top", str)
        self.summary = need("summary", str)
        self.children = need("children", list)
        self.ports = []
        for p in need("ports", list):
            if not isinstance(p, dict) or sorted(p) != ["direction", "name", "use", "what"]:
                raise DeclarationError(f"{path}: a port is {{name, direction, use, what}}: {p}")
            if p["direction"] not in DIRECTIONS or p["use"] not in USES:
                raise DeclarationError(f"{path}: port {p['name']}: direction {p['direction']} / use {p['use']}")
            self.ports.append(p)
        self.port_names = [p["name"] for p in self.ports]
        dup = sorted({n for n in self.port_names if self.port_names.count(n) > 1})
        if dup:
            raise DeclarationError(f"{path}: ports declared twice: {', '.join(dup)}")
        grounds = [p["name"] for p in self.ports if p["use"] == "ground"]
        self.ground = grounds[0] if grounds else None
        self.benches = need("benches", dict)
        self.measures = {}
        for row, m in d.get("measures", {}).items():
            if not (isinstance(m, list) and len(m) == 3 and m[0] in self.benches):
                raise DeclarationError(f"{path}: measures.{row} is not [declared bench, MEAS name, scale]")
            self.measures[row] = (m[0], m[1], float(m[2]))
        self.corners = need("corners", dict)
        self.code = d.get("code")
        if self.code is not None:
            for k in ("bus", "bits", "mid", "param"):
                if k not in self.code:
                    raise DeclarationError(f"{path}: code.{k} missing")
            bus = [f"{self.code['bus']}{k}" for k in range(self.code["bits"])]
            if any(b not in self.port_names for b in bus) or not 0 <= self.code["mid"] < 2 ** self.code["bits"]:
                raise DeclarationError(f"{path}: code bus {bus[0]}..{bus[-1]} not all ports, or mid out of range")
            self.code["bus_ports"] = bus
            self.code["top"] = 2 ** self.code["bits"] - 1
        self.screen = d.get("screen")

    # files of the block folder
    def file(self, *parts):
        return os.path.join(self.folder, *parts)

    @property
    def spec_path(self):
        return self.file("spec.tsv")

    @property
    def faults_path(self):
        return self.file("faults.tsv")

    def bench_path(self, bench):
        return self.file("benches", bench + ".cir")

    @property
    def stimulus_path(self):
        return self.file("benches", "stimulus.inc")

    def missing_benches(self):
        """Declared benches whose deck is not written yet."""
        return [b for b in self.benches if not os.path.isfile(self.bench_path(b))]

    def corner(self, key):
        """A corner (or corner set) name the declaration gives: nominal, mc, binding, cover, supply."""
        if key not in self.corners:
            raise DeclarationError(f"{self.path}: corners.{key} is not declared")
        return self.corners[key]

    def get(self, key):
        """A field by dotted name, for the Makefile: top, status, corners.binding, screen.step, code.mid."""
        head, *rest = key.split(".")
        if head.startswith("_") or not hasattr(self, head):
            raise KeyError(head)
        obj = getattr(self, head)
        for part in rest:
            obj = obj[part]
        return obj


_cache = {}


def load(name):
    if name not in _cache:
        _cache[name] = Block(name)
    return _cache[name]


def names():
    """Every declared block, in flow order: by release, children before their parents, then by name."""
    found = sorted(n for n in os.listdir(BLOCKS_DIR) if os.path.isfile(os.path.join(BLOCKS_DIR, n, "block.toml")))
    blocks = {n: load(n) for n in found}
    for b in blocks.values():
        for c in b.children:
            if c not in blocks:
                raise DeclarationError(f"{b.path}: child block {c} is not declared")

    def depth(n, seen=()):
        if n in seen:
            raise DeclarationError(f"blocks: {n} contains itself")
        return 1 + max((depth(c, seen + (n,)) for c in blocks[n].children), default=-1)
    return sorted(found, key=lambda n: (blocks[n].release, depth(n), n))


def built():
    return [n for n in names() if load(n).built]


def main(argv):
    try:
        if argv == ["built"]:
            print(" ".join(built()))
        elif argv == ["all"]:
            print(" ".join(names()))
        elif len(argv) == 3 and argv[0] == "get":
            v = load(argv[1]).get(argv[2])
            print(" ".join(map(str, v)) if isinstance(v, list) else v)
        else:
            sys.exit(__doc__)
    except (DeclarationError, KeyError) as e:
        sys.exit(f"flow.blocks: {e}")


if __name__ == "__main__":
    main(sys.argv[1:])
