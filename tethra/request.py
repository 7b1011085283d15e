# ----------------------------------------------------------------------------
# request.py: checks of a build request before any session
# ----------------------------------------------------------------------------
import tempfile
from pathlib import Path


class BuildError(Exception):
    """A build that can't start as asked; it ends before any session runs."""


class InputError(BuildError):
    """A cell netlist or size that the flow refuses; nothing has been touched."""


# ----------------------------------------------------------------------------
# Names and configurations
# ----------------------------------------------------------------------------
def once(values, what):
    repeated = sorted({value for value in values if values.count(value) > 1})
    if repeated:
        raise BuildError(f"{what} {', '.join(repeated)} given twice")


def one_per_corner(cfgs):
    # lib/ is stored by corner, so two sign-off configurations at one corner
    # would overwrite each other's Liberty.
    seen = {}
    for cfg in cfgs:
        if not cfg.sign_off:
            continue
        other = seen.setdefault(cfg.corner.name, cfg.name)
        if other != cfg.name:
            raise BuildError(f"configurations {other} and {cfg.name} are both sign-off "
                             f"configurations at {cfg.corner.name}, which lib/ holds once")


# ----------------------------------------------------------------------------
# Output folders
# ----------------------------------------------------------------------------
def writable(path, what):
    """Refuse a folder that exists as a file or can't be written, without making it."""
    path = Path(path)
    existing = path
    while not existing.exists():
        if existing.is_symlink():
            raise BuildError(f"{what} {path}: {existing} is a broken link")
        existing = existing.parent
    if not existing.is_dir():
        raise BuildError(f"{what} {path}: {existing} is a file, not a folder")
    try:
        with tempfile.TemporaryFile(dir=existing):
            pass
    except OSError as error:
        raise BuildError(f"{what} {path}: {existing} can't be written "
                         f"({error.strerror or error})") from None


def outputs(cfgs, lib_root, verilog_root, pending_path, summary_root, report_root):
    for cfg in cfgs:
        if cfg.sign_off:
            writable(Path(lib_root) / cfg.corner.name, "--lib")
    for folder, what in ((verilog_root, "--verilog"), (summary_root, "--summary"),
                         (report_root, "--reports")):
        if folder is not None:
            writable(folder, what)
    if pending_path is not None:
        if Path(pending_path).is_dir():
            raise BuildError(f"--pending {pending_path} is a folder, not a file")
        writable(Path(pending_path).parent, "--pending")
