# ---------------------------------------------------------------------------
# run.py    one bench run, its re-runs and its holes
# ---------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import decks
from ..measure import MeasureError
from ..rawfile import RawFileError
from ..simulate import RunResult, run_deck
from . import combinational, sequential, three_state
from .bench import ArcResult, Bench, UnsettledError, ZoneError, clocked
from .settings import RERUN_FACTOR


def bench_kind(arc):
    """Deck renderer and point measurement of an arc's bench."""
    if three_state.is_three_state(arc):
        return three_state.render_three_state, three_state.measure_three_state
    if clocked(arc):
        return sequential.render, sequential.measure
    return combinational.render, combinational.measure


def render_bench(bench: Bench):
    """Deck of a bench, written by its kind."""
    return bench_kind(bench.plan.arc)[0](bench)


def measure_point(raw, bench: Bench, state: int, slew: int, load: int, vdd: float):
    """Both edges of one point of a bench, measured by its kind."""
    return bench_kind(bench.plan.arc)[1](raw, bench, state, slew, load, vdd)


def run_levels(level_decks: list[Path], expected: list[int], folder: Path) -> RunResult:
    """Decks of one bench that each write one transient a point, joined into one raw file a point.

    Every deck runs in its own folder. A point fails where any of its decks
    failed it, and its raw file holds the decks' plots in their order.
    """
    runs = [run_deck(deck, expected) for deck in level_decks]
    joined = RunResult(level_decks[0], folder, max(run.status for run in runs),
                       [error for run in runs for error in run.errors])
    for index in expected:
        reasons = [reason for run in runs if (reason := run.failure(index)) is not None]
        if reasons:
            joined.point_errors[index] = reasons
            continue
        raw = folder / f"point_{index}"
        raw.write_bytes(b"".join(run.points[index].read_bytes() for run in runs))
        joined.points[index] = raw
    return joined


def run_bench(bench: Bench, results: list[ArcResult], final: bool,
              only=None) -> tuple[list[tuple[int, int, int, int]], list[tuple[int, int, int, int]]]:
    """Run the wanted points of a bench, one result a sweep (temperature, then supply).

    Returns the points (sweep, state, slew, load) to run again when another run
    may follow: first those whose output edge left the fine-step zone, then the
    unsettled ones. With only given, just those points are taken from the run.
    """
    render, measure = bench_kind(bench.plan.arc)
    deck = render(bench)
    nstates, nslews, nloads = bench.shape
    points = [(v, s, i, j) for v in range(bench.sweeps) for s in range(nstates)
              for i in range(nslews) for j in range(nloads) if bench.wanted[s, i, j]]
    if only is not None:
        points = [point for point in points if point in only]
    indices = [bench.flat(s, i, j, v) for v, s, i, j in points]
    run = run_deck(deck, indices) if isinstance(deck, Path) else run_levels(deck, indices, bench.folder)
    for result in results:
        result.runs += 1
    outside, again = [], []
    for v, s, i, j in points:
        result = results[v]
        index = bench.flat(s, i, j, v)
        reason = run.failure(index)
        if reason is None:
            try:
                point = measure(run.points[index], bench.at(v), s, i, j, bench.sweep(v)[1])
            except (MeasureError, RawFileError, decks.DeckError) as error:
                reason = str(error)
                if isinstance(error, ZoneError) and not final:
                    outside.append((v, s, i, j))
                    continue
                if isinstance(error, UnsettledError) and not final:
                    again.append((v, s, i, j))
                    continue
            else:
                result.delay[s, :, i, j] = point.delay
                result.transition[s, :, i, j] = point.transition
                result.charge[s, :, i, j] = point.charge
                run.points[index].unlink()
                continue
        temp, vdd = bench.sweep(v)
        where = f"{temp:g} C {vdd:.3f} V" if len(bench.temperatures) > 1 else f"{vdd:.3f} V"
        result.holes.append(f"{bench.plan.cell} {bench.plan.name} {where} "
                            f"state {bench.plan.arc.side_states[s].label} "
                            f"slew {bench.plan.slews[i]:.5g} load {bench.plan.loads[j]:.5g}: {reason}")
    return outside, again


def run_with_rerun(bench: Bench, results: list[ArcResult]) -> None:
    """One run, then one more of the unsettled points with twice the window.

    Points whose output edge left the fine-step zone run again first with the
    uniform step.
    """
    outside, again = run_bench(bench, results, final=False)
    if outside:
        wanted = np.zeros(bench.windows.shape, dtype=bool)
        for _, s, i, j in outside:
            wanted[s, i, j] = True
        uniform = replace(bench, folder=bench.folder / "uniform", wanted=wanted, zoned=False)
        more, later = run_bench(uniform, results, final=False, only=set(outside))
        again += more + later
    if again:
        wanted = np.zeros(bench.windows.shape, dtype=bool)
        for _, s, i, j in again:
            wanted[s, i, j] = True
        longer = None if bench.edge_windows is None else bench.edge_windows * RERUN_FACTOR
        rerun = replace(bench, folder=bench.folder / "rerun", windows=bench.windows * RERUN_FACTOR, wanted=wanted,
                        zoned=False, edge_windows=longer)
        run_bench(rerun, results, final=True, only=set(again))
