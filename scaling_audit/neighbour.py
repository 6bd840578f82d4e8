# ---------------------------------------------------------------------------
# neighbour.py    refined grid of one corner seeding the next
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class NeighbourError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """Kit index and written grid of one refined arc, in library units."""
    corner:       str
    kit_slews:    tuple[float, ...]
    kit_loads:    tuple[float, ...]
    slews:        tuple[float, ...]
    loads:        tuple[float, ...]


def arc_key(plan) -> tuple[str, str, str]:
    return plan.cell, plan.name, plan.arc.timing_type


def placed(kit_then, written_then, kit_now) -> list[float]:
    """A neighbour's added points set at the same fraction of the matching interval of this corner's index.

    The two kit indices must have the same length, because each interval of
    one is taken to be the same interval of the other.
    """
    kit_then = np.asarray(kit_then, dtype=float)
    kit_now = np.asarray(kit_now, dtype=float)
    if len(kit_then) != len(kit_now) or len(kit_then) < 2:
        raise NeighbourError(f"kit indices of {len(kit_then)} and {len(kit_now)} points do not match")
    if np.any(np.diff(kit_then) <= 0) or np.any(np.diff(kit_now) <= 0):
        raise NeighbourError("a kit index is not strictly increasing")
    points = []
    for value in written_then:
        value = float(value)
        if value in kit_then:
            continue
        if not kit_then[0] < value < kit_then[-1]:
            raise NeighbourError(f"written point {value:g} lies outside the neighbour's index "
                                 f"{kit_then[0]:g} to {kit_then[-1]:g}")
        interval = int(np.searchsorted(kit_then, value)) - 1
        low, high = kit_then[interval], kit_then[interval + 1]
        fraction = (value - low) / (high - low)
        points.append(float(kit_now[interval] + fraction * (kit_now[interval + 1] - kit_now[interval])))
    return sorted(points)


def corner_grids(corner: str, outcomes) -> dict[tuple[str, str, str], Grid]:
    """Written grids of a corner's arcs that met the bound; an arc that gave up or failed seeds nothing."""
    grids = {}
    for outcome in outcomes:
        refined = outcome.refined
        if refined is None or not refined.ok or outcome.holes:
            continue
        plan = outcome.plan
        grids[arc_key(plan)] = Grid(corner, tuple(map(float, plan.slews)), tuple(map(float, plan.loads)),
                                    tuple(map(float, refined.slews)), tuple(map(float, refined.loads)))
    return grids


def seeds(plan, grids: dict) -> tuple[list[float], list[float]] | None:
    """Seed points of an arc from its neighbour's grid, or None where the neighbour has none for it.

    An operating point's index is clipped to its bracketing corners, so where
    an index differs in length from the neighbour's the arc starts from its
    kit index alone.
    """
    grid = grids.get(arc_key(plan))
    if grid is None or len(grid.kit_slews) != len(plan.slews) or len(grid.kit_loads) != len(plan.loads):
        return None
    try:
        return (placed(grid.kit_slews, grid.slews, plan.slews), placed(grid.kit_loads, grid.loads, plan.loads))
    except NeighbourError as error:
        raise NeighbourError(f"{plan.cell} {plan.name} from {grid.corner}: {error}") from None


# ---------------------------------------------------------------------------
# Cost of one corner after its neighbour
# ---------------------------------------------------------------------------

def main(argv=None) -> int:
    import argparse
    import os
    import time
    from pathlib import Path

    from .kit import open_kit
    from .library import REPOSITORY, build_library

    parser = argparse.ArgumentParser(prog="python3 -m scaling_audit.neighbour")
    parser.add_argument("first", help="corner characterised first")
    parser.add_argument("second", help="corner whose cost is measured")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--netlists", default=str(REPOSITORY / "netlists" / "extracted"))
    parser.add_argument("--kit-start", action="store_true", help="start the second corner from its kit index")
    args = parser.parse_args(argv)
    kit, build, netlists = open_kit(), Path(args.build), Path(args.netlists)

    # One ngspice process throughout, so that its children's processor time is the runs' own
    first = build_library(kit, args.first, build / args.first, netlists, 1, tuple(args.cells))
    grids = None if args.kit_start else corner_grids(args.first, first.result.outcomes)
    before, began = os.times(), time.monotonic()
    second = build_library(kit, args.second, build / args.second, netlists, 1, tuple(args.cells), neighbour=grids)
    after, wall = os.times(), time.monotonic() - began
    cpu = after.children_user + after.children_system - before.children_user - before.children_system

    print(f"{args.second} after {args.first}, {'kit index' if grids is None else 'seeded'}:")
    print(f"  {'cell':28s} {'arc':24s} {'seeds':>5s} {'rounds':>6s} {'grid':>6s} {'edge runs':>9s} {'decks':>5s} "
          f"{'core-s':>7s}")
    for outcome in second.result.outcomes:
        refined = outcome.refined
        grid = "-" if refined is None else f"{len(refined.slews)}x{len(refined.loads)}"
        print(f"  {outcome.plan.cell:28s} {outcome.plan.name:24s} {refined.seeded if refined else '-':>5} "
              f"{refined.rounds if refined else '-':>6} {grid:>6s} {outcome.edge_runs:9d} {outcome.runs:5d} "
              f"{outcome.seconds:7.1f}")
    edges = sum(outcome.edge_runs for outcome in second.result.outcomes)
    print(f"  {edges} edge runs, {wall:.0f} s wall, {cpu:.0f} s ngspice processor time")
    return 0 if not second.unlisted else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
