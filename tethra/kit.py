# ----------------------------------------------------------------------------
# kit.py: kit Liberty header, thresholds and units
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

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
# Kit location
# ----------------------------------------------------------------------------
def kit_liberty(kit: str = "sky130A",
                library: str = "sky130_fd_sc_hd",
                corner: str = "tt_025C_1v80",
                pdk_root: str | os.PathLike | None = None) -> Path:
    """Path of the kit Liberty for one library and corner."""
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


def read_header(path: str | os.PathLike) -> KitHeader:
    """Thresholds, slew derate and units from a kit Liberty header."""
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

    return KitHeader(**fields, source=path)


# ----------------------------------------------------------------------------
# Model bins
# ----------------------------------------------------------------------------
# The sky130 devices are subcircuits around one binned BSIM4 model each, and
# ngspice picks the bin with min <= value < max on both length and width.
FET_MODELS   = "continuous/models_fet.spice"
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
        from tethra import config
        path = config.model_library().parent / FET_MODELS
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
