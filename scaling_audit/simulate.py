# ---------------------------------------------------------------------------
# simulate.py    ngspice runs, one process a worker
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

ERROR_LINE = re.compile(r"(\berror\b|\bfatal\b|timestep too small|singular matrix|no such vector|"
                        r"not available|too many args|must fit exactly|can't|cannot)", re.IGNORECASE)


class SimulationError(Exception):
    pass


POINT_MARK = re.compile(r"^point (\d+)\s*$")


@dataclass
class RunResult:
    deck: Path
    folder: Path
    status: int
    errors: list[str] = field(default_factory=list)
    point_errors: dict[int, list[str]] = field(default_factory=dict)
    points: dict[int, Path] = field(default_factory=dict)
    missing: list[int] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.status == 0 and not self.errors

    def failure(self, index: int) -> str | None:
        """Reason why one point has no usable raw file, or None."""
        if not self.ok:
            return f"ngspice exit {self.status}: {'; '.join(self.errors[:3]) or 'no error line'}"
        if index in self.point_errors:
            return "; ".join(self.point_errors[index][:3])
        if index in self.missing:
            return "no raw file written"
        return None


def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def run_deck(deck: Path, expected: list[int]) -> RunResult:
    """Run one deck in its own folder and collect the raw file of every wanted point."""
    folder = deck.parent
    for stale in folder.glob("point_*"):
        stale.unlink()
    # ngspice writes its own log with -o, so that error lines on stderr land
    # next to the point mark they follow. Redirected by the shell instead,
    # stdout is block-buffered and its marks fall behind the error lines.
    log = folder / "ngspice.out"
    console = folder / "ngspice.console"
    log.unlink(missing_ok=True)
    with slot(), open(console, "w") as stream:
        status = subprocess.run(
            [ngspice(), "-b", "-o", log.name, deck.name],
            cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        ).returncode
    result = RunResult(deck, folder, status)
    if not log.is_file():
        result.errors.append("ngspice wrote no log")

    # Error lines after a point mark belong to that point, earlier ones and
    # those of the console to the deck
    current = None
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    for line in lines:
        mark = POINT_MARK.match(line.strip())
        if mark:
            current = int(mark.group(1))
        elif ERROR_LINE.search(line):
            if current is None:
                result.errors.append(line.strip())
            else:
                result.point_errors.setdefault(current, []).append(line.strip())
    result.errors += [line.strip() for line in console.read_text(errors="replace").splitlines()
                      if ERROR_LINE.search(line)]
    for index in expected:
        raw = folder / f"point_{index}"
        if raw.is_file() and raw.stat().st_size > 0:
            result.points[index] = raw
        else:
            result.missing.append(index)
    return result


def default_workers() -> int:
    return max(1, os.cpu_count() or 1)


# ---------------------------------------------------------------------------
# Process slots
# ---------------------------------------------------------------------------

# The outermost run_all sets how many ngspice processes run at once. A task
# may split its work into decks and map them with a nested run_all, whose
# threads wait here for a slot, so nesting never raises the count.
_slots: threading.BoundedSemaphore | None = None
_held = threading.local()


@contextmanager
def slot():
    """Hold one ngspice process slot; nested holds in one thread take one slot."""
    depth = getattr(_held, "depth", 0)
    gate = _slots if depth == 0 else None
    if gate is not None:
        gate.acquire()
    _held.depth = depth + 1
    try:
        yield
    finally:
        _held.depth = depth
        if gate is not None:
            gate.release()


@contextmanager
def process_limit(workers: int):
    global _slots
    if _slots is not None:
        yield
        return
    _slots = threading.BoundedSemaphore(workers)
    try:
        yield
    finally:
        _slots = None


class Progress:
    """Decks done against those planned so far, printed as each one ends."""

    def __init__(self, label: str):
        self.label = label
        self.planned = 0
        self.done = 0
        self.cached = 0
        self._lock = threading.Lock()

    def plan(self, count: int) -> None:
        with self._lock:
            self.planned += count

    def finish(self, cached: bool = False) -> None:
        with self._lock:
            self.done += 1
            self.cached += int(cached)
            print(f"{self.label}: {self.done} of {self.planned} decks planned so far done, "
                  f"{self.cached} from the cache", flush=True)


def run_all(tasks, function, workers: int | None = None, label: str | None = None):
    """Map function over tasks, one ngspice process a slot, in the order of the tasks.

    The outermost call runs workers threads and sets workers slots. A nested
    call gives every task a thread, and its tasks share the outer slots. With a
    label, every finished task is counted on standard output.
    """
    tasks = list(tasks)
    if not tasks:
        return []
    nested = _slots is not None
    workers = workers or default_workers()
    with process_limit(workers), ThreadPoolExecutor(max_workers=len(tasks) if nested else workers) as pool:
        futures = [pool.submit(function, task) for task in tasks]
        if label:
            for done, _ in enumerate(as_completed(futures), 1):
                print(f"{label}: {done} of {len(tasks)} done", flush=True)
        return [future.result() for future in futures]
