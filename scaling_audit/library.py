# ---------------------------------------------------------------------------
# library.py    one corner from characterisation to Liberty file
# ---------------------------------------------------------------------------

import functools
import json
import statistics
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path


from .cells import CELLS
from .characterise import CharacteriseError, CornerResult, arc_name, characterise_corner, pin_capacitance
from .constraints import (GROUPS, KINDS, TABLES, ConstraintOutcome, characterise_constraints, kind_name,
                          plan_constraints)
from .corners import is_shipped
from .kit import Kit
from .liberty.write import WrittenArc, WrittenCell, WrittenConstraint, conditions, lef_areas, library_text
from .table import lookup

REPOSITORY = Path(__file__).resolve().parent.parent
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


# ---------------------------------------------------------------------------
# Kit comparison
# ---------------------------------------------------------------------------

def kit_errors(result: CornerResult) -> dict[str, list[float]]:
    """Relative error of every written entry against the shipped table of the same corner.

    Disable arcs are left out, because the kit does not state its definition of
    that delay.
    """
    errors = {"delay": [], "slew": []}
    if not is_shipped(result.corner.name):
        return errors
    for outcome in result.outcomes:
        if outcome.refined is None or outcome.plan.arc.timing_type == "three_state_disable":
            continue
        plan = outcome.plan
        for kind, shipped in plan.expected.items():
            group = "delay" if kind.startswith("cell_") else "slew"
            for slew in plan.slews:
                for load in plan.loads:
                    reference = lookup(shipped, slew, load)
                    if abs(reference) > 0:
                        value = outcome.known[(float(slew), float(load))][kind]
                        errors[group].append((value - reference) / abs(reference))
    return errors


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

