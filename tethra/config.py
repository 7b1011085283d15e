# ----------------------------------------------------------------------------
# config.py: corners, named configurations and the grid
# ----------------------------------------------------------------------------
import math
import os
import tomllib
from dataclasses import dataclass, field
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


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt",  25.0, 1.80),
    "ss_125C_1v60": Corner("ss_125C_1v60", "ss", 125.0, 1.60),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise ConfigError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


# ----------------------------------------------------------------------------
# Named configurations
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Config:
    name:     str
    corner:   Corner
    options:  str
    slews_ns: tuple = field(default_factory=tuple)
    loads_ff: tuple = field(default_factory=tuple)


def _axis(values, label, path):
    if not isinstance(values, list) or len(values) < 2:
        raise ConfigError(f"{path}: grid.{label} needs at least two values")
    axis = tuple(float(v) for v in values)
    if not all(math.isfinite(v) for v in axis):
        raise ConfigError(f"{path}: grid.{label} holds a value that is not finite")
    if any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
        raise ConfigError(f"{path}: grid.{label} must be positive and increasing")
    return axis


def load(name, root=ROOT):
    path = Path(root) / "configs" / f"{name}.toml"
    if not path.is_file():
        raise ConfigError(f"no configuration {name!r} ({path.name} not found in configs/)")
    try:
        data = tomllib.loads(path.read_text())
        grid = data["grid"]
        return Config(
            name     = data["name"],
            corner   = corner(data["corner"]),
            options  = data.get("options", ""),
            slews_ns = _axis(grid["slews_ns"], "slews_ns", path.name),
            loads_ff = _axis(grid["loads_ff"], "loads_ff", path.name),
        )
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as err:
        raise ConfigError(f"{path.name}: {err}") from None


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set")
    return Path(root)


def model_library(kit="sky130A"):
    path = pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise ConfigError(f"model library not found for kit {kit!r}: {path}")
    return path
