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


def cell_key(cell, corner, config=None):
    """signoff's key of a cell at a corner, or the project's own key under the name of
    a configuration that is not a sign-off one."""
    if config is not None:
        return f"config:{config}:{cell}/{corner}"
    return f"{SIGNOFF_NAME}:liberty:{cell}/{corner}/present"


def keeper_key(cell, param):
    return f"keeper:{cell}/{param}"


def arc_key(cell, corner, pin, output, edge, config=None):
    item = f"{cell}/{corner}/{pin}-{output}/{edge}"
    return item if config is None else f"config:{config}:{item}"


# ----------------------------------------------------------------------------
# Scopes
# ----------------------------------------------------------------------------
def scope(key):
    """(namespace, cell, corner or parameter) of a row, which a build rewrites whole.

    signoff's keys and the arc keys share the empty namespace, so that the
    sign-off build of a cell at a corner replaces both kinds.
    """
    head, _, item = key.rpartition(":")
    namespace = "" if head in ("", f"{SIGNOFF_NAME}:liberty") else head
    return (namespace, *item.split("/")[:2])


def cell_scope(cell, corner, config=None):
    return scope(cell_key(cell, corner, config))


def keeper_scope(cell, param):
    return scope(keeper_key(cell, param))


def write(path, rows, scopes):
    """Rewrite the block rows of the scopes built; rows are (key, text)."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    head, _, block = text.partition(MARK)
    scopes = set(scopes)
    keep = [line for line in block.splitlines()[1:]
            if line.strip() and scope(line.split()[0]) not in scopes]
    lines = sorted(keep + [f"{key}  {reason}" for key, reason in rows])
    body = head.rstrip("\n") + "\n" if head.strip() else ""
    if lines:
        body += ("\n" if body else "") + MARK + "\n" + "\n".join(lines) + "\n"
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(body)
    temporary.replace(path)
