# ----------------------------------------------------------------------------
# cache.py: content-keyed store of simulation records
# ----------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import itertools
import json
import os
import re
import tempfile
from pathlib import Path

from tethra.ngspice import SOURCE_ROOT, Record


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
SCHEMA       = 2
FIELDS       = frozenset({"schema", "key", "meta", "records", "records_sha256"})
KEY_RE       = re.compile(r"[0-9a-f]{64}")
DIRECTIVE_RE = re.compile(r"\s*\.(inc\w*|lib\w*|endl\w*)(?:\s+(.*))?", re.IGNORECASE)
TOKEN_RE     = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")
COMMENT_RE   = re.compile(r"\s(?:\$|;)(?:\s.*)?$")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
class IncludeError(Exception):
    """A model file or section named by a deck cannot be read."""


class ModelFileMissing(IncludeError):
    """A .lib or .include line names a file that does not exist."""


class ModelSectionMissing(IncludeError):
    """A .lib line names a section its file does not define."""


class CacheCorrupt(Exception):
    """A cache entry exists but cannot be trusted."""

    def __init__(self, path, reason, cell=None, corner=None):
        super().__init__(path, reason, cell, corner)
        self.path   = str(path)
        self.reason = reason
        self.cell   = cell
        self.corner = corner

    def __str__(self):
        owner = " ".join(part for part in (self.cell, self.corner) if part)
        owner = f" ({owner})" if owner else ""
        return f"cache entry {self.path}{owner} is corrupt: {self.reason}"


# ----------------------------------------------------------------------------
# Model file scan
# ----------------------------------------------------------------------------
# Scans are memoised per process by (path, mtime, size) because the kit's
# combined library pulls in hundreds of files for every deck.
_scans: dict[tuple[str, int, int], tuple[bytes, list, frozenset]] = {}


def _directives(lines, skip_title):
    """File directives as (section, verb, arguments, line), and the sections defined."""
    entries  = []
    sections = set()
    section  = None
    for number, line in enumerate(lines):
        if skip_title and number == 0:
            continue
        match = DIRECTIVE_RE.fullmatch(line.rstrip("\r\n"))
        if match is None:
            continue
        verb      = match.group(1).lower()
        rest      = COMMENT_RE.sub("", match.group(2) or "")
        arguments = ["".join(token) for token in TOKEN_RE.findall(rest)]
        if verb.startswith("endl"):
            section = None
        elif verb.startswith("lib") and len(arguments) == 1:
            section = arguments[0].lower()
            sections.add(section)
        else:
            entries.append((section, verb, arguments, line.strip()))
    return entries, frozenset(sections)


def _scan(path: str):
    status = os.stat(path)
    memo   = (path, status.st_mtime_ns, status.st_size)
    if memo not in _scans:
        data = Path(path).read_bytes()
        entries, sections = _directives(data.decode("utf-8", errors="replace").splitlines(),
                                        skip_title=False)
        _scans[memo] = (hashlib.sha256(data).digest(), entries, sections)
    return _scans[memo]


def _resolve(argument: str, folder: str, line: str, source: str) -> str:
    expanded = os.path.expanduser(os.path.expandvars(argument))
    path     = os.path.normpath(os.path.join(folder, expanded))
    if not os.path.isfile(path):
        hint = " (an environment variable in it is not set)" if "$" in expanded else ""
        raise ModelFileMissing(f"model file {path} not found{hint}; "
                               f"named by {line!r} in {source}")
    return os.path.realpath(path)


def model_files(deck_text: str, base_dir=None) -> list[tuple[str, bytes]]:
    """Every file the deck reads, in first-use order, with its SHA-256 digest."""
    found   = {}
    visited = set()

    def follow(entries, folder, source, wanted):
        for section, verb, arguments, line in entries:
            if section != wanted:
                continue
            if not arguments or not arguments[0]:
                raise IncludeError(f"{line!r} in {source} names no file")
            path = _resolve(arguments[0], folder, line, source)
            digest, children, sections = _scan(path)
            found.setdefault(path, digest)

            target = arguments[1].lower() if verb.startswith("lib") else None
            if (path, target) in visited:
                continue
            visited.add((path, target))
            if target is not None and target not in sections:
                raise ModelSectionMissing(f"section {target} not found in {path}; "
                                          f"named by {line!r} in {source}")
            follow(children, os.path.dirname(path), path, target)

    folder     = str(base_dir) if base_dir is not None else str(SOURCE_ROOT)
    entries, _ = _directives(deck_text.splitlines(), skip_title=True)
    follow(entries, folder, "the deck", None)
    return list(found.items())


# ----------------------------------------------------------------------------
# Key
# ----------------------------------------------------------------------------
def key(deck_text: str, version_line: str, base_dir=None, later: str = "") -> str:
    """SHA-256 over the deck, every model file it reads, the ngspice version and the
    text of later rounds fixed before the run.

    Relative paths in the deck resolve against base_dir (the project's root,
    which ngspice searches through sourcepath, when omitted), and in model
    files against the including file's folder.
    """
    digest = hashlib.sha256()

    def part(tag: bytes, data: bytes):
        digest.update(tag + b" " + str(len(data)).encode() + b"\n" + data)

    part(b"deck", deck_text.encode())
    for _, file_digest in model_files(deck_text, base_dir):
        part(b"file", file_digest)
    part(b"version", version_line.encode())
    if later:
        part(b"later", later.encode())
    return digest.hexdigest()


