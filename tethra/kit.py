# ----------------------------------------------------------------------------
# kit.py: kit record, Liberty header and model bins
# ----------------------------------------------------------------------------
from __future__ import annotations

import functools
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from tethra import config

# ----------------------------------------------------------------------------
# Header attributes
# ----------------------------------------------------------------------------
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
DERATE = "slew_derate_from_library"
UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
CAPACITIVE_UNIT  = "capacitive_load_unit"
RECORD_UNITS     = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit")
CAPACITIVE_NAMES = ("ff", "pf")

PCT_MIN    = 0.0
PCT_MAX    = 100.0
DERATE_MAX = 1.0

# Tables are written in ns and pF, so the copied header must name exactly these.
TABLE_TIME_UNIT = "1ns"
TABLE_CAP_UNIT  = (1.0, "pf")

CELL_GROUP = re.compile(r"^\s*cell\s*\(")


class KitError(Exception):
    """Kit or kit Liberty header that cannot be used."""


# ----------------------------------------------------------------------------
# Kit record
# ----------------------------------------------------------------------------
RECORDS     = config.ROOT / "configs" / "kits"
DEFAULT_KIT = "sky130"
POLARITIES  = ("n", "p")
LOADINGS    = ("lib",)
SIZE_UNITS  = {"um": 1.0, "m": 1e6}
SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")


@dataclass(frozen=True)
class Device:
    model:      str
    polarity:   str
    min_width:  float    # um
    min_length: float    # um

    @property
    def kind(self):
        return "PMOS" if self.polarity == "p" else "NMOS"


@dataclass(frozen=True)
class Witness:
    model:  str
    width:  float        # um
    length: float        # um


@dataclass(frozen=True)
class Kit:
    name:            str
    pdk:             str
    model_library:   str
    sections:        tuple
    loading:         str
    bins:            str
    size_unit:       str
    vector_text:     str
    devices:         dict
    witness:         dict
    supplies:        dict
    library:         str
    prefix:          str
    spice:           str
    lef:             str
    bench:           tuple
    liberty_file:    str
    liberty_corners: tuple
    header_corner:   str
    voltage_map:     bool
    units:           dict
    source:          Path

    # paths inside the PDK
    def path(self, relative):
        root = config.pdk_root()
        if not (root / self.pdk).is_dir():
            raise KitError(f"PDK_ROOT {root} holds no {self.pdk}")
        return root / self.pdk / relative

    def model_path(self):
        path = self.path(self.model_library)
        if not path.is_file():
            raise KitError(f"PDK_ROOT {config.pdk_root()}: {self.pdk} has no "
                           f"{self.model_library}")
        return path

    def spice_path(self):
        return self._file(self.spice, "cell SPICE")

    def lef_path(self):
        return self._file(self.lef, "LEF")

    def header(self):
        """Thresholds, derate and units of the kit's header Liberty."""
        return read_header(self.liberty_path(), self.units)

    def liberty_path(self, corner=None):
        """The kit's Liberty of a corner (default: the header corner)."""
        return self._file(self.liberty_file.format(corner=corner or self.header_corner),
                          "Liberty")

    def section(self, process):
        """The model library's section of a process corner."""
        if process not in self.sections:
            raise KitError(f"{self.name} kit: process {process} is no section of "
                           f"{self.model_library} ({', '.join(self.sections)})")
        return process

    def _file(self, relative, label):
        path = self.path(relative)
        if not path.is_file():
            raise KitError(f"{self.name} kit: {label} {path} not found")
        return path

    # devices
    def device(self, model):
        try:
            return self.devices[model]
        except KeyError:
            raise KitError(f"{self.name} kit has no device {model} (devices: "
                           f"{', '.join(self.devices)})") from None

    def size_um(self, value):
        """A netlist size in the kit's unit, in um."""
        return value * SIZE_UNITS[self.size_unit]

    def size_text(self, value_um):
        """A size in um as a netlist in the kit's unit writes it."""
        value = value_um / SIZE_UNITS[self.size_unit]
        return f"{value:.2f}" if self.size_unit == "um" else f"{value:g}"

    def vector(self, path, model):
        """ngspice vector of a device's width, for an echo."""
        return self.vector_text.format(path=path, model=model)

    # cells
    def is_cell(self, name):
        return isinstance(name, str) and name.startswith(self.prefix)

    def area(self, cell):
        """Width times height of the cell's LEF macro in um2."""
        path, inside, size = self.lef_path(), False, None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"] and len(words) >= 4:
                size = float(words[1]) * float(words[3])
                break
            elif inside and words[:2] == ["END", cell]:
                break
        if size is None:
            raise KitError(f"{path}: no SIZE for macro {cell}")
        return size


