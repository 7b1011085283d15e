# ----------------------------------------------------------------------------
# config.py: corners, named configurations and the grid
# ----------------------------------------------------------------------------
import functools
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ConfigError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    vdd:     float


# The skewed corners sit at the keeper corners' temperatures and supplies,
# and the last three join the coldest temperature to the lowest supply.
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt",  25.0, 1.80),
    "ss_125C_1v60": Corner("ss_125C_1v60", "ss", 125.0, 1.60),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
    "sf_125C_1v60": Corner("sf_125C_1v60", "sf", 125.0, 1.60),
    "fs_125C_1v60": Corner("fs_125C_1v60", "fs", 125.0, 1.60),
    "sf_n40C_1v95": Corner("sf_n40C_1v95", "sf", -40.0, 1.95),
    "fs_n40C_1v95": Corner("fs_n40C_1v95", "fs", -40.0, 1.95),
    "tt_n40C_1v60": Corner("tt_n40C_1v60", "tt", -40.0, 1.60),
    "ss_n40C_1v60": Corner("ss_n40C_1v60", "ss", -40.0, 1.60),
    "ff_n40C_1v60": Corner("ff_n40C_1v60", "ff", -40.0, 1.60),
}

# Maximum transient step of a configuration that names none: the step
# measured at tt_025C_1v80 in release step 1.
MAX_STEP_PS = 3.0

# Bounds of a configuration's step and grid. A step past 50 ps could stride
# over a whole 50 ps side-input ramp of the forced start and of the sweep.
# Loads and slews stop at ten times the thesis grid's last value (50 fF,
# 0.5 ns): a point's window grows by 0.04 ns a femtofarad and its ramp with
# the slew, so a value past that is taken for a unit typo (1 nF ran for more
# than 8 minutes a point).
STEP_BOUNDS_PS = (1.0, 50.0)
LOAD_BOUND_FF  = 500.0
SLEW_BOUND_NS  = 5.0


def corner(name):
    try:
        return CORNERS[name]
    except (KeyError, TypeError):
        raise ConfigError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})") from None


# ----------------------------------------------------------------------------
# Simulator options
# ----------------------------------------------------------------------------
# ngspice 45 reads every option below from a `.option` line. It also takes
# trailing letters, unknown methods and fractional counts without a word, so
# each value is checked here instead. A relative tolerance of one or more
# leaves nothing to converge on, so reltol must stay below 1.
REALS = {
    "reltol": 1.0,
    "abstol": None,
    "vntol":  None,
    "chgtol": None,
    "trtol":  None,
    "gmin":   None,
}
WHOLES = {
    "itl1":   1,
    "itl4":   1,
    "maxord": 1,
}
METHODS = ("trap", "gear")
MAXORD  = {"trap": 2, "gear": 6}
OPTIONS = (*REALS, *WHOLES, "method")

SCALES = {
    "t":   Decimal("1e12"),  "g": Decimal("1e9"),   "meg": Decimal("1e6"),
    "k":   Decimal("1e3"),   "m": Decimal("1e-3"),  "u":   Decimal("1e-6"),
    "n":   Decimal("1e-9"),  "p": Decimal("1e-12"), "f":   Decimal("1e-15"),
    "a":   Decimal("1e-18"), "mil": Decimal("25.4e-6"),
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?",
                    re.IGNORECASE | re.ASCII)


