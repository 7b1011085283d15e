# ----------------------------------------------------------------------------
# netlist.py: device sizes of a cell netlist
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from tethra import config, kit

TERMINALS = 4
SIZES     = ("w", "l")

NAME      = re.compile(r"[A-Za-z_]\w*", re.ASCII)
NUMBER    = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?", re.ASCII)
ASSIGN    = re.compile(r"\s*(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)", re.ASCII)
FIRST_KEY = re.compile(r"\s\w+\s*=", re.ASCII)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:        str
    model:       str
    width:       float
    length:      float
    nodes:       tuple = ()
    width_param: str | None = None


class _LineError(Exception):
    pass


# ----------------------------------------------------------------------------
# Values and parameter lists
# ----------------------------------------------------------------------------
def _value(text, params, owner):
    if text.startswith("{"):
        name = text[1:-1].strip()
        if not NAME.fullmatch(name):
            raise _LineError(f"{owner}: expression {text} is not read, only one "
                             "parameter name in braces")
        if name.lower() not in params:
            raise _LineError(f"{owner} uses undefined parameter {name}")
        return params[name.lower()]
    exact = config.spice_number(text)
    if exact is None:
        raise _LineError(f"{owner} has unreadable size {text!r}")
    value = float(exact)
    if not math.isfinite(value):
        raise _LineError(f"{owner} has unreadable size {text!r}")
    return value


def _assignments(text, owner):
    pairs, position = [], 0
    while text[position:].strip():
        match = ASSIGN.match(text, position)
        if not match:
            stray = text[position:].split()[0]
            raise _LineError(f"{owner}: stray text {stray!r}, not a name=value pair")
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    return pairs


# ----------------------------------------------------------------------------
# Lines inside the cell
# ----------------------------------------------------------------------------
def _param(text, params):
    pairs = _assignments(text[len(text.split()[0]):], ".param")
    if not pairs:
        raise _LineError(".param gives no parameter")
    for name, value in pairs:
        if name in params:
            raise _LineError(f".param: parameter {name} given twice")
        params[name] = _value(value, params, f".param {name}")


def _device(text, params, names, record):
    split = FIRST_KEY.search(text)
    head  = text[:split.start()] if split else text
    words = head.split()
    name  = words[0]
    if len(words) < 2:
        raise _LineError(f"device {name} has no model")

    # model and terminals
    model, nodes = words[-1].lower(), words[1:-1]
    models = [m.lower() for m in record.devices]
    if model not in models:
        raise _LineError(f"device {name} has model {words[-1]}, which is not one "
                         f"of the library's devices ({', '.join(record.devices)})")
    model = list(record.devices)[models.index(model)]
    if len(nodes) != TERMINALS:
        raise _LineError(f"device {name} has {len(nodes)} nodes, its model "
                         f"takes {TERMINALS}")
    if name.lower() in names:
        raise _LineError(f"device {name} given twice")

    # sizes
    # Any other parameter is refused rather than skipped, because m, mult and
    # nf change the drawn area that is summed from w and l alone.
    sizes = {}
    for key, value in _assignments(text[len(head):], f"device {name}"):
        if key not in SIZES:
            raise _LineError(f"device {name}: parameter {key}={value} is not "
                             "read, only w and l")
        if key in sizes:
            raise _LineError(f"device {name} gives {key} twice")
        sizes[key] = value
    if set(sizes) != set(SIZES):
        raise _LineError(f"device {name} lacks w or l")
    width, length = (record.size_um(_value(sizes[key], params, f"device {name} {key}"))
                     for key in SIZES)
    for key, size in zip(SIZES, (width, length)):
        if size <= 0:
            raise _LineError(f"device {name} {key}={sizes[key]} is not positive")
    names.add(name.lower())
    width_param = sizes["w"][1:-1].strip().lower() if sizes["w"].startswith("{") else None
    return Device(name, model, width, length, tuple(nodes), width_param)


