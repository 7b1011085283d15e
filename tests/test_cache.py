# ----------------------------------------------------------------------------
# test_cache.py: cache keys and atomic entries
# ----------------------------------------------------------------------------
import hashlib
import json
import os

import pytest

from tethra.cache import SCHEMA, Cache, CacheCorrupt, ModelFileMissing, ModelSectionMissing, key
from tethra.ngspice import Record


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------
VERSION = "ngspice-45 : Circuit level simulation program"

RECORDS = [Record("grid", "s1", {"cload": 1e-14, "delay": 9.97524e-12}),
           Record("grid", "s2", {"cload": 1e-14}, frozenset({"late"})),
           Record("grid", "s3", {"delay": 0.1 + 0.2, "slew": -3.0e-300}, frozenset())]

META = {"cell": "th22", "corner": "tt_025C_1v80", "label": "grid"}


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    (folder / "corners").mkdir(parents=True)
    (folder / "top.lib.spice").write_text(
        "* model library\n"
        ".lib tt\n"
        ".include corners/tt.spice\n"
        ".endl tt\n"
        ".lib ss\n"
        ".include corners/ss.spice\n"
        ".endl ss\n")
    (folder / "corners" / "tt.spice").write_text("* tt\n.include 'shared.spice'\n")
    (folder / "corners" / "ss.spice").write_text("* ss\n.param corner_ss = 1\n")
    (folder / "corners" / "shared.spice").write_text("* shared\n.param rsheet = 48\n")
    (folder / "load.spice").write_text("* load\nC9 y 0 1f\n")
    return folder


def deck_for(folder):
    return ("rc test deck\n"
            f".LIB \"{folder / 'top.lib.spice'}\" tt\n"
            f".inc {folder / 'load.spice'}\n"
            "R1 a y 1k\n"
            ".end\n")


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------
def test_key_stable(models):
    assert key(deck_for(models), VERSION) == key(deck_for(models), VERSION)


def test_key_follows_deck_text(models):
    assert key(deck_for(models), VERSION) != key(deck_for(models) + "* note\n", VERSION)


def test_key_follows_later_rounds(models):
    deck = deck_for(models)
    assert key(deck, VERSION, later="tran 1p 2n") != key(deck, VERSION, later="tran 1p 3n")
    assert key(deck, VERSION, later="tran 1p 2n") != key(deck, VERSION)
    # the later text is a part of its own, not appended to the deck
    assert key(deck, VERSION, later="* note\n") != key(deck + "* note\n", VERSION)


def test_key_follows_version(models):
    assert key(deck_for(models), VERSION) != key(deck_for(models), "ngspice-44 : Circuit")


@pytest.mark.parametrize("name", ["top.lib.spice", "load.spice", "corners/tt.spice",
                                  "corners/shared.spice"])
def test_key_follows_included_file(models, name):
    before = key(deck_for(models), VERSION)
    path   = models / name
    path.write_text(path.read_text() + "* edited\n")

    assert key(deck_for(models), VERSION) != before


def test_key_ignores_other_section_and_unread_files(models):
    before = key(deck_for(models), VERSION)
    (models / "corners" / "ss.spice").write_text("* ss\n.param corner_ss = 2\n")
    (models / "unused.spice").write_text("* never read\n")

    assert key(deck_for(models), VERSION) == before


def test_key_expands_environment(models, monkeypatch):
    monkeypatch.setenv("TETHRA_TEST_MODELS", str(models))
    deck = "rc test deck\n.lib \"$TETHRA_TEST_MODELS/top.lib.spice\" tt\n.end\n"
    before = key(deck, VERSION)
    (models / "corners" / "shared.spice").write_text("* shared\n.param rsheet = 50.5\n")

    assert key(deck, VERSION) != before


def test_key_relative_to_base_dir(models):
    deck = "rc test deck\n.include load.spice\n.end\n"
    before = key(deck, VERSION, base_dir=models)
    (models / "load.spice").write_text("* load\nC9 y 0 2f\n")

    assert key(deck, VERSION, base_dir=models) != before


def test_missing_include_named(models):
    deck = deck_for(models).replace("load.spice", "lost.spice")

    with pytest.raises(ModelFileMissing) as caught:
        key(deck, VERSION)
    assert "lost.spice" in str(caught.value) and ".inc" in str(caught.value)


def test_missing_nested_include_named(models):
    (models / "corners" / "shared.spice").unlink()

    with pytest.raises(ModelFileMissing, match="shared.spice"):
        key(deck_for(models), VERSION)


