# ---------------------------------------------------------------------------
# test_cache.py    deck key and result cache tests
# ---------------------------------------------------------------------------

import os
import shutil
import zipfile
from pathlib import Path

import numpy as np
import pytest

from scaling_audit import cache as cache_module
from scaling_audit.benches.bench import CharacteriseError
from scaling_audit.cache import Cache, CacheError, deck_key, expand_deck, ngspice_version
from scaling_audit.characterise import code_files
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_header

CASES = Path(__file__).parent / "cases"

VERSION = "ngspice-test"
SETTINGS = {"thresholds": read_header(CASES / "header_40pct.lib").thresholds, "vdd": 1.8, "window": [1e-9, 5e-9]}


@pytest.fixture
def deck(tmp_path):
    """Deck with a nested include and a two-file model library, all in a temporary folder."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "models").mkdir()
    (tmp_path / "cells" / "inverter.spice").write_text(
        ".subckt inverter a y vdd vss\n"
        ".include parasitics.spice\n"
        "xn y a vss vss nmos_model\n"
        ".ends\n"
    )
    (tmp_path / "cells" / "parasitics.spice").write_text("c1 y vss 1f\nc2 a vss 2f\n")
    (tmp_path / "models" / "library.spice").write_text(
        "* model library\n"
        ".lib tt\n"
        ".include devices.spice\n"
        ".endl tt\n"
    )
    (tmp_path / "models" / "devices.spice").write_text(".model nmos_model nmos level=1 vto=0.5\n")
    path = tmp_path / "bench.sp"
    path.write_text(
        "bench: inverter step\n"
        ".lib \"models/library.spice\" tt\n"
        ".include cells/inverter.spice\n"
        "x1 in out vdd 0 inverter\n"
        ".end\n"
    )
    return path


def key(path, settings=SETTINGS, version=VERSION, code_files=None):
    return deck_key(path, version, settings, code_files)


# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------

def test_key_is_stable(deck):
    first = key(deck)
    assert len(first) == 64
    assert key(deck) == first


def test_includes_are_expanded(deck):
    text = expand_deck(deck)
    assert "c2 a vss 2f" in text
    assert "xn y a vss vss nmos_model" in text
    assert ".model nmos_model" not in text
    assert f".lib {(deck.parent / 'models' / 'library.spice').resolve()} tt * sha256 " in text


def test_decks_of_one_bench_key_in_their_order(deck):
    other = deck.parent / "other.sp"
    other.write_text(deck.read_text().replace("x1 in out", "x1 in2 out"))
    pair = key([deck, other])
    assert pair == key([deck, other])
    assert pair not in (key(deck), key(other), key([other, deck]))
    with pytest.raises(CacheError, match="no deck"):
        key([])


def test_nested_include_line_changes_key(deck):
    before = key(deck)
    parasitics = deck.parent / "cells" / "parasitics.spice"
    parasitics.write_text(parasitics.read_text().replace("c2 a vss 2f", "c2 a vss 3f"))
    assert key(deck) != before


def test_deck_line_changes_key(deck):
    before = key(deck)
    deck.write_text(deck.read_text().replace("x1 in out", "x1 in2 out"))
    assert key(deck) != before


def test_model_library_changes_key(deck):
    before = key(deck)
    library = deck.parent / "models" / "library.spice"
    library.write_text(library.read_text().replace("* model library", "* model library, edited"))
    assert key(deck) != before


def test_file_included_by_model_library_changes_key(deck):
    before = key(deck)
    devices = deck.parent / "models" / "devices.spice"
    devices.write_text(devices.read_text().replace("vto=0.5", "vto=0.45"))
    assert key(deck) != before


def test_model_library_section_changes_key(deck):
    before = key(deck)
    deck.write_text(deck.read_text().replace("library.spice\" tt", "library.spice\" ss"))
    assert key(deck) != before


@pytest.mark.parametrize("change", [
    {"vdd": 1.81},
    {"window": [1e-9, 5.1e-9]},
    {"extra": 0},
], ids=["vdd", "window", "added"])
def test_settings_value_changes_key(deck, change):
    assert key(deck, {**SETTINGS, **change}) != key(deck)


def test_threshold_and_derate_change_key(deck):
    thresholds = SETTINGS["thresholds"]
    for field in ("input_rise", "slew_upper_fall", "derate"):
        changed = {**thresholds.__dict__, field: getattr(thresholds, field) * 0.9}
        settings = {**SETTINGS, "thresholds": type(thresholds)(**changed)}
        assert key(deck, settings) != key(deck), field


def test_settings_order_does_not_change_key(deck):
    reordered = dict(reversed(list(SETTINGS.items())))
    assert key(deck, reordered) == key(deck)
    assert key(deck, {**SETTINGS, "vdd": np.float64(1.8)}) == key(deck)


def test_ngspice_version_changes_key(deck):
    assert key(deck, version="ngspice-46") != key(deck)


def test_code_file_changes_key(deck, tmp_path):
    code = tmp_path / "characterise.py"
    code.write_text("SCALE = 1.0\n")
    before = key(deck, code_files=[code])
    assert before != key(deck)
    code.write_text("SCALE = 2.0\n")
    assert key(deck, code_files=[code]) != before


def test_default_code_files_are_in_key(deck, tmp_path, monkeypatch):
    before = key(deck)
    copy = tmp_path / "measure.py"
    copy.write_text(Path(cache_module.__file__).with_name("measure.py").read_text() + "\n# edited\n")
    files = tuple(copy if path.name == "measure.py" else path for path in cache_module.CODE_FILES)
    monkeypatch.setattr(cache_module, "CODE_FILES", files)
    assert key(deck) != before


def measuring_copy(tmp_path) -> Path:
    """The package's bench modules, deck templates and measuring modules copied into a folder of their own."""
    source = Path(cache_module.__file__).resolve().parent
    package = tmp_path / "scaling_audit"
    shutil.copytree(source / "benches", package / "benches")
    shutil.copytree(source.parent / "decks", tmp_path / "decks")
    for name in ("characterise.py", "decks.py"):
        shutil.copy(source / name, package / name)
    return package