def _field(table, key, label, kind):
    if not isinstance(table, dict) or key not in table:
        raise KitError(f"missing {label}{key}")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise KitError(f"{label}{key} is not a positive number ({value!r})")
        return float(value)
    if kind is list:
        if not isinstance(value, list) or not value or \
                not all(isinstance(v, str) and v for v in value):
            raise KitError(f"{label}{key} is not a list of names ({value!r})")
        return tuple(value)
    if not isinstance(value, kind) or (kind is str and not value):
        raise KitError(f"{label}{key} is not a {kind.__name__} ({value!r})")
    return value


def _size(table, key, label):
    """A size with its unit, in um."""
    found = _field(table, key, label, dict)
    value = _field(found, "value", f"{label}{key}.", float)
    unit = _field(found, "unit", f"{label}{key}.", str)
    if unit not in SIZE_UNITS:
        raise KitError(f"{label}{key}.unit {unit!r} is not {' or '.join(SIZE_UNITS)}")
    return value * SIZE_UNITS[unit]


# Keys of every table of a record; any other key is refused, so that a
# misspelt field never passes unread.
RECORD_KEYS = {
    "":              {"name", "pdk", "models", "device", "witness", "supplies", "cells",
                      "liberty"},
    "models.":       {"library", "sections", "loading", "bins", "size_unit", "vector"},
    "device[].":     {"model", "polarity", "min_width", "min_length"},
    "size.":         {"value", "unit"},
    "witness.":      set(POLARITIES),
    "witness.n.":    {"model", "width", "length"},
    "supplies.":     set(SUPPLY_ROLES),
    "cells.":        {"library", "prefix", "spice", "lef", "bench"},
    "liberty.":      {"file", "corners", "header", "voltage_map", "units"},
    "liberty.units.": set(RECORD_UNITS) | {CAPACITIVE_UNIT},
}


def _unknown(table, known, label):
    if isinstance(table, dict):
        extra = sorted(set(table) - known)
        if extra:
            raise KitError(f"unknown key {label}{extra[0]} (known: {', '.join(sorted(known))})")


def _check_keys(data):
    _unknown(data, RECORD_KEYS[""], "")
    for key in ("models", "supplies", "cells", "liberty", "witness"):
        _unknown(data.get(key), RECORD_KEYS[f"{key}."], f"{key}.")
    liberty = data.get("liberty")
    if isinstance(liberty, dict):
        _unknown(liberty.get("units"), RECORD_KEYS["liberty.units."], "liberty.units.")
    sized = []
    for number, entry in enumerate(data.get("device") or []):
        _unknown(entry, RECORD_KEYS["device[]."], f"device[{number}].")
        if isinstance(entry, dict):
            sized += [(entry.get(k), f"device[{number}].{k}.") for k in ("min_width", "min_length")]
    witness = data.get("witness")
    for polarity in POLARITIES:
        entry = witness.get(polarity) if isinstance(witness, dict) else None
        _unknown(entry, RECORD_KEYS["witness.n."], f"witness.{polarity}.")
        if isinstance(entry, dict):
            sized += [(entry.get(k), f"witness.{polarity}.{k}.") for k in ("width", "length")]
    for table, label in sized:
        _unknown(table, RECORD_KEYS["size."], label)


