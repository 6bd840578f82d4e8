# ---------------------------------------------------------------------------
# conftest.py    fixtures shared by the unit tests
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.benches.bench import ArcPlan
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_cells, read_header
from scaling_audit.liberty.write import WrittenArc, WrittenCell, lef_areas, library_text
from scaling_audit.planning import plan_corner

NETLISTS = Path(__file__).resolve().parent.parent / "netlists" / "extracted"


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
