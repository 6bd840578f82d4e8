# ---------------------------------------------------------------------------
# synth.py    Yosys mapping and equivalence proof
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .decks import DeckError, render

REPOSITORY = Path(__file__).resolve().parent.parent
SYNTH_DIR  = REPOSITORY / "synth"
RTL        = SYNTH_DIR / "audit_logic.v"
TOP        = "audit_logic"

DEFAULT_POINT = "ss_085C_1v52"

# Longest temporary folder handed to Yosys
SHORT_PATH = 20

# Screen width ABC's readline is told to assume
SCREEN_COLUMNS = 4096

# Log lines quoted in an error
LOG_TAIL = 25


class SynthError(Exception):
    pass


@dataclass(frozen=True)
class LibraryCell:
    name:    str
    inputs:  tuple[str, ...]
    outputs: dict[str, str | None]


@dataclass(frozen=True)
class MapResult:
    liberty:   Path
    netlist:   Path
    counts:    dict[str, int]
    area:      float
    map_log:   Path
    prove_log: Path

    @property
    def total(self) -> int:
        return sum(self.counts.values())


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def _plain(value) -> str:
    return str(value).strip().strip('"')


def library_cells(liberty: Path) -> dict[str, LibraryCell]:
    liberty = Path(liberty)
    if not liberty.is_file():
        raise SynthError(f"{liberty}: Liberty file missing")
    try:
        library = parse_liberty(liberty.read_text())
    except Exception as error:
        raise SynthError(f"{liberty}: Liberty file does not parse: {error}") from None

    cells = {}
    for group in library.get_groups("cell"):
        name = _plain(group.args[0])
        inputs = []
        outputs = {}
        for pin in group.get_groups("pin"):
            direction = pin.get("direction")
            if direction is None:
                raise SynthError(f"{liberty}: cell {name} pin {_plain(pin.args[0])} has no direction")
            direction = _plain(direction)
            function = pin.get("function")
            for argument in pin.args:
                if direction == "input":
                    inputs.append(_plain(argument))
                elif direction == "output":
                    outputs[_plain(argument)] = None if function is None else _plain(function)
        cells[name] = LibraryCell(name, tuple(inputs), outputs)
    if not cells:
        raise SynthError(f"{liberty}: no cell in the library")
    return cells


def is_inverter(cell: LibraryCell) -> bool:
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        return False
    function = next(iter(cell.outputs.values()))
    if function is None:
        return False
    pin = cell.inputs[0]
    bare = re.sub(r"[\s()]", "", function)
    return bare in (f"!{pin}", f"{pin}'")


def check_inverter(liberty: Path, cells: dict[str, LibraryCell]) -> None:
    # ABC stops with a bare exit status on a library without an inverter and
    # its own warning does not reach the Yosys log, so the library is checked first.
    if not any(is_inverter(cell) for cell in cells.values()):
        raise SynthError(f"{liberty}: no inverter in the library, which ABC needs to map")


def check_cells(counts: dict[str, int], cells) -> None:
    """Refuse an empty mapping and any cell the library does not hold."""
    for name, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise SynthError(f"cell count of {name} is not a count: {count!r}")
    if sum(counts.values()) == 0:
        raise SynthError("mapped netlist holds no cell")
    foreign = sorted(name for name in counts if name not in cells)
    if foreign:
        raise SynthError(f"mapped netlist uses cells not in the library: {', '.join(foreign)}")


# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------

def _tail(log: Path, fallback: str) -> str:
    text = log.read_text(errors="replace") if log.is_file() else ""
    lines = (text or fallback).strip().splitlines()
    return "\n".join(lines[-LOG_TAIL:])


def temporary_base(folder: Path) -> Path:
    # ABC's command lines hold the TMPDIR path, see run_script
    base = Path(tempfile.gettempdir())
    if len(str(base)) > SHORT_PATH:
        base = folder / "tmp"
        base.mkdir(parents=True, exist_ok=True)
    return base


def _quotable(path: Path) -> str:
    text = str(Path(path).resolve())
    if '"' in text or "\n" in text:
        raise SynthError(f"{text}: path cannot be quoted in a Yosys script")
    return text


