# ----------------------------------------------------------------------------
# cells.py: netlist, port map and gate model of every cell
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tethra import config, gates

CELLS_DIR = config.ROOT / "cells"
OWN_CELLS = ("inv", "th22")
SUPPLIES  = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class CellError(Exception):
    """A cell that is unknown, or whose netlist does not fit its gate model."""


class UnknownCell(CellError):
    pass


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Cell:
    name:    str
    netlist: Path
    gate:    gates.Gate
    ports:   tuple[str, ...]

    def nets(self, **renamed) -> dict[str, str]:
        """Deck net of every port: in_PIN for inputs, out, vpwr and vgnd."""
        nets = {pin: f"in_{pin}" for pin in self.gate.inputs}
        nets[self.gate.output] = "out"
        nets.update(SUPPLIES)
        nets.update(renamed)
        return nets

    def connection(self, **renamed) -> str:
        """Nets in the .subckt's port order, for an X line."""
        nets = self.nets(**renamed)
        return " ".join(nets[port] for port in self.ports)


def shown(path) -> str:
    """A path relative to the project where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(config.ROOT))
    except ValueError:
        return str(path)


def check_name(name: str) -> None:
    if name not in OWN_CELLS:
        raise UnknownCell(f"unknown cell {name!r}; cells with a netlist: {', '.join(OWN_CELLS)}")


def subckt_ports(path, name) -> tuple[str, ...]:
    """Ports of .subckt NAME in a netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{shown(path)}: netlist of {name} not found")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(word for word in words[2:] if "=" not in word)
    raise CellError(f"{shown(path)}: no .subckt {name}")


def cell(name: str, netlist=None) -> Cell:
    """The cell's record; netlist replaces cells/NAME.sp (test cases, probes)."""
    check_name(name)
    path = Path(netlist).resolve() if netlist else CELLS_DIR / f"{name}.sp"
    gate = gates.gate(name)
    ports = subckt_ports(path, name)

    expected = set(gate.inputs) | {gate.output} | set(SUPPLIES)
    if sorted(ports) != sorted(expected):
        raise CellError(f"{shown(path)}: ports {' '.join(ports)} of {name} do not match the "
                        f"gate model's pins {' '.join(sorted(expected))}")
    return Cell(name, path, gate, ports)