def _record(data):
    _check_keys(data)
    models, cells_, liberty = (_field(data, key, "", dict) for key in ("models", "cells", "liberty"))

    # devices
    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        raise KitError("missing device")
    devices = {}
    for number, entry in enumerate(entries):
        label = f"device[{number}]."
        model = _field(entry, "model", label, str)
        polarity = _field(entry, "polarity", label, str)
        if polarity not in POLARITIES:
            raise KitError(f"{label}polarity {polarity!r} is not n or p")
        if model in devices:
            raise KitError(f"{label}model {model} given twice")
        devices[model] = Device(model, polarity, _size(entry, "min_width", label),
                                _size(entry, "min_length", label))

    # witness and supplies
    witness_table = _field(data, "witness", "", dict)
    witness = {}
    for polarity in POLARITIES:
        entry = _field(witness_table, polarity, "witness.", dict)
        label = f"witness.{polarity}."
        model = _field(entry, "model", label, str)
        if model not in devices or devices[model].polarity != polarity:
            raise KitError(f"{label}model {model} is no {polarity} device of the record")
        witness[polarity] = Witness(model, _size(entry, "width", label),
                                    _size(entry, "length", label))
    supply_table = _field(data, "supplies", "", dict)
    supplies = {role: _field(supply_table, role, "supplies.", str) for role in SUPPLY_ROLES}

    # models
    loading = _field(models, "loading", "models.", str)
    if loading not in LOADINGS:
        raise KitError(f"models.loading {loading!r} is not {' or '.join(LOADINGS)}")
    size_unit = _field(models, "size_unit", "models.", str)
    if size_unit not in SIZE_UNITS:
        raise KitError(f"models.size_unit {size_unit!r} is not {' or '.join(SIZE_UNITS)}")
    vector = _field(models, "vector", "models.", str)
    if "{path}" not in vector or "{model}" not in vector:
        raise KitError(f"models.vector {vector!r} must hold {{path}} and {{model}}")

    # cells and Liberty
    prefix = _field(cells_, "prefix", "cells.", str)
    bench = _field(cells_, "bench", "cells.", list)
    for name in bench:
        if not name.startswith(prefix):
            raise KitError(f"cells.bench names {name}, which lacks the prefix {prefix}")
    liberty_file = _field(liberty, "file", "liberty.", str)
    if "{corner}" not in liberty_file:
        raise KitError(f"liberty.file {liberty_file!r} must hold {{corner}}")
    corners = _field(liberty, "corners", "liberty.", list)
    header = _field(liberty, "header", "liberty.", str)
    if header not in corners:
        raise KitError(f"liberty.header {header} is not one of liberty.corners")
    unit_table = _field(liberty, "units", "liberty.", dict)
    units = {name: _field(unit_table, name, "liberty.units.", str) for name in RECORD_UNITS}
    if CAPACITIVE_UNIT not in unit_table:
        raise KitError(f"missing liberty.units.{CAPACITIVE_UNIT}")
    capacitive = unit_table[CAPACITIVE_UNIT]
    if not isinstance(capacitive, list) or len(capacitive) != 2 or isinstance(capacitive[0], bool) or \
            not isinstance(capacitive[0], (int, float)) or not isinstance(capacitive[1], str):
        raise KitError(f"liberty.units.{CAPACITIVE_UNIT} is not [scale, unit] ({capacitive!r})")
    units[CAPACITIVE_UNIT] = (float(capacitive[0]), capacitive[1])

    return dict(
        name=_field(data, "name", "", str), pdk=_field(data, "pdk", "", str),
        model_library=_field(models, "library", "models.", str),
        sections=_field(models, "sections", "models.", list), loading=loading,
        bins=_field(models, "bins", "models.", str), size_unit=size_unit, vector_text=vector,
        devices=devices, witness=witness, supplies=supplies,
        library=_field(cells_, "library", "cells.", str), prefix=prefix,
        spice=_field(cells_, "spice", "cells.", str), lef=_field(cells_, "lef", "cells.", str),
        bench=bench, liberty_file=liberty_file,
        liberty_corners=corners, header_corner=header,
        voltage_map=_field(liberty, "voltage_map", "liberty.", bool), units=units)


