# ----------------------------------------------------------------------------
# cells.py: netlist, port map and gate model of every cell
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tethra import config, gates, kit, netlist

CELLS_DIR     = config.ROOT / "cells"
OWN_CELLS     = ("inv", "th12", "th22", "th23", "th33", "th34w2")
INTERNAL_NODE = "n"
NODESET       = "tethra_nodeset_n"
KEEPER_PREFIX = "keeper_w"
SUPPLY_NETS   = {"power": "vpwr", "nwell": "vpwr", "ground": "vgnd", "pwell": "vgnd"}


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
    kit:     kit.Kit
    own:     bool

    def nets(self, **renamed) -> dict[str, str]:
        """Deck net of every port: in_PIN for inputs, out, vpwr and vgnd."""
        nets = {pin: f"in_{pin}" for pin in self.gate.inputs}
        nets[self.gate.output] = "out"
        nets.update(supplies(self.kit))
        nets.update(renamed)
        return nets

    def supply(self, role):
        """The cell's supply pin of a role (power, ground, nwell, pwell)."""
        return self.kit.supplies[role]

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


def supplies(record) -> dict[str, str]:
    """Deck net of each supply pin of the kit."""
    return {record.supplies[role]: net for role, net in SUPPLY_NETS.items()}


def check_name(name: str) -> None:
    """An own cell, or a kit cell whose gate model follows from its name."""
    if name in OWN_CELLS:
        return
    record = kit.kit_of(name)
    if record is None:
        prefix = name.split("__")[0] + "__" if isinstance(name, str) and "__" in name else None
        known = f"; no kit record has the cell prefix {prefix}" if prefix else ""
        raise UnknownCell(f"unknown cell {name!r}{known}; cells with a netlist: "
                          f"{', '.join(OWN_CELLS)} and the kit cells "
                          f"{', '.join(kit.record().bench)}")
    try:
        gates.gate(name)
    except ValueError:
        raise UnknownCell(f"kit cell {name!r} has no gate model; kit cells of kind inv "
                          f"and nor2 of any drive have one") from None


def area(cell) -> float:
    """Area in um2: the kit's LEF macro for a kit cell, the sum of W x L for an own cell
    until layouts exist."""
    if not cell.own:
        return cell.kit.area(cell.name)
    return netlist.area(cell.netlist, cell.name, cell.kit)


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
    record = kit.kit_of(name)
    own = record is None
    record = record or kit.record()
    if netlist:
        path = Path(netlist).resolve()
    else:
        path = CELLS_DIR / f"{name}.sp" if own else record.spice_path()
    gate = gates.gate(name)
    ports = subckt_ports(path, name)

    expected = set(gate.inputs) | {gate.output} | set(record.supplies.values())
    if sorted(ports) != sorted(expected):
        raise CellError(f"{shown(path)}: ports {' '.join(ports)} of {name} do not match the "
                        f"gate model's pins {' '.join(sorted(expected))}")
    return Cell(name, path, gate, ports, record, own)


# ----------------------------------------------------------------------------
# Keeper devices
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Keeper:
    device:   str
    model:    str
    param:    str
    width:    float
    length:   float
    held:     int
    kind:     str
    minimum:  float
    vector:   str

    @property
    def fights(self):
        return "set block" if self.held == 0 else "go-to-null block"

    @property
    def field(self):
        return f"w_{self.device.lower()}"


def keepers(cell) -> tuple[Keeper, ...]:
    """Devices whose width is a keeper_w* parameter, PMOS first."""
    found = []
    for device in netlist.devices(cell.netlist, cell.name, cell.kit):
        if not (device.width_param or "").startswith(KEEPER_PREFIX):
            continue
        drain, gate, source, _ = device.nodes
        if gate != cell.gate.output or INTERNAL_NODE not in (drain, source):
            raise CellError(f"{shown(cell.netlist)}: keeper {device.name} of {cell.name} "
                            f"must take its gate from {cell.gate.output} and drive node "
                            f"{INTERNAL_NODE}")
        model = cell.kit.device(device.model)
        held = 0 if model.polarity == "p" else 1
        found.append(Keeper(device.name, device.model, device.width_param, device.width,
                            device.length, held, model.kind, model.min_width,
                            cell.kit.vector(f"xdut.{device.name.lower()}", device.model)))
    return tuple(sorted(found, key=lambda k: k.held))


def check_sizes(cell):
    """Every device must lie in exactly one bin of its model in the kit's model file.

    Without this a width under the kit's minimum reaches ngspice, which stops
    with "could not find a valid modelname" after the models have loaded.
    """
    for device in netlist.devices(cell.netlist, cell.name, cell.kit):
        least = cell.kit.device(device.model).min_width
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
    for device in netlist.devices(cell.netlist, cell.name, cell.kit):
        if INTERNAL_NODE in device.nodes:
            return
    raise CellError(f"{shown(cell.netlist)}: {cell.name} has no internal node {INTERNAL_NODE}")