def test_bench_module_edit_changes_key(deck, tmp_path):
    package = measuring_copy(tmp_path)
    files = code_files(package)
    assert {path.name for path in (package / "benches").glob("*.py")} <= {path.name for path in files}
    assert {"combinational.sp", "sequential.sp", "three_state.sp"} <= {path.name for path in files}
    before = key(deck, code_files=files)
    assert key(deck, code_files=code_files(package)) == before

    # An edit of one bench module, then a bench module that is new
    with open(package / "benches" / "sequential.py", "a") as handle:
        handle.write("\n# edited\n")
    edited = key(deck, code_files=code_files(package))
    assert edited != before
    (package / "benches" / "wider.py").write_text("LIMIT = 1\n")
    assert key(deck, code_files=code_files(package)) not in (before, edited)


def test_code_files_without_benches_or_with_one_missing_fail(deck, tmp_path):
    with pytest.raises(CharacteriseError, match="no bench module"):
        code_files(tmp_path / "scaling_audit")
    package = measuring_copy(tmp_path)
    (package / "decks.py").unlink()
    with pytest.raises(CacheError, match="decks.py"):
        key(deck, code_files=code_files(package))


def test_kit_model_library(tmp_path):
    library = open_kit("sky130hd").model_library()
    deck = tmp_path / "bench.sp"
    deck.write_text(f"bench: kit models\n.lib \"{library}\" tt\n.end\n")
    first = key(deck)
    deck.write_text(f"bench: kit models\n.lib \"{library}\" ss\n.end\n")
    assert key(deck) != first
    assert f"{library.resolve()} ss * sha256 " in expand_deck(deck)


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_missing_included_file(deck):
    (deck.parent / "cells" / "parasitics.spice").unlink()
    with pytest.raises(CacheError, match=r"inverter\.spice: line 2: file parasitics\.spice is missing"):
        key(deck)


def test_missing_model_library(deck):
    deck.write_text(deck.read_text().replace("models/library.spice", "models/nothing.spice"))
    with pytest.raises(CacheError, match="nothing.spice is missing"):
        key(deck)


def test_missing_file_inside_model_library(deck):
    (deck.parent / "models" / "devices.spice").unlink()
    with pytest.raises(CacheError, match="devices.spice is missing"):
        key(deck)


def test_missing_deck(tmp_path):
    with pytest.raises(CacheError, match="deck .* is missing"):
        key(tmp_path / "nothing.sp")


def test_missing_code_file(deck, tmp_path):
    with pytest.raises(CacheError, match="code file"):
        key(deck, code_files=[tmp_path / "nothing.py"])


@pytest.mark.parametrize("line, message", [
    (".include\n", "one file name"),
    (".include a.spice b.spice\n", "one file name"),
    (".lib models/library.spice\n", "a file and a section"),
    (".include \"cells/inverter.spice\n", "can't be split"),
], ids=["include-bare", "include-two", "lib-one", "open-quote"])
def test_garbled_directive(deck, line, message):
    deck.write_text(deck.read_text().replace(".end\n", line + ".end\n"))
    with pytest.raises(CacheError, match=message):
        key(deck)


