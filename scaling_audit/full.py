# ---------------------------------------------------------------------------
# full.py    corners of the full run and their selection
# ---------------------------------------------------------------------------

import math
import statistics
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import unseen
from .cells import CELLS, UNBUILT
from .characterise import characterise_arc, worst_tables
from .corners import SHIPPED, is_shipped, parse_corner
from .kit import older_kit
from .kit import open_kit
from .library import LibraryRun, add_kit_errors, build_library
from .library_report import report_text
from .planning import CornerResult, arc_tasks, plan_corner
from .repository import REPOSITORY, source_revision
from .simulate import run_all

# Kit-reference bound on extracted netlists, and the configuration's name in pending keys
MEDIAN_BOUND = 10.0
CONFIG       = "full"


class FullRunError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit medians
# ---------------------------------------------------------------------------

def median_percent(errors: list[float]) -> float:
    """Median of the absolute relative errors, in percent; no entry is an error."""
    if not errors:
        raise FullRunError("no entry to take a median of")
    values = [abs(value) * 100.0 for value in errors]
    if not all(math.isfinite(value) for value in values):
        raise FullRunError("an error against the kit is not finite")
    return statistics.median(values)


@dataclass(frozen=True)
class Medians:
    """Median absolute error against the kit, percent: delays and slews together as signoff gates, and apart."""
    both:    float
    delay:   float
    slew:    float
    entries: int


def medians(errors: dict[str, list[float]]) -> Medians:
    return Medians(median_percent(errors["delay"] + errors["slew"]), median_percent(errors["delay"]),
                   median_percent(errors["slew"]), len(errors["delay"]) + len(errors["slew"]))


def written_medians(run: LibraryRun) -> Medians:
    """Medians against the kit over every entry of the tables written to the Liberty.

    As signoff's reference check does, each written entry is set against the
    kit's table of the same corner read at the entry's slew and load, and
    delays and slews share one median. The library report instead reads the
    kit's own grid points of every refined arc. Disable arcs are left out,
    because the kit does not state its definition of that delay.
    """
    written = set(run.arcs)
    errors = {"delay": [], "slew": []}
    for outcome in run.result.outcomes:
        plan, refined = outcome.plan, outcome.refined
        if (plan.cell, plan.name) not in written or plan.arc.timing_type == "three_state_disable":
            continue
        add_kit_errors(errors, plan.expected, refined.slews, refined.loads,
                       lambda kind, i, j: float(refined.tables[kind][i, j]))
    return medians(errors)


def attribution_medians(kit, result: CornerResult, cells: list[str], netlists: Path, build: Path,
                        workers: int | None = None) -> Medians:
    """Delay and slew medians of the kit's own grid points run once with the given kit's model library.

    For attribution only: the kit passed in is the one with the older
    libs.tech/ngspice models. Three-state outputs keep the capacitance written
    in the main run, and disable arcs are left out as in the kit comparison.
    """
    header, _, plans = plan_corner(kit, result.corner, cells, result.outputs)
    plans = [plan for plan in plans if plan.arc.timing_type != "three_state_disable"]
    if not plans:
        raise FullRunError(f"{result.corner.name}: no arc to run for attribution")
    tasks = arc_tasks(kit, result.corner, plans, header, netlists, build)
    errors = {"delay": [], "slew": []}
    for plan, found in zip(plans, run_all(tasks, characterise_arc, workers, f"{result.corner.name} attribution arcs")):
        if found.holes:
            raise FullRunError(f"{result.corner.name} attribution: {len(found.holes)} failed points, "
                               f"first: {found.holes[0]}")
        tables = worst_tables(found, header).tables
        add_kit_errors(errors, plan.expected, plan.slews, plan.loads, lambda kind, i, j: float(tables[kind][i, j]))
    return medians(errors)


# ---------------------------------------------------------------------------
# Corner selection
# ---------------------------------------------------------------------------