def run_script(name: str, values: dict, folder: Path) -> Path:
    """Render synth/NAME.ys into FOLDER and run it; return the log."""
    executable = shutil.which("yosys")
    if executable is None:
        raise SynthError("yosys is not on PATH, so the mapping cannot run")
    template = SYNTH_DIR / f"{name}.ys"
    if not template.is_file():
        raise SynthError(f"Yosys script template missing: {template}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = render(template.read_text(), {key: _quotable(value) for key, value in values.items()})
    except DeckError as error:
        raise SynthError(f"{template}: {error}") from None
    script = folder / f"{name}.ys"
    script.write_text(text)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)

    # Yosys also keeps a converted copy of the library under TMPDIR, and a
    # fresh folder per run is removed with it.
    scratch = Path(tempfile.mkdtemp(prefix="ys", dir=temporary_base(folder)))

    # Yosys feeds ABC through readline, which stalls on a command line wider
    # than the screen when TERM is unset or dumb. A wide COLUMNS covers the
    # fallback folder, which need not be short.
    environment = dict(os.environ, TMPDIR=str(scratch), COLUMNS=str(SCREEN_COLUMNS))
    try:
        done = subprocess.run([executable, "-q", "-l", str(log), "-s", str(script)],
                              cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if done.returncode != 0:
        raise SynthError(f"yosys {name}.ys failed with exit status {done.returncode}, "
                         f"log {log}:\n{_tail(log, done.stderr)}")
    return log


# ---------------------------------------------------------------------------
# Mapping and proof
# ---------------------------------------------------------------------------

def read_statistics(path: Path, log: Path) -> tuple[dict[str, int], float]:
    if not path.is_file():
        raise SynthError(f"Yosys wrote no statistics, log {log}")
    try:
        module = json.loads(path.read_text())["modules"][f"\\{TOP}"]
        counts = module["num_cells_by_type"]
        area = float(module["area"])
    except (ValueError, KeyError, TypeError) as error:
        raise SynthError(f"{path}: statistics unreadable ({error!r})") from None
    if not isinstance(counts, dict):
        raise SynthError(f"{path}: cell counts are not a table")
    return dict(counts), area


def map_netlist(liberty: Path, folder: Path) -> tuple[Path, dict[str, int], float, Path]:
    liberty = Path(liberty)
    cells = library_cells(liberty)
    check_inverter(liberty, cells)

    folder = Path(folder)
    netlist = folder / f"{TOP}.v"
    statistics = folder / "stat.json"
    for stale in (netlist, statistics):
        stale.unlink(missing_ok=True)

    log = run_script("map", {"liberty": liberty, "rtl": RTL, "netlist": netlist,
                             "statistics": statistics}, folder)
    if not netlist.is_file():
        raise SynthError(f"Yosys wrote no mapped netlist, log {log}")
    counts, area = read_statistics(statistics, log)
    check_cells(counts, cells)
    return netlist, counts, area, log


def prove(liberty: Path, netlist: Path, folder: Path) -> Path:
    """Prove NETLIST equal to the RTL; return the proof log."""
    liberty = Path(liberty)
    netlist = Path(netlist)
    if not liberty.is_file():
        raise SynthError(f"{liberty}: Liberty file missing")
    if not netlist.is_file():
        raise SynthError(f"{netlist}: mapped netlist missing")
    log = run_script("prove", {"liberty": liberty, "rtl": RTL, "netlist": netlist}, folder)

    # sat -verify already fails an unproved miter, and the induction's two lines are read as well
    text = log.read_text(errors="replace")
    if "Induction step proven: SUCCESS!" not in text or not re.search(r"Base case for induction length \d+ proven", text):
        raise SynthError(f"proof log {log} does not report a finished proof:\n{_tail(log, '')}")
    return log


def map_and_prove(liberty: Path, folder: Path) -> MapResult:
    netlist, counts, area, map_log = map_netlist(liberty, folder)
    prove_log = prove(liberty, netlist, folder)
    return MapResult(Path(liberty), netlist, counts, area, map_log, prove_log)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("name", nargs="?", default=DEFAULT_POINT,
                        help=f"corner name (default {DEFAULT_POINT})")
    parser.add_argument("--build", default=str(REPOSITORY / "build"))


def report_text(result: MapResult) -> str:
    width = max(len(name) for name in result.counts)
    lines = [f"{TOP} mapped with {result.liberty}"]
    for name in sorted(result.counts):
        lines.append(f"  {name:<{width}}  {result.counts[name]:4d}")
    lines.append(f"  {'total':<{width}}  {result.total:4d}")
    lines.append(f"  {'area':<{width}}  {result.area:.3f}")
    lines.append(f"{result.netlist} proved equal to the RTL")
    return "\n".join(lines)


def run(args) -> int:
    build = Path(args.build).resolve()
    liberty = build / "liberty" / f"{args.name}.lib"
    folder = build / "synth" / args.name
    try:
        result = map_and_prove(liberty, folder)
    except SynthError as error:
        print(f"synth {args.name}: {error}")
        return 1
    print(report_text(result))
    return 0
