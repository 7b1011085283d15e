# ----------------------------------------------------------------------------
# netlist.py: device sizes of a cell netlist
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

PARAM   = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGN  = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
DEVICE  = re.compile(r"^\s*(X\w+)\s+(.*?)\s+(sky130_fd_pr__\w+)(?:\s+(.*))?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    width:  float
    length: float


def _value(text, params, cell, device):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in params:
            raise NetlistError(f"{cell}: device {device} uses undefined parameter {name}")
        return params[name]
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{cell}: device {device} has unreadable size {text!r}") from None


def devices(path, cell):
    """Devices of .subckt cell, with .param defaults resolved (sizes in um)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{cell}: netlist {path} not found")
    inside, params, found = False, {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = PARAM.match(line)
        if match:
            for name, text in ASSIGN.findall(match.group(1)):
                params[name] = _value(text, params, cell, ".param")
            continue
        match = DEVICE.match(line)
        if match:
            sizes = dict(ASSIGN.findall(match.group(4) or ""))
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"{cell}: device {match.group(1)} lacks w or l")
            found.append(Device(match.group(1), match.group(3),
                                _value(sizes["w"], params, cell, match.group(1)),
                                _value(sizes["l"], params, cell, match.group(1))))
    if not found:
        raise NetlistError(f"{cell}: no devices in .subckt {cell} of {path.name}")
    return found


def area(path, cell):
    """Sum of W x L in um2, the area stand-in until layouts exist."""
    return sum(d.width * d.length for d in devices(path, cell))