@dataclass
class CornerRun:
    name:     str
    liberty:  Path | None = None           # written file; None where none could be written
    error:    str | None = None            # why no Liberty was written, or a later step failed
    written:  list[str] = field(default_factory=list)
    failed:   dict[str, str] = field(default_factory=dict)   # cell to its first failed point
    counts:   dict[str, int] = field(default_factory=dict)   # cell to its number of failed points
    kit:      Medians | None = None        # written entries against the kit
    older:    Medians | None = None        # the kit grid with libs.tech/ngspice, for attribution only
    older_error: str | None = None
    unseen:   float | None = None          # worst unseen-point share of the bound
    unseen_passed: bool | None = None
    core_seconds: float = 0.0
    wall_seconds: float = 0.0


@dataclass
class Selection:
    kept:  dict[str, Path]                               # corner to its Liberty
    rows:  list[tuple[str, str]]                         # pending key and reason of each part left out


def corner_key(corner: str) -> str:
    return f"{CONFIG}:liberty:{corner}/present"


def cell_key(cell: str, corner: str) -> str:
    return f"{CONFIG}:liberty:{cell}/{corner}/present"


def median_text(found: Medians) -> str:
    return f"{found.both:.1f}% (delay {found.delay:.1f}%, slew {found.slew:.1f}%)"


def older_text(run: CornerRun) -> str:
    if run.older is not None:
        return (f"; the kit grid run once with libs.tech/ngspice, for attribution only: "
                f"{median_text(run.older)} over {run.older.entries} entries")
    if run.older_error:
        return f"; no libs.tech/ngspice attribution ({run.older_error})"
    return ""


def select_corners(runs: list[CornerRun], bound: float = MEDIAN_BOUND) -> Selection:
    """Corners whose Liberty goes to signoff, and a pending row for every corner or cell left out.

    A shipped corner is kept only when the median of its written delays and
    slews against the kit, the figure that signoff gates, lies at or below the
    bound. A corner without a Liberty, or whose
    every cell failed, is left out by name; nothing takes the place of its file.
    """
    kept, rows = {}, []
    for run in sorted(runs, key=lambda item: item.name):
        if run.name in kept or any(key == corner_key(run.name) for key, _ in rows):
            raise FullRunError(f"corner {run.name} is listed twice")
        if run.liberty is None or not run.written:
            reason = run.error or "every cell has failed points"
            rows.append((corner_key(run.name), f"no Liberty written at {run.name}: {reason}"))
            continue
        if is_shipped(run.name):
            if run.kit is None:
                rows.append((corner_key(run.name), f"no kit median at {run.name}: no written entry was compared "
                                                   "with the kit's tables"))
                continue
            if run.kit.both > bound:
                failed = "".join(f"; {run.counts.get(cell, 1)} failed points in {cell}, first: {run.failed[cell]}"
                                 for cell in sorted(run.failed))
                rows.append((corner_key(run.name),
                             f"kit median {median_text(run.kit)} over {run.kit.entries} written entries against "
                             f"the {bound:g}% bound{older_text(run)}; "
                             f"left out of the run's libraries{failed}"))
                continue
        kept[run.name] = run.liberty
        for cell in sorted(run.failed):
            rows.append((cell_key(cell, run.name), f"{run.counts.get(cell, 1)} failed points at {run.name}, "
                                                   f"first: {run.failed[cell]}"))
    return Selection(kept, rows)


# ---------------------------------------------------------------------------
# signoff configuration
# ---------------------------------------------------------------------------

def relative(path: Path, root: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(root.resolve()))
    except ValueError:
        return str(path)


