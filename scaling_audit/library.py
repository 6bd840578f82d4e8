# ---------------------------------------------------------------------------
# library.py    one corner from characterisation to Liberty file
# ---------------------------------------------------------------------------

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from .benches.bench import CharacteriseError, arc_name
from .cells import CELLS
from .characterise import pin_capacitance
from .constraints import (GROUPS, TABLES, ConstraintOutcome, characterise_constraints, kind_name,
                          plan_constraints)
from .corners import is_shipped
from .kit import Kit
from .liberty.write import WrittenArc, WrittenCell, WrittenConstraint, conditions, lef_areas, library_text
from .pending import ARC_KEY, CELL_KEY, PENDING, left_out, read_pending
from .planning import CornerResult, characterise_corner
from .repository import source_revision
from .table import lookup


# ---------------------------------------------------------------------------
# Kit comparison
# ---------------------------------------------------------------------------

def add_kit_errors(errors: dict[str, list[float]], expected: dict, slews, loads, value) -> None:
    """Relative error of each entry, value(kind, slew index, load index), against the shipped table read at its
    slew and load, delay and slew apart."""
    for kind, shipped in expected.items():
        group = "delay" if kind.startswith("cell_") else "slew"
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                reference = lookup(shipped, slew, load)
                if abs(reference) > 0:
                    errors[group].append((value(kind, i, j) - reference) / abs(reference))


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
        plan, known = outcome.plan, outcome.known
        add_kit_errors(errors, plan.expected, plan.slews, plan.loads,
                       lambda kind, i, j: known[(float(plan.slews[i]), float(plan.loads[j]))][kind])
    return errors


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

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


def leave_out(run: LibraryRun, cell: str, label: str, reason: str) -> None:
    """An arc left out of the written library, listed for the pending list by its key."""
    run.omitted.append(f"{cell} {label}: {reason}")
    run.unlisted.append(f"{ARC_KEY}:{run.name}:{cell}:{label}")


def build_library(kit: Kit, name: str, build: Path, netlists: Path, workers: int | None = None,
                  cells=CELLS, pending: Path = PENDING, constraints: bool = False) -> LibraryRun:
    began = time.monotonic()
    rows = read_pending(pending)
    omitted_arcs, omitted_cells = left_out(rows, name)
    result = characterise_corner(kit, name, list(cells), netlists, build, workers)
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
                leave_out(run, full, label, miss_text(refined, "the quarter bound", "slew", "load"))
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
                leave_out(run, full, label, outcome.error)
                continue
            if not refined.ok:
                leave_out(run, full, label, miss_text(refined, "its limit", "clock slew", "data slew"))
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