def spice_number(text):
    """Exact value of a SPICE number with its scale suffix (650000u, 3p), or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    scale = SCALES[match.group(2).lower()] if match.group(2) else Decimal(1)
    return Decimal(match.group(1)) * scale


def _number(name, text):
    value = spice_number(text)
    if value is None:
        raise ConfigError(f"option {name}={text} is not a number")
    return value


def _option(name, text):
    if name == "method":
        if text.lower() not in METHODS:
            raise ConfigError(f"option {name}={text} is not {' or '.join(METHODS)}")
        return text.lower()

    # whole numbers
    exact = _number(name, text)
    if name in WHOLES:
        if exact != exact.to_integral_value():
            raise ConfigError(f"option {name}={text} is not a whole number")
        if exact < WHOLES[name]:
            raise ConfigError(f"option {name}={text} is below {WHOLES[name]}")
        return int(exact)

    # tolerances and conductance
    value = float(exact)
    if not math.isfinite(value):
        raise ConfigError(f"option {name}={text} is not finite")
    if value <= 0:
        raise ConfigError(f"option {name}={text} is not positive")
    if REALS[name] is not None and value >= REALS[name]:
        raise ConfigError(f"option {name}={text} is not below {REALS[name]:g}")
    return value


def parse_options(text):
    """Checked `.option` settings by lower-case name; '' means ngspice defaults."""
    if not isinstance(text, str):
        raise ConfigError(f"options is not a string ({text!r})")
    if any(ord(char) < 32 or ord(char) == 127 for char in text):
        raise ConfigError("options hold a control character, write them on one line")

    # name=value pairs
    values, given = {}, {}
    for pair in text.split():
        name, equals, value = pair.partition("=")
        if not equals or not name:
            raise ConfigError(f"options: {pair!r} is not a name=value pair")
        key = name.lower()
        if key not in OPTIONS:
            raise ConfigError(f"unknown option {name} (known: {', '.join(OPTIONS)})")
        if key in values:
            raise ConfigError(f"option {name} given twice")
        if not value:
            raise ConfigError(f"option {name} has no value")
        values[key], given[key] = _option(key, value), value

    # maximum order by method
    # ngspice takes maxord above 2 with trap and integrates at order 2 all the
    # same, so such a setting would only move the cache key.
    method = values.get("method", "trap")
    if values.get("maxord", 0) > MAXORD[method]:
        raise ConfigError(f"option maxord={given['maxord']} is above "
                          f"{MAXORD[method]} with method {method}")
    return values


# ----------------------------------------------------------------------------
# Named configurations
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Config:
    name:        str
    corner:      Corner
    options:     str
    slews_ns:    tuple = field(default_factory=tuple)
    loads_ff:    tuple = field(default_factory=tuple)
    max_step_ps: float = MAX_STEP_PS
    # Only a sign-off configuration writes views, keeps signoff's pending
    # keys and checks the keeper widths; tables = false runs the sweep alone.
    sign_off:    bool  = False
    tables:      bool  = True
    roles:       tuple = ()
    root:        Path  = field(default=ROOT, compare=False)


def _required(table, key, label):
    if key not in table:
        raise ConfigError(f"missing {label}")
    return table[key]


def _text(table, key):
    value = _required(table, key, key)
    if not isinstance(value, str):
        raise ConfigError(f"{key} is not a string ({value!r})")
    return value


def _axis(grid, label, bound, unit):
    values = _required(grid, label, f"grid.{label}")
    if not isinstance(values, list) or len(values) < 2:
        raise ConfigError(f"grid.{label} needs at least two values")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            shown = str(value).lower() if isinstance(value, bool) else repr(value)
            raise ConfigError(f"grid.{label} holds {shown}, not a number")
    axis = tuple(float(v) for v in values)
    if not all(math.isfinite(v) for v in axis):
        raise ConfigError(f"grid.{label} holds a value that is not finite")
    if any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
        raise ConfigError(f"grid.{label} must be positive and increasing")
    if axis[-1] > bound:
        raise ConfigError(f"grid.{label} holds {axis[-1]:g} {unit}, past the bound of "
                          f"{bound:g} {unit}")
    return axis


KEYS  = {"name", "corner", "options", "grid", "max_step_ps", "sign_off", "tables", "roles"}

# Corner roles: the keeper hold probes run at the hold corner, the flip
# probes at every flip corner, and the Verilog view takes its delays from the
# Verilog corner. A flip corner needs no tables, so a cross-check may hold
# that role; the other two write or judge views and need a sign-off
# configuration.
HOLD    = "keeper-hold"
FLIP    = "keeper-flip"
VERILOG = "verilog"
ROLES   = (HOLD, FLIP, VERILOG)
SIGN_OFF_ROLES = (HOLD, VERILOG)


def _flag(data, key, default):
    value = data.get(key, default)
    if not isinstance(value, bool):
        raise ConfigError(f"{key} is not true or false ({value!r})")
    return value


def _role_list(data, sign_off):
    value = data.get("roles", [])
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise ConfigError(f"roles is not a list of names ({value!r})")
    for role in value:
        if role not in ROLES:
            raise ConfigError(f"unknown role {role} (known: {', '.join(ROLES)})")
    if len(set(value)) != len(value):
        raise ConfigError("roles name one role twice")
    needs = [role for role in value if role in SIGN_OFF_ROLES]
    if needs and not sign_off:
        raise ConfigError(f"the role {needs[0]} needs sign_off = true")
    return tuple(value)


def _step(data):
    value = data.get("max_step_ps", MAX_STEP_PS)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"max_step_ps is not a number ({value!r})")
    low, high = STEP_BOUNDS_PS
    if not math.isfinite(value) or value < low:
        raise ConfigError(f"max_step_ps {value!r} is below the {low:g} ps step")
    if value > high:
        raise ConfigError(f"max_step_ps {value!r} is past the bound of {high:g} ps")
    return float(value)


NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*", re.ASCII)


def load(name, root=ROOT):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise ConfigError(f"configuration name {name!r} may hold only letters, digits "
                          "and _ . - (it names a file and keys pending rows)")
    path  = Path(root) / "configs" / f"{name}.toml"
    label = f"configs/{path.name}"
    if not path.is_file():
        raise ConfigError(f"no configuration {name!r} ({label} not found)")
    try:
        data = tomllib.loads(path.read_text())
        unknown = sorted(set(data) - KEYS)
        if unknown:
            raise ConfigError(f"unknown key {unknown[0]} (known: {', '.join(sorted(KEYS))})")
        grid = _required(data, "grid", "grid")
        if not isinstance(grid, dict):
            raise ConfigError("grid is not a table")
        options = data.get("options", "")
        parse_options(options)
        named = _text(data, "name")
        if named != name:
            raise ConfigError(f"name {named!r} differs from the file's name {name!r}")
        sign_off = _flag(data, "sign_off", False)
        return Config(
            name        = named,
            corner      = corner(_text(data, "corner")),
            options     = " ".join(options.split()),
            slews_ns    = _axis(grid, "slews_ns", SLEW_BOUND_NS, "ns"),
            loads_ff    = _axis(grid, "loads_ff", LOAD_BOUND_FF, "fF"),
            max_step_ps = _step(data),
            sign_off    = sign_off,
            tables      = _flag(data, "tables", True),
            roles       = _role_list(data, sign_off),
            root        = Path(root),
        )
    except (ConfigError, OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise ConfigError(f"{label}: {err}") from None


# ----------------------------------------------------------------------------
# Corner roles
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Roles:
    hold:         str     # corner of the keeper hold probes
    flip:         tuple   # corners of the keeper flip probes, in CORNERS order
    verilog:      str     # corner whose delays the Verilog views carry
    flip_configs: tuple   # names of the configurations at the flip corners


def roles(root=ROOT):
    """Corner of every role, from the configurations under root/configs."""
    return _roles(Path(root).resolve())


@functools.cache
def _roles(root):
    found = {role: {} for role in ROLES}
    for path in sorted((root / "configs").glob("*.toml")):
        cfg = load(path.stem, root)
        for role in cfg.roles:
            found[role].setdefault(cfg.corner.name, []).append(cfg.name)

    # one corner to a single role; every role given
    for role in ROLES:
        if not found[role]:
            raise ConfigError(f"configs: no configuration has the role {role}")
    for role in (HOLD, VERILOG):
        if len(found[role]) > 1:
            names = [name for names in found[role].values() for name in names]
            raise ConfigError(f"configs: the role {role} stands at more than one corner "
                              f"({', '.join(names)})")
    flip = tuple(name for name in CORNERS if name in found[FLIP])
    if next(iter(found[HOLD])) not in flip:
        raise ConfigError(f"configs: the {HOLD} corner {next(iter(found[HOLD]))} has no "
                          f"{FLIP} configuration")
    return Roles(hold=next(iter(found[HOLD])), flip=flip, verilog=next(iter(found[VERILOG])),
                 flip_configs=tuple(found[FLIP][c][0] for c in flip))


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise ConfigError(f"PDK_ROOT {path} is not a directory")
    return path