def test_missing_section_named(models):
    with pytest.raises(ModelSectionMissing, match="ff"):
        key(deck_for(models).replace(" tt\n", " ff\n"), VERSION)


def test_title_line_is_not_read(models):
    deck = ".include nowhere.spice\nR1 a 0 1k\n.end\n"

    assert len(key(deck, VERSION)) == 64


# ----------------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------------
ENTRY_KEY = "ab" * 32


def test_round_trip(tmp_path):
    store = Cache(tmp_path / "cache")
    assert store.get(ENTRY_KEY) is None

    store.put(ENTRY_KEY, RECORDS, META)

    assert store.get(ENTRY_KEY) == RECORDS
    assert Cache(tmp_path / "cache").get(ENTRY_KEY)[1].failed == frozenset({"late"})
    assert sorted(os.listdir(tmp_path / "cache")) == [f"{ENTRY_KEY}.json"]


def test_truncated_entry(tmp_path):
    store = Cache(tmp_path)
    path  = store.put(ENTRY_KEY, RECORDS, META)
    path.write_text(path.read_text()[:40])

    with pytest.raises(CacheCorrupt) as caught:
        store.get(ENTRY_KEY)
    assert str(path) in str(caught.value)


def test_key_mismatch_entry(tmp_path):
    store    = Cache(tmp_path)
    path     = store.put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())
    document["key"] = "cd" * 32
    path.write_text(json.dumps(document))

    with pytest.raises(CacheCorrupt) as caught:
        store.get(ENTRY_KEY)
    assert str(path) in str(caught.value)
    assert "th22 tt_025C_1v80" in str(caught.value)


@pytest.mark.parametrize("edit", [
    lambda document: document.pop("records"),
    lambda document: document["records"][0]["values"].update(delay="fast"),
    lambda document: document["records"][1].update(failed=["cload"]),
    lambda document: document.update(schema=99),
])
def test_wrong_schema_entry(tmp_path, edit):
    store    = Cache(tmp_path)
    path     = store.put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())
    edit(document)
    path.write_text(json.dumps(document))

    with pytest.raises(CacheCorrupt, match="th22 tt_025C_1v80"):
        store.get(ENTRY_KEY)


def test_put_is_atomic(tmp_path, monkeypatch):
    store  = Cache(tmp_path)
    path   = store.put(ENTRY_KEY, RECORDS, META)
    before = path.read_bytes()

    def broken_dump(document, handle, **options):
        handle.write('{"schema": 2, "key"')
        raise OSError("disk full")

    monkeypatch.setattr(json, "dump", broken_dump)
    with pytest.raises(OSError, match="disk full"):
        store.put(ENTRY_KEY, RECORDS[:1], META)

    assert path.read_bytes() == before
    assert sorted(os.listdir(tmp_path)) == [path.name]


def test_bad_key_refused(tmp_path):
    with pytest.raises(ValueError):
        Cache(tmp_path).get("../escape")



# ----------------------------------------------------------------------------
# Records checksum
# ----------------------------------------------------------------------------
def canonical_digest(records):
    text = json.dumps(records, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


def test_entry_carries_checksum_of_its_records(tmp_path):
    path     = Cache(tmp_path).put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())

    assert document["schema"] == SCHEMA == 2
    assert document["records_sha256"] == canonical_digest(document["records"])


def test_one_digit_edit_fails_checksum(tmp_path):
    store = Cache(tmp_path)
    path  = store.put(ENTRY_KEY, RECORDS, META)
    text  = path.read_text()
    path.write_text(text.replace("9.97524e-12", "9.97534e-12", 1))
    assert path.read_text() != text

    with pytest.raises(CacheCorrupt) as caught:
        store.get(ENTRY_KEY)
    assert "checksum" in caught.value.reason
    assert str(path) in str(caught.value) and "th22 tt_025C_1v80" in str(caught.value)


def test_layout_of_entry_does_not_matter(tmp_path):
    store = Cache(tmp_path)
    path  = store.put(ENTRY_KEY, RECORDS, META)
    path.write_text(json.dumps(json.loads(path.read_text()), indent=4))

    assert store.get(ENTRY_KEY) == RECORDS


