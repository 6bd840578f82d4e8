# ---------------------------------------------------------------------------
# combinational.py    gate bench, one transient an input edge
# ---------------------------------------------------------------------------

import math

from .. import decks
from ..table import lookup
from .bench import (Bench, CharacteriseError, PointResult, check_zone, clocked, deck_order, measure_edges, per_edge,
                    render_arc_deck, zone_corners, zone_count)
from .settings import (EDGES, GATE_ZONE_GAIN, GATE_ZONE_SLEWS, START, TAIL, ZONE_COST, ZONE_DELAY, ZONE_GUARD,
                       ZONE_SPACING, ZONE_START, ZONE_STEPS)


def gate_zone(bench: Bench, sweep: int, state: int, edge: int, slew: int, load: int) -> tuple[float, float] | None:
    """Start and end of the fine-step zone of one gate transient, or None where it runs on the fine step throughout.

    A transient whose own output edge is slower than the point's faster edge
    runs on its own edge's step, and holds the point's fine step by
    breakpoints, as in the flip-flop bench, from ZONE_START of the input ramp
    to past the end of the ramp plus the expected delay of the faster edge.
    The internal stages of a cell switch as fast as its fast edge whichever
    edge the output makes, and they switch inside that zone.
    """
    plan, unit = bench.plan, bench.header.time_unit
    if not bench.zoned or bench.own_steps is None or clocked(plan.arc) or not per_edge(plan.arc):
        return None
    windows, steps = bench.edge_sizing()
    if bench.own_steps.shape != steps.shape:
        raise CharacteriseError(f"{plan.cell} {plan.name}: own_steps has shape {bench.own_steps.shape}, "
                                f"not {steps.shape}")
    step = steps[sweep, state, edge, slew, load]
    own = bench.own_steps[sweep, state, edge, slew, load]
    x, y = plan.slews[slew], plan.loads[load]

    # The point whose charge gives the pin capacitance keeps the uniform step
    if own <= step or plan.charge_point == (float(x), float(y)):
        return None
    fast = min(EDGES, key=lambda out: lookup(plan.expected[f"{out}_transition"], x, y))
    delay = max(lookup(plan.expected[f"cell_{fast}"], x, y) * unit, 0.0)
    settle = lookup(plan.expected[f"{fast}_transition"], x, y) * unit
    ramp = bench.ramps()[edge][slew]
    length = START + ramp + windows[sweep, state, edge, slew, load] + TAIL
    start = START + ZONE_START * ramp
    margin = GATE_ZONE_SLEWS * settle + ZONE_DELAY * delay + ZONE_STEPS * step
    stop = min(START + ramp + delay + margin, length)

    # Kept only where it saves enough maximum steps over the uniform step
    zoned = (length - stop + start) / own + ZONE_COST * (stop - start) / step
    if zoned > GATE_ZONE_GAIN * length / step:
        return None
    return start, stop


def transient_stop(bench: Bench, sweep: int, state: int, edge: int, slew: int, load: int,
                   zone: tuple[float, float] | None) -> float:
    """Stop of one gate transient, on the breakpoints and maximum step that the deck hands to ngspice."""
    windows, steps = bench.edge_sizing()
    ramp = bench.ramps()[edge][slew]
    last = decks.printed(START) + decks.printed(ramp)
    limit = steps[sweep, state, edge, slew, load]
    if zone is not None:
        limit = bench.own_steps[sweep, state, edge, slew, load]
        gap = ZONE_SPACING * steps[sweep, state, edge, slew, load]
        last = max(last, zone_corners(zone, gap)[-1])
    end = START + ramp + windows[sweep, state, edge, slew, load] + TAIL
    return decks.stop_time(last, end, decks.printed(limit))


def render(bench: Bench):
    order = deck_order(bench)
    edge_step = bench.edge_sizing()[1]

    # Zero marks a transient without a zone, and a zero entry takes no line of
    # the deck, so a deck whose transients take no zone stays short
    vectors = []
    for e, edge in enumerate(EDGES):
        zones = [gate_zone(bench, v, s, e, i, j) for v, s, i, j in order]
        spacing = [ZONE_SPACING * edge_step[v, s, e, i, j] if zone else 0.0
                   for zone, (v, s, i, j) in zip(zones, order)]
        vectors += [
            (f"{edge}_limits", [bench.own_steps[v, s, e, i, j] if zone else 0.0
                                for zone, (v, s, i, j) in zip(zones, order)]),
            (f"{edge}_zone_from", [zone[0] if zone else 0.0 for zone in zones]),
            (f"{edge}_zone_spacing", spacing),
            (f"{edge}_zone_count", [zone_count(zone, gap) if zone else 0 for zone, gap in zip(zones, spacing)]),
            (f"{edge}_stops", [transient_stop(bench, v, s, e, i, j, zone) if bench.wanted[s, i, j] else 0.0
                               for zone, (v, s, i, j) in zip(zones, order)]),
        ]
    return render_arc_deck(bench, "combinational", vectors, {}, own_stops=True)


def edge_timing(bench: Bench, number: int, state: int, slew: int, load: int):
    """Input edge, measured span and charge window of one transient: the input ramp and its output's window."""
    rise, fall = bench.ramps()
    input_edge = EDGES[number]
    ramp = rise[slew] if input_edge == "rise" else fall[slew]
    start, stop = START, START + ramp + bench.window(state, number, slew, load)
    return input_edge, start, stop, (start, stop)


def check_zones(bench: Bench, number: int, time, v_out, vdd: float, out_edge: str, start: float, stop: float,
                state: int, slew: int, load: int) -> None:
    """A slow edge ends on its own step past the zone, so only an output that moves before the zone starts leaves it."""
    zone = gate_zone(bench, 0, state, number, slew, load)
    if zone is not None:
        guard = ZONE_GUARD * ZONE_SPACING * bench.edge_sizing()[1][0, state, number, slew, load]
        check_zone(time, v_out, vdd, bench.header.thresholds, out_edge, start, stop, (zone[0], math.inf), guard)


def measure(raw, bench: Bench, state: int, slew: int, load: int, vdd: float) -> PointResult:
    return measure_edges(raw, bench, state, slew, load, vdd, edge_timing, check_zones)