def test_include_loop(deck):
    (deck.parent / "cells" / "parasitics.spice").write_text(".include inverter.spice\n")
    with pytest.raises(CacheError, match="includes itself"):
        key(deck)


@pytest.mark.parametrize("settings, message", [
    ({"vdd": float("nan")}, "not finite"),
    ({"vdd": {1.8}}, "set can't be serialised"),
    ({1: 1.8}, "not a string"),
], ids=["nan", "set", "key"])
def test_bad_settings(deck, settings, message):
    with pytest.raises(CacheError, match=message):
        key(deck, settings)


def test_empty_version(deck):
    with pytest.raises(CacheError, match="version"):
        key(deck, version="")


# ---------------------------------------------------------------------------
# ngspice version
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_ngspice_version():
    assert "ngspice-" in ngspice_version()


def test_ngspice_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CacheError, match="ngspice is not on PATH"):
        ngspice_version()


def test_ngspice_without_version(monkeypatch, tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'no banner'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CacheError, match="printed no version"):
        ngspice_version()


# ---------------------------------------------------------------------------
# Store and load
# ---------------------------------------------------------------------------

ARRAYS = {"delay": np.array([1.3e-9, -0.48e-9]), "slew": np.array([[1.6e-9], [0.16e-9]]), "failed": np.array([False, True])}
KEY_A = "a" * 64
KEY_B = "b" * 64


def test_round_trip(tmp_path):
    store = Cache(tmp_path / "cache")
    assert store.load(KEY_A) is None
    path = store.store(KEY_A, ARRAYS)
    assert path == tmp_path / "cache" / f"{KEY_A}.npz"
    loaded = store.load(KEY_A)
    assert loaded.keys() == ARRAYS.keys()
    for name, values in ARRAYS.items():
        np.testing.assert_array_equal(loaded[name], values)
        assert loaded[name].dtype == values.dtype

    # Only the entry is left, no temporary file
    assert [entry.name for entry in (tmp_path / "cache").iterdir()] == [f"{KEY_A}.npz"]


def test_corrupted_entry_is_deleted(tmp_path):
    store = Cache(tmp_path)
    path = store.store(KEY_A, ARRAYS)
    content = path.read_bytes()
    path.write_bytes(content[: len(content) // 2])
    assert store.load(KEY_A) is None
    assert not path.exists()


def test_flipped_byte_is_deleted(tmp_path):
    # A flipped byte inside the stored data fails the zip checksum
    store = Cache(tmp_path)
    path = store.store(KEY_A, ARRAYS)
    with zipfile.ZipFile(path) as archive:
        info = archive.getinfo("delay.npy")
    content = bytearray(path.read_bytes())
    data = info.header_offset + 30 + len(info.filename) + len(info.extra)
    content[data + info.compress_size - 1] ^= 0xFF
    path.write_bytes(bytes(content))
    assert store.load(KEY_A) is None
    assert not path.exists()


def test_foreign_key_is_deleted(tmp_path):
    store = Cache(tmp_path)
    store.store(KEY_A, ARRAYS)
    os.replace(tmp_path / f"{KEY_A}.npz", tmp_path / f"{KEY_B}.npz")
    assert store.load(KEY_B) is None
    assert not (tmp_path / f"{KEY_B}.npz").exists()


def test_entry_without_key_is_deleted(tmp_path):
    path = tmp_path / f"{KEY_A}.npz"
    np.savez(path, **ARRAYS)
    assert Cache(tmp_path).load(KEY_A) is None
    assert not path.exists()


def test_store_replaces_entry(tmp_path):
    store = Cache(tmp_path)
    store.store(KEY_A, ARRAYS)
    store.store(KEY_A, {"delay": np.array([2.0e-9])})
    assert list(store.load(KEY_A)) == ["delay"]


@pytest.mark.parametrize("name", ["__key__", "file", "allow_pickle"])
def test_reserved_array_name(tmp_path, name):
    with pytest.raises(CacheError, match="reserved"):
        Cache(tmp_path).store(KEY_A, {name: np.zeros(1)})


def test_object_array_refused(tmp_path):
    with pytest.raises(CacheError, match="Python objects"):
        Cache(tmp_path).store(KEY_A, {"cells": np.array([{"a": 1}], dtype=object)})
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("bad", ["A" * 64, "a" * 63, "../" + "a" * 61, ""])
def test_bad_key(tmp_path, bad):
    with pytest.raises(CacheError, match="not a SHA-256"):
        Cache(tmp_path).load(bad)