def signoff_include(cells: list[str], selection: Selection, root: Path, command: str) -> str:
    """The generated part of signoff/full.toml: the cells and the Liberty of every kept corner."""
    if not cells:
        raise FullRunError("no cell to sign off")
    names = ",\n".join(f'    "{cell}"' for cell in cells)
    lines = [
        "# " + "-" * 75,
        "# signoff.toml    cells and corners of the full run, generated",
        "# " + "-" * 75,
        "",
        f"# Written by {command}; do not edit",
        "[library]",
        f"cells   = [\n{names},\n]",
        'netlist = "netlists/extracted/{cell}.spice"',
    ]
    for corner in sorted(selection.kept, key=lambda name: (parse_corner(name).process, name)):
        lines += ["", "[[corner]]", f'name = "{corner}"', f'lib  = ["{relative(selection.kept[corner], root)}"]']
    left = [key for key, _ in selection.rows if key.endswith("/present") and key.count("/") == 1]
    if left:
        lines += ["", "# Left out, each with its row in the run's pending rows:"]
        lines += [f"#   {key}" for key in left]
    return "\n".join(lines) + "\n"


def pending_text(selection: Selection) -> str:
    rows = [f"{key:44s} {reason}" for key, reason in selection.rows]
    return "\n".join(rows) + ("\n" if rows else "")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

FULL_CORNERS = SHIPPED + ("ss_085C_1v52",)
FULL_CELLS   = CELLS + UNBUILT
INCLUDE      = Path("build") / "full" / "signoff.toml"    # named by signoff/full.toml


def run_corner(kit, older, name: str, cells: list[str], netlists: Path, folder: Path, workers: int | None,
               command: str) -> CornerRun:
    """Liberty, kit medians, attribution and unseen points of one corner under its own folder."""
    began = time.monotonic()
    found = CornerRun(name)
    try:
        library = build_library(kit, name, folder, netlists, workers, tuple(cells))
    except Exception as error:   # any failure leaves the corner out by name
        found.error = f"{type(error).__name__}: {error}"
        found.wall_seconds = time.monotonic() - began
        return found
    reports = folder / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{name}.md").write_text(report_text(library, f"{command} (corner {name})"))

    found.written = list(library.written)
    found.failed = {cell: holes[0] for cell, holes in library.failed.items()}
    found.counts = {cell: len(holes) for cell, holes in library.failed.items()}
    found.core_seconds = sum(outcome.seconds for outcome in library.result.outcomes)
    if library.written:
        found.liberty = library.path
    if is_shipped(name) and library.arcs:
        try:
            found.kit = written_medians(library)
        except FullRunError as error:
            found.error = f"kit median: {error}"
            found.wall_seconds = time.monotonic() - began
            return found
        try:
            found.older = attribution_medians(older, library.result, cells, netlists, folder / "attribution",
                                              workers)
        except Exception as error:   # attribution only: its failure is printed, never a median
            found.older_error = f"{type(error).__name__}: {error}"

    if library.written:
        try:
            gate = unseen.run_gate(kit, name, folder, netlists, workers)
            (reports / f"{name}_unseen.txt").write_text("\n".join(unseen.report_lines(gate)) + "\n")
            found.unseen = max((point.ratio for point in gate.points), default=math.nan)
            found.unseen_passed = gate.passed
        except Exception as error:
            found.unseen_passed = False
            found.error = f"unseen-point gate: {type(error).__name__}: {error}"
    found.wall_seconds = time.monotonic() - began
    return found


def percent(found: Medians | None, name: str) -> str:
    return "-" if found is None else f"{getattr(found, name):.1f}"


