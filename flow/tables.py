"""TSV tables with a header line: the one reader and writer of the flow's tables."""
import os


def read_tsv(path):
    """Rows of a TSV file with a header line, as dicts; '#' lines and blank lines are skipped."""
    with open(path) as f:
        lines = [l.rstrip("\n") for l in f if l.strip() and not l.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty")
    head = lines[0].split("\t")
    rows = []
    for n, l in enumerate(lines[1:], 2):
        cells = l.split("\t")
        if len(cells) != len(head):
            raise ValueError(f"{path}:{n}: {len(cells)} fields, header has {len(head)}")
        rows.append(dict(zip(head, cells)))
    return rows


def write_tsv(path, lines):
    """Write rows (header first) to path through a temporary file and a rename: a reader never sees half a table."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(path + ".tmp", path)


def cat(paths):
    """The rows of several tables with one header (every table must have it), as lines: header first."""
    head, out = None, []
    for p in paths:
        with open(p) as f:
            lines = [l.rstrip("\n") for l in f if l.strip() and not l.startswith("#")]
        if not lines:
            raise ValueError(f"{p}: empty")
        if head is None:
            head = lines[0]
        elif lines[0] != head:
            raise ValueError(f"{p}: header {lines[0]!r}, the others have {head!r}")
        out += lines[1:]
    if head is None:
        raise ValueError("no table to join")
    return [head] + out


if __name__ == "__main__":
    # tables.py cat A.tsv B.tsv ... : one table on stdout (the spec stage joins the block's results/*.tsv)
    import sys
    if len(sys.argv) < 3 or sys.argv[1] != "cat":
        sys.exit("usage: tables.py cat TSV...")
    try:
        print("\n".join(cat(sys.argv[2:])))
    except (OSError, ValueError) as e:
        sys.exit(f"tables.py: {e}")