def load(name=DEFAULT_KIT, folder=RECORDS):
    """The kit record NAME.toml in folder (configs/kits)."""
    if not isinstance(name, str) or not config.NAME.fullmatch(name):
        raise KitError(f"kit name {name!r} may hold only letters, digits and _ . -")
    path = Path(folder) / f"{name}.toml"
    label = f"configs/kits/{path.name}" if Path(folder) == RECORDS else str(path)
    if not path.is_file():
        known = sorted(p.stem for p in Path(folder).glob("*.toml"))
        raise KitError(f"no kit record {name!r} ({label} not found; records: "
                       f"{', '.join(known) or 'none'})")
    try:
        data = tomllib.loads(path.read_text())
        fields = _record(data)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{label}: {error}") from None
    except KitError as error:
        raise KitError(f"{label}: {error}") from None
    if fields["name"] != name:
        raise KitError(f"{label}: name {fields['name']!r} differs from the file's name {name!r}")
    return Kit(**fields, source=path)


@functools.cache
def record(name=DEFAULT_KIT):
    """The project's kit record by name, read once."""
    return load(name)


def kit_of(cell_name):
    """The kit record whose cell prefix the name carries, or None for an own cell."""
    for path in sorted(RECORDS.glob("*.toml")):
        found = record(path.stem)
        if found.is_cell(cell_name):
            return found
    return None


# ----------------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------------
def kit_liberty(kit: str | None = None,
                library: str | None = None,
                corner: str | None = None,
                pdk_root: str | os.PathLike | None = None) -> Path:
    """Path of the kit Liberty for one library and corner (default: the
    project's kit record and its header corner)."""
    if kit is None or library is None or corner is None:
        own = record()
        kit, library = kit or own.pdk, library or own.library
        corner = corner or own.header_corner
    label = "PDK root"
    if pdk_root is None:
        label, pdk_root = "PDK_ROOT", os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root)
    if not root.is_dir():
        raise KitError(f"{label} {root} is not a directory")

    kit_dir = root / kit
    if not kit_dir.is_dir():
        raise KitError(f"{label} {root} holds no {kit}")

    library_dir = kit_dir / "libs.ref" / library / "lib"
    if not library_dir.is_dir():
        raise KitError(f"{label} {root}: {kit} has no library {library} "
                       f"({library_dir})")

    path = library_dir / f"{library}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"{label} {root}: corner {corner} of library {library} "
                       f"has no Liberty file {path.name}")
    return path


# ----------------------------------------------------------------------------
# Header text
# ----------------------------------------------------------------------------
def _header_text(path: Path) -> str:
    # Stream lines and stop at the first cell group, because the kit file is
    # 12 MB and the parser would otherwise build every cell.
    lines = []
    try:
        with path.open(encoding="utf-8") as stream:
            for line in stream:
                if CELL_GROUP.match(line):
                    break
                lines.append(line)
            else:
                raise KitError(f"{path}: no cell group, so the library "
                               "header has no end")
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise KitError(f"{path}: not a text Liberty file ({error})") from error

    lines.append("}\n")
    return "".join(lines)


# ----------------------------------------------------------------------------
# Attribute readers
# ----------------------------------------------------------------------------
def _single(library, path: Path, name: str):
    values = library.get_attributes(name)
    if not values:
        raise KitError(f"{path}: header has no {name}")
    if len(values) > 1:
        raise KitError(f"{path}: header gives {name} {len(values)} times")
    return values[0]


def _number(library, path: Path, name: str) -> float:
    value = _single(library, path, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: {name} is not a number ({value})")
    value = float(value)
    if not math.isfinite(value):
        raise KitError(f"{path}: {name} is not finite ({value})")
    return value


def _unit(library, path: Path, name: str) -> str:
    value = _single(library, path, name)
    if not isinstance(value, EscapedString):
        raise KitError(f"{path}: {name} is not a quoted string ({value})")
    text = str(value.value).strip()
    if not text:
        raise KitError(f"{path}: {name} is empty")
    return text


def _capacitive_unit(library, path: Path) -> tuple[float, str]:
    value = _single(library, path, CAPACITIVE_UNIT)
    if not isinstance(value, list) or len(value) != 2:
        raise KitError(f"{path}: {CAPACITIVE_UNIT} needs a scale and a unit "
                       f"({value})")
    scale, name = value
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) \
            or not math.isfinite(scale) or scale <= 0:
        raise KitError(f"{path}: {CAPACITIVE_UNIT} scale is not a positive "
                       f"number ({scale})")
    if isinstance(name, EscapedString):
        name = name.value
    if not isinstance(name, str) or not name.strip():
        raise KitError(f"{path}: {CAPACITIVE_UNIT} unit is not a name "
                       f"({name})")
    if name.strip().lower() not in CAPACITIVE_NAMES:
        raise KitError(f"{path}: {CAPACITIVE_UNIT} unit {name.strip()} is not "
                       f"{' or '.join(CAPACITIVE_NAMES)}")
    return float(scale), name.strip()


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
def _liberty_number(value: float) -> str:
    if value.is_integer():
        return str(int(value))
    return repr(value)