def _continuation(lines, number):
    # A '+' line continues the last line that was not blank or a comment, so
    # it is looked for before that line is read on its own.
    if lines[number - 1].strip().startswith("+"):
        return number
    for follower in range(number + 1, len(lines) + 1):
        text = lines[follower - 1].strip()
        if text and not text.startswith("*"):
            return follower if text.startswith("+") else None
    return None


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def devices(path, cell, record=None):
    """Devices of .subckt cell, with .param defaults resolved (sizes in um); the
    kit record names the devices and the netlist's size unit."""
    record = record or kit.record()
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{cell}: netlist {path} not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{cell}: netlist {path} cannot be read ({error})") from None

    def fail(number, reason):
        return NetlistError(f"{cell}: {path} line {number}: {reason}")

    opened, closed, params, names, found = None, False, {}, set(), []
    for number, line in enumerate(lines, 1):
        text  = line.strip()
        words = text.split()

        # outside the cell
        if opened is None or closed:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                if opened is not None:
                    raise fail(number, f"second .subckt {cell}, the first opens on "
                                       f"line {opened}")
                if any("=" in word or word.lower() == "params:" for word in words[2:]):
                    raise fail(number, "parameters on the .subckt line are not read, "
                                       "give them on a .param line")
                opened = number
            continue

        # inside the cell
        # Continuations and inline comments are refused rather than joined or
        # cut, so that every device and its sizes stand on one plain line.
        if not text or text.startswith("*"):
            continue
        follower = _continuation(lines, number)
        if follower:
            raise fail(follower, "continuation line is not read, write each device "
                                 "on one line")
        if "$" in text or ";" in text:
            raise fail(number, "inline comment is not read, put comments on "
                               "lines of their own starting with '*'")
        keyword = words[0].lower()
        try:
            if keyword == ".ends":
                if words[1:] not in ([], [cell]):
                    raise _LineError(f"{text} does not close .subckt {cell}")
                closed = True
            elif keyword == ".param":
                _param(text, params)
            elif keyword.startswith("."):
                raise _LineError(f"card {words[0]} is not read inside .subckt {cell}")
            elif not keyword.startswith("x"):
                raise _LineError(f"element {words[0]} is not read, only X devices "
                                 "of the kit")
            else:
                found.append(_device(text, params, names, record))
        except _LineError as error:
            raise fail(number, str(error)) from None

    # end of file
    if opened is None:
        raise NetlistError(f"{cell}: no .subckt {cell} in {path}")
    if not closed:
        raise fail(opened, f".subckt {cell} is never closed by .ends")
    if not found:
        raise fail(opened, f"no devices in .subckt {cell}")
    return found


def params(path, cell):
    """The cell's .param defaults by lower-case name (sizes in um)."""
    found = {}
    for number, line in _cell_lines(path, cell):
        words = line.split()
        if words and words[0].lower() == ".param":
            for name, value in _assignments(line[len(words[0]):], ".param"):
                found[name] = float(value) if NUMBER.fullmatch(value) else value
    return found


def _cell_lines(path, cell):
    devices(path, cell)
    inside = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return
        elif inside:
            yield number, line


def write_params(path, cell, values):
    """Rewrite .param values of the cell in place; every name must already stand there."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    left = {name.lower(): value for name, value in values.items()}
    for number, line in _cell_lines(path, cell):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        text = lines[number - 1]
        for name in list(left):
            pattern = re.compile(rf"(\b{re.escape(name)}\s*=\s*)([^\s{{}}=]+)", re.IGNORECASE)
            text, count = pattern.subn(lambda m: m.group(1) + f"{left[name]:.2f}", text)
            if count:
                del left[name]
        lines[number - 1] = text
    if left:
        raise NetlistError(f"{cell}: {path} has no .param {', '.join(sorted(left))}")
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("".join(lines))
    temporary.replace(path)
    devices(path, cell)


def area(path, cell, record=None):
    """Sum of W x L in um2, the area stand-in until layouts exist."""
    return sum(d.width * d.length for d in devices(path, cell, record))
