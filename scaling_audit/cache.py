# ---------------------------------------------------------------------------
# cache.py    measured points keyed by deck hash
# ---------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import logging
import math
import os
import re
import shlex
import subprocess
import tempfile
from pathlib import Path

import numpy as np

log = logging.getLogger(__name__)

PACKAGE = Path(__file__).resolve().parent

# Code between the raw file and the stored point
CODE_FILES = (PACKAGE / "rawfile.py", PACKAGE / "measure.py", PACKAGE / "cache.py")

# Name of the key array inside every entry
KEY_ARRAY = "__key__"

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?(?:\s+(.*?))?\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib(?:\s+(.*?))?\s*$", re.IGNORECASE)
KEY = re.compile(r"^[0-9a-f]{64}$")


class CacheError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def _arguments(line: str | None, path: Path, number: int) -> list[str]:
    try:
        return shlex.split(line or "", comments=False, posix=True)
    except ValueError as error:
        raise CacheError(f"{path}: line {number}: can't be split ({error})") from None


def _target(name: str, path: Path, number: int) -> Path:
    # ngspice resolves a relative name against the folder of the file that names it
    target = Path(name).expanduser()
    if not target.is_absolute():
        target = path.parent / target
    if not target.is_file():
        raise CacheError(f"{path}: line {number}: file {name} is missing")
    return target.resolve()


