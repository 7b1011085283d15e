# ----------------------------------------------------------------------------
# cells.py: netlist, port map and gate model of every cell
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tethra import config, gates, kit, netlist

CELLS_DIR     = config.ROOT / "cells"
OWN_CELLS     = ("inv", "th12", "th22", "th23", "th33", "th34w2")
SUPPLIES      = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
INTERNAL_NODE = "n"
NODESET       = "tethra_nodeset_n"
KEEPER_PREFIX = "keeper_w"

# Least drawn width of each device model, the lower end of its bins in the
# kit's model library (libs.tech/combined).
MINIMUM_WIDTH_UM = {
    "sky130_fd_pr__nfet_01v8":     0.42,
    "sky130_fd_pr__pfet_01v8":     0.42,
    "sky130_fd_pr__pfet_01v8_hvt": 0.42,
}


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


# ----------------------------------------------------------------------------
# Keeper devices
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Keeper:
    device: str
    model:  str
    param:  str
    width:  float
    length: float
    held:   int

    @property
    def kind(self):
        return "PMOS" if "pfet" in self.model else "NMOS"

    @property
    def fights(self):
        return "set block" if self.held == 0 else "go-to-null block"

    @property
    def minimum(self):
        return MINIMUM_WIDTH_UM[self.model]

    @property
    def field(self):
        return f"w_{self.device.lower()}"

    @property
    def vector(self):
        return f"@m.xdut.{self.device.lower()}.m{self.model}[w]"


def keepers(cell) -> tuple[Keeper, ...]:
    """Devices whose width is a keeper_w* parameter, PMOS first."""
    found = []
    for device in netlist.devices(cell.netlist, cell.name):
        if not (device.width_param or "").startswith(KEEPER_PREFIX):
            continue
        drain, gate, source, _ = device.nodes
        if gate != cell.gate.output or INTERNAL_NODE not in (drain, source):
            raise CellError(f"{shown(cell.netlist)}: keeper {device.name} of {cell.name} "
                            f"must take its gate from {cell.gate.output} and drive node "
                            f"{INTERNAL_NODE}")
        held = 0 if "pfet" in device.model else 1
        found.append(Keeper(device.name, device.model, device.width_param, device.width,
                            device.length, held))
    return tuple(sorted(found, key=lambda k: k.held))


def check_sizes(cell):
    """Every device must lie in exactly one bin of its model in the kit's model file.

    Without this a width under the kit's minimum reaches ngspice, which stops
    with "could not find a valid modelname" after the models have loaded.
    """
    for device in netlist.devices(cell.netlist, cell.name):
        least = MINIMUM_WIDTH_UM[device.model]
        where = f"{shown(cell.netlist)}: {cell.name} device {device.name}"
        if device.width < least - 1e-9:
            raise CellError(f"{where} w={device.width:g} um is under the kit's minimum "
                            f"width of {least:g} um for {device.model}")
        try:
            kit.model_bin(device.model, device.width, device.length)
        except kit.KitError as error:
            raise CellError(f"{where}: {error}") from None


def check_node(cell):
    """A hysteresis gate must name its internal node n, where the keeper acts."""
    for device in netlist.devices(cell.netlist, cell.name):
        if INTERNAL_NODE in device.nodes:
            return
    raise CellError(f"{shown(cell.netlist)}: {cell.name} has no internal node {INTERNAL_NODE}")