@dataclass(frozen=True)
class KitHeader:
    input_threshold_pct_rise:      float
    input_threshold_pct_fall:      float
    output_threshold_pct_rise:     float
    output_threshold_pct_fall:     float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library:      float
    time_unit:                     str
    voltage_unit:                  str
    current_unit:                  str
    leakage_power_unit:            str
    pulling_resistance_unit:       str
    capacitive_load_unit:          tuple[float, str]
    source:                        Path

    def ramp_time(self, slew: float) -> float:
        """Rail-to-rail ramp duration whose measured slew is `slew`."""
        lower = self.slew_lower_threshold_pct_rise
        upper = self.slew_upper_threshold_pct_rise
        if (lower, upper) != (self.slew_lower_threshold_pct_fall,
                              self.slew_upper_threshold_pct_fall):
            raise KitError(
                f"{self.source}: slew thresholds differ between rise "
                f"({lower}/{upper}) and fall "
                f"({self.slew_lower_threshold_pct_fall}/"
                f"{self.slew_upper_threshold_pct_fall}), so one ramp "
                "cannot serve both edges")
        if not math.isfinite(slew) or slew <= 0:
            raise ValueError(f"slew must be positive and finite, not {slew}")
        return slew * self.slew_derate_from_library / ((upper - lower) / 100.0)

    def liberty_lines(self) -> list[str]:
        """Header attribute statements to copy into Tethra's Liberty."""
        scale, unit = self.capacitive_load_unit
        lines = [f'{name} : "{getattr(self, name)}" ;' for name in UNITS]
        lines.append(f"{CAPACITIVE_UNIT} ({_liberty_number(scale)}, {unit}) ;")
        for name in THRESHOLDS + (DERATE,):
            lines.append(f"{name} : {_liberty_number(getattr(self, name))} ;")
        return lines


