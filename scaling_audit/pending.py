# ---------------------------------------------------------------------------
# pending.py    parts not built and figures not met
# ---------------------------------------------------------------------------

from pathlib import Path

from .repository import REPOSITORY

PENDING = REPOSITORY / "signoff" / "pending"

# Pending keys of arcs and cells left out of a written library
ARC_KEY  = "left-out-arc"
CELL_KEY = "left-out-cell"


class PendingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

def read_pending(path: Path = PENDING) -> list[tuple[str, str]]:
    """Rows of the pending list as (key, reason); a row without a reason is an error."""
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row '{text}' has no reason")
        rows.append((parts[0], parts[1]))
    return rows


# signoff checks that judge accuracy, and the project's own accuracy gates
ACCURACY_CHECKS = ("reference", "arcs", "unseen-points", "timed-paths", "kit-median")


# Reason that marks a signoff arcs item failed by signoff's own deck
TOOL_PREFIX = "tool:"


def accuracy_rows(rows) -> list[str]:
    """Rows that hold an accuracy check open, which the pending list must never do.

    The one row allowed is a signoff arcs item whose reason starts with 'tool:',
    where signoff's own deck is wrong for the design and the project's own
    checks stand in.
    """
    found = []
    for key, reason in rows:
        parts = key.split(":")
        if parts[0] in ("unbuilt", ARC_KEY, CELL_KEY):
            continue
        if len(parts) >= 3 and parts[1] == "arcs" and reason.startswith(TOOL_PREFIX):
            continue
        if len(parts) >= 2 and (parts[1] in ACCURACY_CHECKS or parts[0] in ACCURACY_CHECKS):
            found.append(key)
        elif parts[0] == "gate":
            found.append(key)
    return found


def left_out(rows, corner: str) -> tuple[set[tuple[str, str]], set[str]]:
    """Arcs (cell, arc name) and cells that the pending list leaves out at a corner."""
    arcs, cells = set(), set()
    for key, _ in rows:
        parts = key.split(":")
        if parts[0] == ARC_KEY:
            if len(parts) != 4:
                raise PendingError(f"pending key '{key}' is not {ARC_KEY}:CORNER:CELL:ARC")
            if parts[1] == corner:
                arcs.add((parts[2], parts[3]))
        elif parts[0] == CELL_KEY:
            if len(parts) != 3:
                raise PendingError(f"pending key '{key}' is not {CELL_KEY}:CORNER:CELL")
            if parts[1] == corner:
                cells.add(parts[2])
    return arcs, cells


