# ----------------------------------------------------------------------------
# pending.py: measured misses and run failures in signoff/pending
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

SIGNOFF_NAME = "tethra"
MARK         = "# measured misses and run failures, rewritten by tethra build (tethra/pending.py)"


@dataclass(frozen=True)
class Miss:
    """A cell, arc or corner left out of the views, under signoff's key."""
    key:    str
    reason: str


def cell_key(cell, corner, views=True):
    """signoff's key of a cell at a corner; a cross-check corner has the project's own."""
    if not views:
        return f"cross-check:{cell}/{corner}"
    return f"{SIGNOFF_NAME}:liberty:{cell}/{corner}/present"


def keeper_key(cell, param):
    return f"keeper:{cell}/{param}"


def arc_key(cell, corner, pin, output, edge):
    return f"{cell}/{corner}/{pin}-{output}/{edge}"


def _target(key):
    return tuple(key.split(":")[-1].split("/")[:2])


def write(path, rows, built):
    """Rewrite the block rows of the (cell, corner) or (cell, parameter) pairs built;
    rows are (key, text)."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    head, _, block = text.partition(MARK)
    built = set(built)
    keep = [line for line in block.splitlines()[1:] if line.strip() and _target(line.split()[0]) not in built]
    lines = sorted(keep + [f"{key}  {reason}" for key, reason in rows])
    body = head.rstrip("\n") + "\n" if head.strip() else ""
    if lines:
        body += ("\n" if body else "") + MARK + "\n" + "\n".join(lines) + "\n"
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(body)
    temporary.replace(path)