def read_header(path: str | os.PathLike, units: dict | None = None) -> KitHeader:
    """Thresholds, slew derate and units from a kit Liberty header; the units
    must equal a kit record's where it gives them."""
    path = Path(path)
    text = _header_text(path)

    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise KitError(f"{path}: header does not parse ({error})") from error
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name!r}, "
                       "not library")

    fields = {name: _number(library, path, name) for name in THRESHOLDS}
    fields[DERATE] = _number(library, path, DERATE)
    fields.update({name: _unit(library, path, name) for name in UNITS})
    fields[CAPACITIVE_UNIT] = _capacitive_unit(library, path)

    # Limits
    for name in THRESHOLDS:
        if not PCT_MIN <= fields[name] <= PCT_MAX:
            raise KitError(f"{path}: {name} is {fields[name]}, outside "
                           f"{PCT_MIN:g} to {PCT_MAX:g} percent")
    for edge in ("rise", "fall"):
        lower = fields[f"slew_lower_threshold_pct_{edge}"]
        upper = fields[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(f"{path}: slew_lower_threshold_pct_{edge} "
                           f"({lower}) is not below "
                           f"slew_upper_threshold_pct_{edge} ({upper})")
    if fields["time_unit"] != TABLE_TIME_UNIT:
        raise KitError(f"{path}: time_unit is {fields['time_unit']}, but the tables are "
                       f"written in {TABLE_TIME_UNIT}")
    scale, unit = fields[CAPACITIVE_UNIT]
    if (scale, unit.lower()) != TABLE_CAP_UNIT:
        raise KitError(f"{path}: {CAPACITIVE_UNIT} is ({scale:g}, {unit}), but the tables are "
                       f"written in ({TABLE_CAP_UNIT[0]:g}, {TABLE_CAP_UNIT[1]})")
    if not 0.0 < fields[DERATE] <= DERATE_MAX:
        raise KitError(f"{path}: {DERATE} is {fields[DERATE]}, outside "
                       f"0 (excluded) to {DERATE_MAX:g}")

    for name, unit in (units or {}).items():
        found = fields[name]
        same = (found[0], found[1].lower()) == (unit[0], unit[1].lower()) \
            if name == CAPACITIVE_UNIT else found == unit
        if not same:
            raise KitError(f"{path}: {name} is {found}, the kit record gives {unit}")

    return KitHeader(**fields, source=path)


# ----------------------------------------------------------------------------
# Model bins
# ----------------------------------------------------------------------------
# The sky130 devices are subcircuits around one binned BSIM4 model each, and
# ngspice picks the bin with min <= value < max on both length and width.
BIN_LIMITS   = ("lmin", "lmax", "wmin", "wmax")
SUBCKT_RE    = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
MODEL_RE     = re.compile(r"^\.model\s+(\S+)\.(\d+)\s+\w+", re.IGNORECASE)
LIMIT_RE     = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
METRE_PER_UM = 1e-6


@dataclass(frozen=True)
class ModelBin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, width_um, length_um):
        # sizes are compared in um, rounded well below any drawn grid, so that
        # 0.42 um meets a wmin of 4.2e-07 m
        def inside(value, low, high):
            low, high = round(low / METRE_PER_UM, 6), round(high / METRE_PER_UM, 6)
            return low <= round(value, 6) < high
        return inside(length_um, self.lmin, self.lmax) and inside(width_um, self.wmin, self.wmax)

    def describe(self):
        return (f"{self.name} (W {self.wmin / METRE_PER_UM:g} to {self.wmax / METRE_PER_UM:g} um, "
                f"L {self.lmin / METRE_PER_UM:g} to {self.lmax / METRE_PER_UM:g} um)")


_bins: dict = {}


def model_bins(device, path=None):
    """Bins of the BSIM4 model inside the device subcircuit `device`."""
    if path is None:
        path = record().path(record().bins)
    path = Path(path)
    if (path, device) in _bins:
        return _bins[(path, device)]
    if not path.is_file():
        raise KitError(f"{path}: model file not found")
    lines = path.read_text(errors="replace").splitlines()

    # model name of the subcircuit's one device line
    base = None
    for k, line in enumerate(lines):
        match = SUBCKT_RE.match(line)
        if match and match[1] == device:
            for inner in lines[k + 1:]:
                words = inner.split()
                if words and words[0].lower().startswith("m") and len(words) > 5:
                    base = words[5]
                    break
                if words and words[0].lower() == ".ends":
                    break
            break
    if base is None:
        raise KitError(f"{path}: no subcircuit {device} with a device line")

    # bins of that model, each with its four limits
    bins = []
    for k, line in enumerate(lines):
        match = MODEL_RE.match(line)
        if not match or match[1] != base:
            continue
        limits = {}
        for inner in lines[k + 1:]:
            if not inner.startswith("+"):
                break
            limits.update((name.lower(), float(value)) for name, value in LIMIT_RE.findall(inner))
        if set(limits) != set(BIN_LIMITS):
            raise KitError(f"{path}: model {base}.{match[2]} lacks "
                           f"{', '.join(sorted(set(BIN_LIMITS) - set(limits)))}")
        bins.append(ModelBin(f"{base}.{match[2]}", *(limits[n] for n in BIN_LIMITS)))
    if not bins:
        raise KitError(f"{path}: model {base} of {device} has no bins")
    _bins[(path, device)] = tuple(bins)
    return _bins[(path, device)]


def model_bin(device, width_um, length_um, path=None):
    """The one bin that ngspice selects for a device of this width and length."""
    found = [b for b in model_bins(device, path) if b.holds(width_um, length_um)]
    if len(found) != 1:
        raise KitError(f"{device} W={width_um:g} um L={length_um:g} um falls in "
                       f"{len(found)} model bins, not one")
    return found[0]
