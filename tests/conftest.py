# ---------------------------------------------------------------------------
# conftest.py    fixtures shared by the unit tests
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.benches.bench import ArcPlan
from scaling_audit.corners import parse_corner
from scaling_audit.kit import KitError, open_kit
from scaling_audit.liberty.read import read_cells, read_header
from scaling_audit.liberty.write import WrittenArc, WrittenCell, lef_areas, library_text
from scaling_audit.planning import plan_corner

REPOSITORY = Path(__file__).resolve().parent.parent
NETLISTS = REPOSITORY / "netlists" / "extracted"
CASES = REPOSITORY / "tests" / "cases"


# ---------------------------------------------------------------------------
# Edited copies
# ---------------------------------------------------------------------------

@pytest.fixture
def edited_copy(tmp_path):
    """Copy of a text file, under its own name in the test's folder, with one passage replaced."""
    def copy(source: Path, old: str, new: str) -> Path:
        text = source.read_text()
        assert text.count(old) == 1, f"{old!r} is not in {source.name} exactly once"
        path = tmp_path / source.name
        path.write_text(text.replace(old, new))
        return path
    return copy


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

def small_plan(cell="inv_1", corner="tt_025C_1v80", slews=(0.1,), loads=(0.005,)):
    """Kit, header and the first arc of one cell, on a grid of its own."""
    kit = open_kit()
    header, _, plans = plan_corner(kit, parse_corner(corner), [cell])
    plan = plans[0]
    return kit, header, ArcPlan(plan.cell, plan.arc, np.asarray(slews, dtype=float), np.asarray(loads, dtype=float),
                                plan.expected)


def within(new, old) -> np.ndarray:
    """New values held to 0.1 ps or 0.2% of the old, whichever is larger."""
    return np.abs(new - old) <= np.maximum(0.1e-12, 0.002 * np.abs(old))


# ---------------------------------------------------------------------------
# Written libraries
# ---------------------------------------------------------------------------

def typical_cell(kit, name: str):
    """Header and one cell of the kit's typical library."""
    liberty = kit.liberty("tt_025C_1v80")
    return read_header(liberty), read_cells(liberty, [name])[name]


def made_up_tables() -> dict[str, np.ndarray]:
    values = np.arange(9, dtype=float).reshape(3, 3) / 100 + 0.01
    return {"cell_rise": values, "cell_fall": values * 2, "rise_transition": values * 3, "fall_transition": values * 4}


def write_sample(path: Path, corner: str, header, cells) -> Path:
    path.write_text(library_text("sample", parse_corner(corner), header, cells, ["test library"]))
    return path


def write_ebufn(folder, capacitances=None):
    """A written ebufn_4 on a small grid, its Z at 9.4 fF."""
    kit = open_kit()
    header, cell = typical_cell(kit, "sky130_fd_sc_hd__ebufn_4")
    slews, loads = np.array([0.01, 0.1, 1.0]), np.array([0.01, 0.05, 0.2])
    tables = made_up_tables()
    arcs = [WrittenArc("A", "Z", "positive_unate", slews, loads, tables),
            WrittenArc("TE_B", "Z", "negative_unate", slews, loads, tables, "three_state_enable"),
            WrittenArc("TE_B", "Z", "positive_unate", slews, loads,
                       {kind: tables[kind] for kind in ("cell_rise", "cell_fall")}, "three_state_disable")]
    if capacitances is None:
        capacitances = {"A": (0.0025, 0.0024), "TE_B": (0.0075, 0.0063), "Z": (0.0094, 0.0094)}
    written = WrittenCell(cell, lef_areas(kit.lef())[cell.name], capacitances, arcs)
    return write_sample(folder / "ebufn.lib", "tt_025C_1v80", header, [written])


def assert_opensta_reads(path: Path) -> None:
    """OpenSTA reads the library without a warning or an error."""
    script = path.parent / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit 0\n")
    output = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert output.returncode == 0
    assert not re.search(r"warning|error", output.stdout + output.stderr, re.IGNORECASE), output.stdout


# ---------------------------------------------------------------------------
# Kits of case files
# ---------------------------------------------------------------------------

class FileKit:
    """Kit whose shipped corners are the given Liberty files, corner to path."""

    def __init__(self, files: dict[str, Path]):
        self.files = dict(files)

    def missing(self, corner: str) -> str:
        return f"kit file missing for {corner}"

    def liberty(self, corner: str) -> Path:
        if corner not in self.files:
            raise KitError(self.missing(corner))
        return self.files[corner]

    def cell_name(self, cell: str) -> str:
        return cell


# ---------------------------------------------------------------------------
# Hand-written decks
# ---------------------------------------------------------------------------

def hand_deck(folder: Path, case: str, fields: dict[str, str]) -> list[float]:
    """Values of the result line of a deck in tests/cases, each placeholder replaced, run in one ngspice thread."""
    text = (CASES / case).read_text()
    for name, value in fields.items():
        text = text.replace(name, value)
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = re.search(r"^result((?:[ \t]+\S+)+)[ \t]*$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    return [float(value) for value in found.group(1).split()]


# ---------------------------------------------------------------------------
# Deliberate-bug patches on a copy of the tree
# ---------------------------------------------------------------------------

def tree_copy(folder: Path) -> Path:
    """The package and its tests copied into folder, without caches."""
    ignore = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    shutil.copytree(REPOSITORY / "scaling_audit", folder / "scaling_audit", ignore=ignore)
    shutil.copytree(REPOSITORY / "tests", folder / "tests", ignore=ignore)
    return folder


def copy_test(folder: Path, test_file: str, selection: str) -> subprocess.CompletedProcess:
    """One selection of a test file run on the copy in folder, in a fresh interpreter."""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test_file, "-k", selection],
                          cwd=folder, env=environment, capture_output=True, text=True)


def apply_fault(folder: Path, patch: Path) -> None:
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