def _read_text(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8", errors="surrogateescape")
    except OSError as error:
        raise CacheError(f"{path}: can't be read ({error.strerror})") from None


def _expand(path: Path, chain: tuple[Path, ...]) -> list[str]:
    lines = []
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        include = INCLUDE.match(line)
        library = LIBRARY.match(line)

        if include:
            arguments = _arguments(include.group(1), path, number)
            if len(arguments) != 1:
                raise CacheError(f"{path}: line {number}: .include needs one file name")
            target = _target(arguments[0], path, number)
            if target in chain:
                raise CacheError(f"{path}: line {number}: {target.name} includes itself")
            lines.append(f"* begin {arguments[0]}")
            lines.extend(_expand(target, chain + (target,)))
            lines.append(f"* end {arguments[0]}")

        elif library:
            arguments = _arguments(library.group(1), path, number)
            if len(arguments) != 2:
                raise CacheError(f"{path}: line {number}: .lib needs a file and a section")
            target = _target(arguments[0], path, number)
            lines.append(f".lib {target} {arguments[1]} * sha256 {library_digest(target)}")

        else:
            lines.append(line)
    return lines


def deck_text(decks) -> str:
    """Expanded text of one deck, or of the decks of one bench in their order."""
    if isinstance(decks, (list, tuple)):
        if not decks:
            raise CacheError("no deck to key")
        return "".join(f"* deck {number + 1} of {len(decks)}\n" + expand_deck(deck) for number, deck in enumerate(decks))
    return expand_deck(decks)


def expand_deck(deck_path) -> str:
    path = Path(deck_path).resolve()
    if not path.is_file():
        raise CacheError(f"deck {deck_path} is missing")
    return "\n".join(_expand(path, (path,))) + "\n"


# ---------------------------------------------------------------------------
# Model library digest
# ---------------------------------------------------------------------------

# Digests made by this process, trusted while every file hashed keeps its inode, size and times
_digests: dict[Path, tuple[str, list[tuple]]] = {}


def _stamp(path: Path) -> tuple:
    try:
        status = path.stat()
    except OSError as error:
        raise CacheError(f"{path}: can't be read ({error.strerror})") from None
    return path, status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns


def library_digest(path) -> str:
    """SHA-256 over a model library and every file it includes, in the order named."""
    path = Path(path).resolve()
    known = _digests.get(path)
    if known and all(_stamp(stamp[0]) == stamp for stamp in known[1]):
        return known[0]

    digest = hashlib.sha256()
    stamps: list[tuple] = []
    _library_files(path, digest, stamps)
    _digests[path] = (digest.hexdigest(), stamps)
    return digest.hexdigest()


def _library_files(path: Path, digest, stamps: list[tuple]) -> None:
    # The combined library holds almost no parameters itself, so its includes are hashed too
    if any(stamp[0] == path for stamp in stamps):
        return
    stamps.append(_stamp(path))
    try:
        content = path.read_bytes()
    except OSError as error:
        raise CacheError(f"{path}: can't be read ({error.strerror})") from None
    digest.update(f"{path}\n{len(content)}\n".encode())
    digest.update(content)

    text = content.decode("utf-8", errors="surrogateescape")
    for number, line in enumerate(text.splitlines(), start=1):
        include = INCLUDE.match(line)
        library = LIBRARY.match(line)
        if include:
            arguments = _arguments(include.group(1), path, number)
        elif library:
            arguments = _arguments(library.group(1), path, number)
            # One argument opens a section of this file
            if len(arguments) == 1:
                continue
        else:
            continue
        if not arguments:
            raise CacheError(f"{path}: line {number}: directive without a file name")
        _library_files(_target(arguments[0], path, number), digest, stamps)


# ---------------------------------------------------------------------------
# Settings and code
# ---------------------------------------------------------------------------

def _canonical(value, where: str = "settings"):
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        return {field.name: _canonical(getattr(value, field.name), f"{where}.{field.name}")
                for field in dataclasses.fields(value)}
    if isinstance(value, dict):
        result = {}
        for key, item in value.items():
            if not isinstance(key, str):
                raise CacheError(f"{where}: key {key!r} is not a string")
            result[key] = _canonical(item, f"{where}.{key}")
        return result
    if isinstance(value, (list, tuple)):
        return [_canonical(item, f"{where}[{index}]") for index, item in enumerate(value)]
    if isinstance(value, np.ndarray):
        return _canonical(value.tolist(), where)
    if isinstance(value, np.generic):
        return _canonical(value.item(), where)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CacheError(f"{where}: {value} is not finite")
        return value
    if value is None or isinstance(value, (bool, int, str)):
        return value
    raise CacheError(f"{where}: {type(value).__name__} can't be serialised")


def settings_text(settings) -> str:
    return json.dumps(_canonical(settings), sort_keys=True, separators=(",", ":"), allow_nan=False)


def _code_digests(code_files) -> list[list[str]]:
    files = list(CODE_FILES) + [Path(path) for path in (code_files or ())]
    digests = set()
    for path in files:
        try:
            content = path.read_bytes()
        except OSError as error:
            raise CacheError(f"code file {path} can't be read ({error.strerror})") from None
        digests.add((path.name, hashlib.sha256(content).hexdigest()))
    return [list(entry) for entry in sorted(digests)]


# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------

def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CacheError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise CacheError(f"ngspice -v exited with {result.returncode}: {result.stderr.strip()[:200]}")

    lines = [line.strip("* \t") for line in result.stdout.splitlines()]
    version = [line for line in lines if re.search(r"\bngspice-\S+", line)]
    if not version:
        raise CacheError(f"ngspice -v printed no version: {result.stdout.strip()[:200]}")
    build = [line for line in lines if line.startswith(("Compiled with", "Creation Date"))]
    return "; ".join(version[:1] + build)


def deck_key(deck_path, ngspice_version: str, settings, code_files=None) -> str:
    if not ngspice_version:
        raise CacheError("ngspice version string is empty")
    document = {
        "deck":     deck_text(deck_path),
        "ngspice":  ngspice_version,
        "settings": settings_text(settings),
        "code":     _code_digests(code_files),
    }
    text = json.dumps(document, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode("utf-8", errors="surrogateescape")).hexdigest()


# ---------------------------------------------------------------------------
# Store
# ---------------------------------------------------------------------------

class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def path(self, key: str) -> Path:
        if not isinstance(key, str) or not KEY.match(key):
            raise CacheError(f"cache key {key!r} is not a SHA-256 hex digest")
        return self.root / f"{key}.npz"

    def load(self, key: str) -> dict[str, np.ndarray] | None:
        path = self.path(key)
        if not path.exists():
            return None
        try:
            with np.load(path, allow_pickle=False) as entry:
                arrays = {name: entry[name] for name in entry.files}
            stored = arrays.pop(KEY_ARRAY, None)
            if stored is None or stored.shape != () or str(stored) != key:
                raise ValueError("stored key does not match")
        except Exception as error:
            # An unreadable or foreign entry is dropped, so the caller runs the deck again
            log.warning("cache entry %s dropped: %s", path, error)
            path.unlink(missing_ok=True)
            return None
        return arrays

    def store(self, key: str, arrays: dict[str, np.ndarray]) -> Path:
        path = self.path(key)
        reserved = {KEY_ARRAY, "file", "allow_pickle"} & set(arrays)
        if reserved:
            raise CacheError(f"array names {', '.join(sorted(reserved))} are reserved")
        checked = {}
        for name, values in arrays.items():
            if not isinstance(name, str) or not name:
                raise CacheError(f"array name {name!r} is not a string")
            values = np.asarray(values)
            if values.dtype.hasobject:
                raise CacheError(f"array {name} holds Python objects")
            checked[name] = values

        self.root.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{key}.", suffix=".tmp", dir=self.root)
        try:
            with os.fdopen(handle, "wb") as file:
                np.savez(file, **{KEY_ARRAY: np.array(key)}, **checked)
                file.flush()
                os.fsync(file.fileno())
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
        return path
