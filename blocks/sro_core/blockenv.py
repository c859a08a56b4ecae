"""What the sro_core scripts share: the flow package on the path, and the block's declaration, specification,
conditions and corners, each read from its one place (block.toml, spec.tsv, flow/corners.tsv)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from flow import blocks, corners, runner, spec, warp  # noqa: E402,F401
from flow.tables import read_tsv, write_tsv  # noqa: E402,F401

BLOCK = blocks.load("sro_core")
NOMINAL = BLOCK.corner("nominal")
MID_CODE = BLOCK.code["mid"]
TOP_CODE = BLOCK.code["top"]


def spec_rows():
    """The block's gated and info rows by name (with `lim` parsed)."""
    return {r["row"]: r for r in spec.load(BLOCK)[0]}


def cond():
    """The block's conditions: name -> value (a float or a list)."""
    return spec.load(BLOCK)[1]


def binding_corners():
    """The corners the binding per-corner rows run at, in the table's order."""
    return corners.corner_set(BLOCK.corner("binding"))


def bench_params():
    """The bench conditions in SI units (fin_c, fin_lo, fin_hi in Hz, vin in V)."""
    return spec.bench_params(BLOCK)