@functools.cache
def source_revision() -> str:
    """Commit of the checkout, marked when the tree has changes; 'unknown' outside git.

    The first answer holds for the whole process, because a long run must name
    the code it started with, not a commit made while it ran.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=REPOSITORY,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with local changes" if dirty else "")


@dataclass
class LibraryRun:
    name:      str
    path:      Path
    result:    CornerResult
    written:   list[str] = field(default_factory=list)
    arcs:      list[tuple[str, str]] = field(default_factory=list)    # (cell, arc name) written
    failed:    dict[str, list[str]] = field(default_factory=dict)     # cell to its failed points
    omitted:   list[str] = field(default_factory=list)
    unlisted:  list[str] = field(default_factory=list)
    seconds:   float = 0.0
    constraints: list[ConstraintOutcome] = field(default_factory=list)


def miss_text(refined, limit: str, first: str, second: str) -> str:
    """Worst miss of a refined table that stays out of the written library."""
    worst = refined.worst()
    return (f"{worst.kind} misses by {worst.error / worst.limit:.2f} of {limit} at {first} {worst.slew:.5g}, "
            f"{second} {worst.load:.5g} after {len(refined.added_slews)} + {len(refined.added_loads)} added points")


def build_library(kit: Kit, name: str, build: Path, netlists: Path, workers: int | None = None,
                  cells=CELLS, pending: Path = PENDING, constraints: bool = False,
                  neighbour: dict | None = None) -> LibraryRun:
    began = time.monotonic()
    rows = read_pending(pending)
    omitted_arcs, omitted_cells = left_out(rows, name)
    result = characterise_corner(kit, name, list(cells), netlists, build, workers, neighbour)
    areas = lef_areas(kit.lef())
    run = LibraryRun(name, build / "liberty" / f"{name}.lib", result)

    # Setup and hold of every flip-flop input whose cell characterised cleanly. They
    # run only on request, because a refined table costs far more than CI allows
    if constraints:
        clean = {outcome.plan.cell for outcome in result.outcomes} - \
                {outcome.plan.cell for outcome in result.outcomes if outcome.holes} - omitted_cells
        plans = [plan for plan in plan_constraints(kit, result.corner, result.library,
                                                   [outcome.plan for outcome in result.outcomes])
                 if plan.cell in clean and (plan.cell, plan.name) not in omitted_arcs]
        run.constraints = characterise_constraints(kit, result.corner, result.header, plans, netlists, build,
                                                   workers)

    written_cells = []
    for short in cells:
        full = kit.cell_name(short)
        cell = result.library[full]
        outcomes = [outcome for outcome in result.outcomes if outcome.plan.cell == full]
        if full in omitted_cells:
            run.omitted.append(f"{full}: left out by the pending list")
            continue
        holes = [hole for outcome in outcomes for hole in outcome.holes]
        if holes:
            run.failed[full] = holes
            run.omitted.append(f"{full}: {len(holes)} failed points, first: {holes[0]}")
            run.unlisted.append(f"{CELL_KEY}:{name}:{full}")
            continue

        arcs = []
        for outcome in outcomes:
            label = arc_name(outcome.plan.arc)
            refined = outcome.refined
            if (full, label) in omitted_arcs:
                run.omitted.append(f"{full} {label}: left out by the pending list")
                continue
            if not refined.ok:
                run.omitted.append(f"{full} {label}: {miss_text(refined, 'the quarter bound', 'slew', 'load')}")
                run.unlisted.append(f"{ARC_KEY}:{name}:{full}:{label}")
                continue
            tables = refined.tables
            if outcome.plan.arc.timing_type == "three_state_disable":
                # A released output has no transition, so the arc carries its delays alone
                tables = {kind: tables[kind] for kind in ("cell_rise", "cell_fall")}
            run.arcs.append((full, label))
            arcs.append(WrittenArc(outcome.plan.arc.related_pin, outcome.plan.arc.output_pin,
                                   outcome.plan.arc.timing_sense, refined.slews, refined.loads, tables,
                                   outcome.plan.arc.timing_type))
        # Two arcs of one pin pair, such as mux2i_1 S to Y in both senses, are
        # told apart by their side states. Without a condition an SDF file holds
        # two IOPATH lines alike, and OpenSTA's read_sdf gives both arcs the last
        pairs = {}
        for written in arcs:
            pairs.setdefault((written.related_pin, written.output_pin, written.timing_type), []).append(written)
        for outcome in outcomes:
            arc = outcome.plan.arc
            group = pairs.get((arc.related_pin, arc.output_pin, arc.timing_type), [])
            if len(group) > 1 and arc.when is None:
                written = next(item for item in group if item.timing_sense == arc.timing_sense)
                written.when, written.sdf_cond = conditions([state.assignment for state in arc.side_states])
        own = result.capacitances.get(full, {})
        capacitances = {pin: own[pin] if pin in own else pin_capacitance(outcomes, pin, result.corner.vdd, result.header)
                        for pin, data in cell.pins.items() if data.direction == "input"}
        for pin, value in result.outputs.get(full, {}).items():
            capacitances[pin] = (value, value)
        if full not in areas:
            raise CharacteriseError(f"{full} has no MACRO in {kit.lef()}")
        written_constraints = []
        for outcome in run.constraints:
            if outcome.plan.cell != full:
                continue
            label = outcome.plan.name
            refined = outcome.refined
            if outcome.error is not None:
                run.omitted.append(f"{full} {label}: {outcome.error}")
                run.unlisted.append(f"{ARC_KEY}:{name}:{full}:{label}")
                continue
            if not refined.ok:
                run.omitted.append(f"{full} {label}: {miss_text(refined, 'its limit', 'clock slew', 'data slew')}")
                run.unlisted.append(f"{ARC_KEY}:{name}:{full}:{label}")
                continue
            for group in GROUPS:
                written_constraints.append(WrittenConstraint(
                    outcome.plan.pin, outcome.plan.clock, group, refined.slews, refined.loads,
                    {TABLES[edge]: refined.tables[kind_name(group, edge)] for edge in TABLES}))
        if cell.ff and not written_constraints:
            run.omitted.append(f"{full}: setup and hold not characterised" +
                               ("" if run.constraints else " (run with --constraints)"))
        written_cells.append(WrittenCell(cell, areas[full], capacitances, arcs, written_constraints))
        run.written.append(full)

    comments = [
        f"{name}: generated by scaling-audit liberty {name} at commit {source_revision()}; do not edit.",
        f"Thresholds and derate read from {result.header.name}.",
        "Tables measured in ngspice on layout-extracted netlists, each entry the worst side state.",
    ]
    if result.corner.extrapolated:
        comments.append(f"{name} lies outside -40 to 125 C: extrapolated.")
    text = library_text(f"scaling_audit_{name}", result.corner, result.header, written_cells, comments)
    run.path.parent.mkdir(parents=True, exist_ok=True)
    run.path.write_text(text)
    states_path(run.path).write_text(states_text(run.path.name, written_cells, result.outcomes))
    run.seconds = time.monotonic() - began
    return run


# ---------------------------------------------------------------------------
# Side states of the written entries
# ---------------------------------------------------------------------------

STATES_SUFFIX = ".states.json"


def states_path(liberty: Path) -> Path:
    """Sidecar that names the side state of every written table entry."""
    return liberty.with_name(liberty.name.removesuffix(".lib") + STATES_SUFFIX)


def states_text(liberty_name: str, written_cells: list[WrittenCell], outcomes) -> str:
    """Side state label of every entry of every written table, on the written axes."""
    chosen = {(outcome.plan.cell, arc_name(outcome.plan.arc)): outcome for outcome in outcomes}
    cells = {}
    for written in written_cells:
        arcs = {}
        for arc in written.arcs:
            label = f"{arc.related_pin}_{arc.output_pin}_{arc.timing_sense}"
            outcome = chosen.get((written.cell.name, label))
            if outcome is None or outcome.refined is None:
                raise CharacteriseError(f"{written.cell.name} {label}: written without a refined outcome")
            states = outcome.plan.arc.side_states
            known = outcome.known
            tables = {kind: [[states[known[(float(slew), float(load))][f"{kind}_state"]].label
                              for load in arc.loads] for slew in arc.slews]
                      for kind in arc.tables}
            arcs[label] = {
                "related_pin": arc.related_pin,
                "output_pin":  arc.output_pin,
                "timing_sense": arc.timing_sense,
                "timing_type": arc.timing_type,
                "states": {state.label: {"assignment": dict(sorted(state.assignment.items())),
                                         "toggled": state.toggled} for state in states},
                "slews": [float(value) for value in arc.slews],
                "loads": [float(value) for value in arc.loads],
                "tables": tables,
            }
        cells[written.cell.name] = arcs
    document = {
        "generator": f"scaling-audit liberty, written beside {liberty_name}; do not edit",
        "liberty": liberty_name,
        "cells": cells,
    }
    return json.dumps(document, indent=1) + "\n"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report_text(run: LibraryRun, command: str) -> str:
    result = run.result
    lines = [
        f"# Library {run.name}",
        "",
        f"Made by `{command}` in {run.seconds:.0f} s of wall time.",
        "",
    ]
    if result.corner.extrapolated:
        lines += [f"{run.name} lies outside -40 to 125 C, so every table in it is extrapolated beyond the kit's "
                  "characterised temperatures.", ""]
    lines += [
        "## 1 Arcs",
        "",
        "Each arc's cost is given in edge runs (side states times simulated points times the edges of each "
        "point, two for a delay arc and one for an enable or disable arc), with the points that refinement "
        "added to each axis. The kit grid runs every side state, and refinement and check points run only "
        "the states slowest at some kit grid point (refined states). Seeds are the points of a neighbouring "
        "corner's written grid placed on the kit index before the first round, and count as added.",
        "",
        "| cell | arc | states | refined states | kit grid | written grid | seeds | added slews | added loads | "
        "rounds | check points | edge runs | decks | cached | core-s | core-ms per edge |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    total_edges, total_seconds = 0, 0.0
    for outcome in result.outcomes:
        plan = outcome.plan
        refined = outcome.refined
        states = len(plan.arc.side_states)
        refined_states = states if outcome.states is None else len(outcome.states)
        written = "-" if refined is None else f"{len(refined.slews)}x{len(refined.loads)}"
        added = ("-", "-", "-") if refined is None else (len(refined.added_slews), len(refined.added_loads),
                                                         refined.checked)
        seeded = "-" if refined is None else f"{refined.seeded}{' restarted' if refined.restarted else ''}"
        rounds = "-" if refined is None else refined.rounds
        per_edge = f"{1000 * outcome.seconds / outcome.edge_runs:.0f}" if outcome.edge_runs else "-"
        total_edges += outcome.edge_runs
        total_seconds += outcome.seconds
        lines.append(f"| {plan.cell} | {plan.name} | {states} | {refined_states} | "
                     f"{len(plan.slews)}x{len(plan.loads)} | {written} | {seeded} | "
                     f"{added[0]} | {added[1]} | {rounds} | {added[2]} | {outcome.edge_runs} | {outcome.runs} | "
                     f"{outcome.cached} | {outcome.seconds:.1f} | {per_edge} |")
    if total_edges:
        lines += ["", f"Simulated {total_edges} edge runs in {total_seconds:.0f} core-s, "
                      f"{1000 * total_seconds / total_edges:.0f} core-ms per edge run, model loads included."]
    lines += ["", "## 2 Written and left out", ""]
    lines += [f"- written: {cell}" for cell in run.written]
    lines += [f"- left out: {entry}" for entry in run.omitted] or ["- nothing left out"]

    if run.constraints:
        lines += constraint_report(run)

    errors = kit_errors(result)
    lines += ["", "## 3 Against the shipped tables", ""]
    if errors["delay"]:
        lines.append("Relative error of every written entry against the shipped table of this corner, "
                     "read at the same index point.")
        lines += ["", "| group | entries | median abs % | worst % |", "|---|---|---|---|"]
        for group, values in errors.items():
            magnitudes = [abs(v) * 100 for v in values]
            worst = max(values, key=abs) * 100
            lines.append(f"| {group} | {len(values)} | {statistics.median(magnitudes):.1f} | {worst:+.1f} |")
    else:
        lines.append(f"{run.name} is not a shipped corner, so there is no table to compare with.")
    return "\n".join(lines) + "\n"


def constraint_report(run: LibraryRun) -> list[str]:
    """Cost of each input's setup and hold, and its values at the kit's index points."""
    lines = ["", "## 2a Setup and hold", "",
             "Each input's constraints are searched on the pushout of CLK to Q, every search of a round in "
             "shared decks. Core-s is the wall time of the decks summed over the workers, and CPU s the "
             "processor time of the ngspice runs, model loads included in both.", "",
             "| cell | input | states | kit grid | written grid | transients | decks | cached | rounds | core-s | "
             "CPU s | CPU s per transient |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for outcome in run.constraints:
        plan, cost, refined = outcome.plan, outcome.cost, outcome.refined
        written = "-" if refined is None else f"{len(refined.slews)}x{len(refined.loads)}"
        per = f"{cost.cpu / cost.transients:.2f}" if cost.transients else "-"
        lines.append(f"| {plan.cell} | {plan.pin} | {len(plan.states)} | {len(plan.clock_slews)}x"
                     f"{len(plan.data_slews)} | {written} | {cost.transients} | {cost.decks} | {cost.cached} | "
                     f"{cost.rounds} | {cost.seconds:.0f} | {cost.cpu:.0f} | {per} |")
    lines += ["", "Values in ps at the kit's index points, the written table against the shipped one of the "
              "index corner (clock slew, data slew in library units).", "",
              "| cell | input | table | clock slew | data slew | written ps | kit ps |", "|---|---|---|---|---|---|---|"]
    unit = run.result.header.time_unit * 1e12
    for outcome in run.constraints:
        if outcome.refined is None:
            continue
        plan = outcome.plan
        for kind in KINDS:
            for clock in plan.clock_slews:
                for data in plan.data_slews:
                    value = outcome.refined.known[(float(clock), float(data))][kind]
                    kit = float(plan.shipped[kind].values[list(plan.shipped[kind].index_1).index(clock),
                                                        list(plan.shipped[kind].index_2).index(data)]) \
                        if clock in plan.shipped[kind].index_1 and data in plan.shipped[kind].index_2 else float("nan")
                    lines.append(f"| {plan.cell} | {plan.pin} | {kind} | {clock:g} | {data:g} | {value * unit:.2f} | "
                                 f"{kit * unit:.2f} |")
    return lines