def report_markdown(runs: list[CornerRun], selection: Selection, command: str, revision: str) -> str:
    lines = [
        "# Full run",
        "",
        f"Made by `{command}` at commit {revision}. The kit median is the median absolute error of every "
        "written delay and slew entry against the shipped table of the same corner read at its slew and load, "
        f"as signoff gates it at {MEDIAN_BOUND:g}%, with the delay and slew medians beside it. The "
        "libs.tech/ngspice columns run the kit's own grid once with that older model library, for attribution "
        "only.",
        "",
        "| corner | cells written | kit median % | delay % | slew % | libs.tech/ngspice median % | "
        "libs.tech/ngspice delay % | libs.tech/ngspice slew % | unseen worst share | Liberty core-s | wall s | "
        "in signoff |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        share = "-" if run.unseen is None else f"{run.unseen:.2f}"
        if run.unseen_passed is False:
            share += " FAIL"
        lines.append(f"| {run.name} | {len(run.written)} | {percent(run.kit, 'both')} | "
                     f"{percent(run.kit, 'delay')} | {percent(run.kit, 'slew')} | {percent(run.older, 'both')} | {percent(run.older, 'delay')} | "
                     f"{percent(run.older, 'slew')} | {share} | {run.core_seconds:.0f} | {run.wall_seconds:.0f} | "
                     f"{'yes' if run.name in selection.kept else 'no'} |")
    lines += ["", "## Left out", ""]
    lines += [f"- `{key}` {reason}" for key, reason in selection.rows] or ["Nothing was left out."]
    errors = [run for run in runs if run.error or run.older_error]
    if errors:
        lines += ["", "## Errors", ""]
        lines += [f"- {run.name}: {run.error or run.older_error}" for run in errors]
    return "\n".join(lines) + "\n"


def run_signoff(workers: int | None) -> tuple[int, str]:
    argv = ["signoff", "run", "signoff/full.toml"]
    if workers:
        argv += ["-j", str(workers)]
    print(f"running {' '.join(argv)}", flush=True)
    try:
        done = subprocess.run(argv, cwd=REPOSITORY, capture_output=True, text=True)
    except OSError as error:
        return 1, f"signoff could not run: {error}"
    print(done.stdout, end="")
    print(done.stderr, end="")
    lines = done.stdout.strip().splitlines()
    return done.returncode, lines[-1] if lines else "signoff printed nothing"


def add_arguments(parser) -> None:
    parser.add_argument("--full", action="store_true",
                        help="characterise every corner, run the unseen points and write the signoff include")
    parser.add_argument("--corners", nargs="+", default=None, help="corners of the full run (default: all 17)")
    parser.add_argument("--no-signoff", action="store_true", help="write the include but do not run signoff")


def run(args) -> int:
    corners = list(args.corners) if args.corners else list(FULL_CORNERS)
    cells = list(args.cells) if args.cells else list(FULL_CELLS)
    command = "scaling-audit audit --full"
    if args.corners:
        command += " --corners " + " ".join(corners)
    if args.cells:
        command += " --cells " + " ".join(cells)
    for name in corners:
        parse_corner(name)
    if len(set(corners)) != len(corners):
        print("full run: a corner is named twice")
        return 1
    build = Path(args.build) / "full"
    include = REPOSITORY / INCLUDE
    if build.resolve() / "signoff.toml" != include.resolve():
        print(f"note: signoff/full.toml reads {INCLUDE}, not {build / 'signoff.toml'}")
    kit = open_kit(args.kit)
    older = older_kit(kit)

    runs = []
    for number, name in enumerate(corners, 1):
        print(f"full run: corner {number} of {len(corners)}: {name}", flush=True)
        runs.append(run_corner(kit, older, name, cells, Path(args.netlists), build / name, args.jobs, command))
        print(f"full run: {number} of {len(corners)} corners done", flush=True)

    selection = select_corners(runs)
    build.mkdir(parents=True, exist_ok=True)
    (build / "signoff.toml").write_text(signoff_include([kit.cell_name(cell) for cell in cells], selection,
                                                        REPOSITORY, command))
    (build / "pending_rows").write_text(pending_text(selection))
    report = build / "report.md"
    report.write_text(report_markdown(runs, selection, command, source_revision()))
    print(report.read_text())
    print(f"wrote {build / 'signoff.toml'}, {build / 'pending_rows'} and {report}")

    status = 0
    if any(run.error or run.unseen_passed is False for run in runs):
        status = 1
    if not args.no_signoff:
        code, verdict = run_signoff(args.jobs)
        print(f"full run: signoff ended '{verdict}'")
        if code != 0 or verdict != "SIGNOFF PASS":
            status = 1
    return status
