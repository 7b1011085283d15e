# ----------------------------------------------------------------------------
# pending.py: measured misses and run failures in signoff/pending
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

SIGNOFF_NAME = "tethra"
MARK         = "# measured misses and run failures, rewritten by tethra build (tethra/pending.py)"

# Accuracy gates, which never stand on the list: signoff's own checks, whose
# misses cannot be pending, and the project's held-out and path checks.
SIGNOFF_GATES = (f"{SIGNOFF_NAME}:reference", f"{SIGNOFF_NAME}:arcs")
OWN_GATES     = ("effort:held-out", "paths:timed")
CORNER_RE     = re.compile(r"(tt|ss|ff|sf|fs)_n?\d+C_\dv\d+")
FIGURE_RE     = re.compile(r"\d(?:\.\d+)?(?:e[-+]?\d+)?\s*(?:%|(?:ps|ns|fF|pF|um|mV|V|uA)\b)")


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


# ----------------------------------------------------------------------------
# Row check
# ----------------------------------------------------------------------------
def _named(key):
    """(cell, corner) of a row keyed by a named cell, arc, corner or keeper device, with
    None for what the key does not name; None for a key of another form."""
    head, _, item = key.rpartition(":")
    parts = item.split("/")
    if head == f"{SIGNOFF_NAME}:liberty" and parts[-1] == "present" and len(parts) in (2, 3):
        return (parts[0], parts[1]) if len(parts) == 3 else (None, parts[0])
    if head == "" and len(parts) == 4 and CORNER_RE.fullmatch(parts[1]):
        return parts[0], parts[1]
    if head.startswith("config:") and head.count(":") == 1 and len(parts) in (2, 4):
        return parts[0], parts[1]
    if head == "keeper" and len(parts) == 2:
        return parts[0], None
    if head in OWN_GATES and item not in ("", "*"):
        return parts[0], parts[1] if len(parts) > 1 else None
    return None


def faults(text, kit_corners, kit_prefixes):
    """Rows of a pending list that CI refuses, judged by their keys: a row that stands
    for an accuracy gate itself, a named row without a measured figure, a row that
    leaves a kit cell (a name with one of kit_prefixes) out where the kit ships
    tables (kit_corners), and a row of no known form. Each fault is
    'line N: KEY: reason'."""
    if not kit_prefixes:
        raise ValueError("no kit cell prefix given, so no kit cell could be told apart")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()

        def fault(why):
            found.append(f"line {number}: {key}: {why}")

        if not reason:
            fault("row has no reason")
            continue
        gate = next((g for g in SIGNOFF_GATES if key == g or key.startswith(g + ":")), None) \
            or next((g for g in OWN_GATES if key in (g, f"{g}:*")), None)
        if gate is not None:
            fault(f"stands for the {gate} gate itself, which never stands on the list")
            continue
        if key.startswith("plan:"):
            if len(key.split(":")) != 3 or not all(key.split(":")):
                fault("plan row is not plan:AREA:ITEM")
            elif "bound" in key.split(":")[2]:
                fault("plan row names a bound, not the part that is not built")
            continue
        named = _named(key)
        if named is None:
            if not (key.startswith(f"{SIGNOFF_NAME}:") and reason.startswith("tool:")):
                fault("key of no known form")
            continue
        cell, corner = named
        if not key.startswith("config:") and corner in kit_corners and \
                (cell is None or cell.startswith(tuple(kit_prefixes))):
            fault(f"leaves a kit cell out at {corner}, where the kit ships tables")
        elif not FIGURE_RE.search(reason):
            fault("names a cell, arc or corner without its measured error")
    return found