# ----------------------------------------------------------------------------
# Entry codec
# ----------------------------------------------------------------------------
def _encode(record: Record) -> dict:
    return {"kind":   record.kind,
            "id":     record.id,
            "values": dict(record.values),
            "failed": sorted(record.failed)}


def _decode(item) -> Record:
    if not isinstance(item, dict) or set(item) != {"kind", "id", "values", "failed"}:
        raise ValueError("record is not an object with kind, id, values, failed")
    kind, ident, values, failed = item["kind"], item["id"], item["values"], item["failed"]
    if not isinstance(kind, str) or not isinstance(ident, str):
        raise ValueError("record kind or id is not a string")
    if not isinstance(values, dict) or not isinstance(failed, list):
        raise ValueError(f"record {kind}/{ident} has malformed values or failed")
    numbers = {}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"record {kind}/{ident} value {name} is not a number")

        # JSON integers have no bound, so one past the float range is refused here.
        try:
            numbers[name] = float(value)
        except OverflowError:
            raise ValueError(f"record {kind}/{ident} value {name} is out of float range") \
                from None
    if not all(isinstance(name, str) for name in failed) or len(set(failed)) != len(failed):
        raise ValueError(f"record {kind}/{ident} has a malformed failed list")
    return Record(kind, ident, numbers, frozenset(failed))


def _digest(items) -> str:
    """SHA-256 of the encoded records in canonical JSON, whatever the file's layout."""
    text = json.dumps(items, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------
class Cache:
    """One JSON file per key under root, written atomically."""

    def __init__(self, root):
        self.root = Path(root)

    def path(self, key: str) -> Path:
        if not isinstance(key, str) or not KEY_RE.fullmatch(key):
            raise ValueError(f"cache key {key!r} is not a SHA-256 hex digest")
        return self.root / f"{key}.json"

    def get(self, key: str) -> list[Record] | None:
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        except (OSError, UnicodeDecodeError) as exc:
            raise CacheCorrupt(path, f"unreadable ({exc})") from exc

        try:
            document = json.loads(text)
        except json.JSONDecodeError as exc:
            raise CacheCorrupt(path, f"bad JSON ({exc})") from exc

        meta   = document.get("meta") if isinstance(document, dict) else None
        cell   = meta.get("cell") if isinstance(meta, dict) else None
        corner = meta.get("corner") if isinstance(meta, dict) else None
        cell   = cell if isinstance(cell, str) else None
        corner = corner if isinstance(corner, str) else None

        if not isinstance(document, dict):
            raise CacheCorrupt(path, "not a JSON object")
        if "schema" in document and document["schema"] != SCHEMA:
            raise CacheCorrupt(path, f"schema {document['schema']!r}, expected {SCHEMA}",
                               cell, corner)
        if "records_sha256" not in document:
            raise CacheCorrupt(path, "no records checksum", cell, corner)
        if set(document) != FIELDS:
            missing = ", ".join(sorted(FIELDS - set(document))) or "none"
            extra   = ", ".join(sorted(set(document) - FIELDS)) or "none"
            raise CacheCorrupt(path, f"wrong fields (missing {missing}, extra {extra})",
                               cell, corner)
        if document["key"] != key:
            raise CacheCorrupt(path, f"stored key {document['key']!r} differs from the name",
                               cell, corner)
        if not isinstance(document["records"], list):
            raise CacheCorrupt(path, "records is not a list", cell, corner)

        # checksum before decoding, so an edited value is named as such
        stored = document["records_sha256"]
        if not isinstance(stored, str) or not KEY_RE.fullmatch(stored):
            raise CacheCorrupt(path, f"records checksum {stored!r} is not a SHA-256 hex digest",
                               cell, corner)
        try:
            actual = _digest(document["records"])
        except ValueError as exc:
            raise CacheCorrupt(path, f"records cannot be checksummed ({exc})",
                               cell, corner) from exc
        if actual != stored:
            raise CacheCorrupt(path, f"records checksum {actual} differs from the stored "
                               f"{stored}", cell, corner)
        try:
            return [_decode(item) for item in document["records"]]
        except ValueError as exc:
            raise CacheCorrupt(path, str(exc), cell, corner) from exc

    def put(self, key: str, records, meta: dict) -> Path:
        path     = self.path(key)
        items    = [_encode(record) for record in records]
        document = {"schema":         SCHEMA,
                    "key":            key,
                    "meta":           dict(meta),
                    "records":        items,
                    "records_sha256": _digest(items)}
        self.root.mkdir(parents=True, exist_ok=True)

        handle = tempfile.NamedTemporaryFile("w", dir=self.root, prefix=f".{key}.",
                                             suffix=".tmp", delete=False)
        try:
            with handle:
                json.dump(document, handle, indent=1, allow_nan=False)
                handle.flush()
                os.fsync(handle.fileno())
            os.replace(handle.name, path)
        except BaseException:
            try:
                os.unlink(handle.name)
            except FileNotFoundError:
                pass
            raise
        return path

    def quarantine(self, key: str) -> Path:
        """Move an entry to root/corrupt/ under a name not yet taken there; returns the new path."""
        path   = self.path(key)
        folder = self.root / "corrupt"
        folder.mkdir(parents=True, exist_ok=True)

        # A hard link fails on an existing name, where a rename would replace it.
        for count in itertools.count():
            name   = path.name if count == 0 else f"{key}.{count}.json"
            target = folder / name
            try:
                os.link(path, target)
            except FileExistsError:
                continue
            os.unlink(path)
            return target