@pytest.mark.parametrize("edit", [
    lambda document: document.pop("records_sha256"),
    lambda document: document.update(records_sha256="0" * 64),
    lambda document: document.update(records_sha256=document["records_sha256"].upper()),
    lambda document: document.update(records_sha256=12345),
    lambda document: document.update(records_sha256=None),
])
def test_wrong_or_missing_checksum_fails(tmp_path, edit):
    store    = Cache(tmp_path)
    path     = store.put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())
    edit(document)
    path.write_text(json.dumps(document))

    with pytest.raises(CacheCorrupt) as caught:
        store.get(ENTRY_KEY)
    assert "checksum" in caught.value.reason
    assert str(path) in str(caught.value)


def test_old_schema_without_checksum_fails(tmp_path):
    store    = Cache(tmp_path)
    path     = store.put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())
    document.pop("records_sha256")
    document["schema"] = 1
    path.write_text(json.dumps(document))

    with pytest.raises(CacheCorrupt):
        store.get(ENTRY_KEY)


# ----------------------------------------------------------------------------
# Record shape
# ----------------------------------------------------------------------------
# Edits here carry a fresh checksum, so only the decoding of records is tried.
@pytest.mark.parametrize("edit, words", [
    (lambda items: items[0]["values"].update(delay=True),      "is not a number"),
    (lambda items: items[0]["values"].update(delay="fast"),    "is not a number"),
    (lambda items: items[0]["values"].update(delay=10 ** 309), "out of float range"),
    (lambda items: items[1].update(failed=["late", "late"]),   "malformed failed list"),
    (lambda items: items[1].update(failed="late"),             "malformed values or failed"),
    (lambda items: items[2].update(id=3),                      "kind or id is not a string"),
    (lambda items: items[2].pop("failed"),                     "not an object with kind"),
])
def test_garbled_record_with_a_fresh_checksum_fails(tmp_path, edit, words):
    store    = Cache(tmp_path)
    path     = store.put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())
    edit(document["records"])
    document["records_sha256"] = canonical_digest(document["records"])
    path.write_text(json.dumps(document))

    with pytest.raises(CacheCorrupt) as caught:
        store.get(ENTRY_KEY)
    assert words in caught.value.reason and "th22 tt_025C_1v80" in str(caught.value)


def test_largest_float_still_decodes(tmp_path):
    store    = Cache(tmp_path)
    path     = store.put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())
    document["records"][0]["values"]["delay"] = 10 ** 308
    document["records_sha256"] = canonical_digest(document["records"])
    path.write_text(json.dumps(document))

    assert store.get(ENTRY_KEY)[0].values["delay"] == 1e308


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan")])
def test_non_finite_value_fails_before_decoding(tmp_path, value):
    store    = Cache(tmp_path)
    path     = store.put(ENTRY_KEY, RECORDS, META)
    document = json.loads(path.read_text())
    document["records"][0]["values"]["delay"] = value
    path.write_text(json.dumps(document))

    with pytest.raises(CacheCorrupt) as caught:
        store.get(ENTRY_KEY)
    assert "cannot be checksummed" in caught.value.reason


# ----------------------------------------------------------------------------
# Quarantine
# ----------------------------------------------------------------------------
def test_quarantine_moves_entry_aside(tmp_path):
    store = Cache(tmp_path / "cache")
    path  = store.put(ENTRY_KEY, RECORDS, META)
    path.write_text(path.read_text()[:40])
    damaged = path.read_text()

    moved = store.quarantine(ENTRY_KEY)

    assert moved == tmp_path / "cache" / "corrupt" / f"{ENTRY_KEY}.json"
    assert moved.read_text() == damaged
    assert not path.exists()
    assert store.get(ENTRY_KEY) is None


def test_quarantine_never_overwrites(tmp_path):
    store  = Cache(tmp_path)
    aside = tmp_path / "corrupt"
    aside.mkdir()
    (aside / f"{ENTRY_KEY}.json").write_text("first")
    (aside / f"{ENTRY_KEY}.1.json").write_text("second")
    path = store.put(ENTRY_KEY, RECORDS, META)
    path.write_text("third")

    moved = store.quarantine(ENTRY_KEY)

    assert moved == aside / f"{ENTRY_KEY}.2.json"
    assert [(aside / name).read_text() for name in
            (f"{ENTRY_KEY}.json", f"{ENTRY_KEY}.1.json", f"{ENTRY_KEY}.2.json")] \
        == ["first", "second", "third"]
    assert not path.exists()


def test_quarantine_of_absent_entry_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Cache(tmp_path).quarantine(ENTRY_KEY)
