# ---------------------------------------------------------------------------
# sequential.py    flip-flop bench, CLK to Q from a set stored level
# ---------------------------------------------------------------------------

from dataclasses import replace

from .. import decks
from ..table import lookup
from .bench import (Bench, CharacteriseError, PointResult, check_start, check_zone, clocked, deck_order, deck_pins,
                    measure_edges, net, output_edge, render_arc_deck, zone_corners, zone_count)
from .latch import StorageNodes, storage_nodes
from .settings import (CLOCK_SETTLE, DATA_STEP, EDGES, START, STEP_LIMIT, TAIL, ZONE_COST, ZONE_DELAY, ZONE_GAIN,
                       ZONE_GUARD, ZONE_OVERHEAD, ZONE_SLEWS, ZONE_SPACING, ZONE_START, ZONE_STEPS)


def clock_period(rise: float, fall: float, window: float) -> float:
    """Clock period of a flip-flop bench, from the first rising edge to the measured one.

    Nodes that float inside the latches after the first edge drift for
    nanoseconds, so the clock stays low for at least CLOCK_SETTLE before the
    measured edge.
    """
    return rise + window + fall + max(window, CLOCK_SETTLE)


def clock_edge_at(rise: float, fall: float, window: float) -> float:
    """Start of the measured rising clock edge in a flip-flop transient."""
    return START + clock_period(rise, fall, window)


def edge_zone(bench: Bench, state: int, slew: int, load: int) -> tuple[float, float] | None:
    """Start and end of the fine-step zone of one flip-flop point, or None where a uniform step is cheaper.

    ngspice holds one maximum step over a transient, so the bench sets it to
    STEP_LIMIT and forces the fine step from early in the measured clock ramp
    to past the expected output edge with breakpoints ZONE_SPACING fine steps
    apart. After each breakpoint ngspice cuts the step to a tenth of the one
    before and at most doubles it, so the longest step between two
    breakpoints is about 0.53 of their spacing, and the zone costs about
    ZONE_COST points per fine step. The zone starts at ZONE_START of the clock
    ramp, while the clock is still below the nfet threshold, because the
    cell's clock buffers switch on the ramp and a zone that began only near
    the expected output edge moved CLK to Q by up to 1.2 ps.
    """
    plan, unit = bench.plan, bench.header.time_unit
    if not bench.zoned or not clocked(plan.arc):
        return None
    step = bench.steps[state, slew, load]
    x, y = plan.slews[slew], plan.loads[load]

    # The coarse step through the first clock fall moves its charge by up to
    # 3%, so the point whose charge gives the pin capacitance keeps the
    # uniform step. The charge of every other point feeds nothing.
    if step > STEP_LIMIT / 2 or plan.charge_point == (float(x), float(y)):
        return None
    delays = [lookup(plan.expected[kind], x, y) * unit for kind in ("cell_rise", "cell_fall")]
    slews = [lookup(plan.expected[kind], x, y) * unit for kind in ("rise_transition", "fall_transition")]
    rise, fall = bench.ramps()
    window = bench.windows[state, slew, load]
    edge = clock_edge_at(rise[slew], fall[slew], window)
    margin = ZONE_SLEWS * max(slews) + ZONE_DELAY * max(abs(delay) for delay in delays) + ZONE_STEPS * step
    middle = bench.header.thresholds.input_rise * rise[slew]
    start = edge + ZONE_START * rise[slew]
    stop = min(edge + middle + max(delays) + margin, edge + rise[slew] + window)

    # Kept only where it saves enough points over the uniform step
    length = edge + rise[slew] + window
    if ZONE_COST * (stop - start) / step + ZONE_OVERHEAD > ZONE_GAIN * length / step:
        return None
    return start, stop


def data_alters(pins: list[str], before: str, after: str) -> str:
    """Control lines that toggle the state's data pin and hold every other one."""
    lines = []
    for pin in pins:
        source = f"@vdata_{pin.lower()}[pwl]"
        lines += [
            f"            if toggle_{pin.lower()}[ist] > 0",
            f"              alter {source} = [ 0 {before} $&toggle {before} $&toggled {after} ]",
            "            else",
            f"              let level = state_{pin.lower()}[ist] * vnow",
            f"              alter {source} = [ 0 $&level $&toggle $&level $&toggled $&level ]",
            "            end",
        ]
    return "\n".join(lines)


INSTANCE = "xdut"
FOLDERS  = ("q_rise", "q_fall")    # one deck a stored level, in the order of the transients


def stored_level(bench: Bench, state: int, number: int) -> int:
    """Level that the output holds from the DC solution to the measured clock edge of transient number."""
    return 0 if output_edge(bench.plan.arc.side_states[state], EDGES[number]) == "rise" else 1


def latch_nodes(bench: Bench) -> StorageNodes:
    return storage_nodes(bench.netlist, bench.plan.cell, bench.plan.arc.output_pin)


def transient_stop(bench: Bench, sweep: int, state: int, number: int, slew: int, load: int) -> float:
    """Stop of one transient, clear of the step grid that follows its last breakpoint as ngspice sees it."""
    rise, fall = bench.ramps()
    edge_window, edge_step = bench.edge_sizing()
    ramp, down = decks.printed(rise[slew]), decks.printed(fall[slew])
    window = decks.printed(bench.windows[state, slew, load])
    period = decks.printed(clock_period(rise[slew], fall[slew], bench.windows[state, slew, load]))
    toggle = decks.printed(START + ramp + window)
    corners = [START + cycle * period + offset for cycle in (0, 1)
               for offset in (0.0, ramp, ramp + window, ramp + window + down)]
    corners += [toggle, decks.printed(toggle + DATA_STEP)]
    zone = edge_zone(bench, state, slew, load)
    step = edge_step[sweep, state, number, slew, load]
    if zone is not None:
        corners += zone_corners(zone, ZONE_SPACING * bench.steps[state, slew, load])
        step = STEP_LIMIT
    end = START + period + ramp + edge_window[sweep, state, number, slew, load] + TAIL
    return decks.stop_past(corners, end, decks.printed(step))


def render_level(bench: Bench, number: int, nodes: StorageNodes):
    """Deck of the transients of one stored level, one a point."""
    rise, fall = bench.ramps()
    order = deck_order(bench)
    edge_step = bench.edge_sizing()[1]

    # The clock period and the fine-step zone keep the shared window and step,
    # so a flip-flop is clocked as before and only each transient's end and
    # step outside a zone follow its own edge
    zones = [edge_zone(bench, s, i, j) for _, s, i, j in order]
    spacing = [ZONE_SPACING * bench.steps[s, i, j] for _, s, i, j in order]
    vectors = [
        ("windows", [bench.windows[s, i, j] for _, s, i, j in order]),
        ("periods", [clock_period(rise[i], fall[i], bench.windows[s, i, j]) for _, s, i, j in order]),
        ("zone_from", [zone[0] if zone else 1.0 for zone in zones]),
        ("zone_spacing", spacing),
        ("zone_count", [zone_count(zone, gap) if zone else 1 for zone, gap in zip(zones, spacing)]),
        ("steps", [edge_step[v, s, number, i, j] for v, s, i, j in order]),
        ("limits", [STEP_LIMIT if zone else edge_step[v, s, number, i, j] for zone, (v, s, i, j) in zip(zones, order)]),
        ("stops", [transient_stop(bench, v, s, number, i, j) if bench.wanted[s, i, j] else 0.0
                   for v, s, i, j in order]),
    ]

    # Every state of a deck stores the same output level
    stored = {stored_level(bench, s, number) for s in range(bench.shape[0])}
    if len(stored) != 1:
        raise CharacteriseError(f"{bench.plan.cell} {bench.plan.name}: side states store different levels")
    level = stored.pop()
    data_pins = deck_pins(bench.plan.arc)[1]
    before, after = ("0", "$&vnow") if EDGES[number] == "rise" else ("$&vnow", "0")
    saved = " ".join([f"v({net(bench.plan.arc.related_pin)})", f"v({net(bench.plan.arc.output_pin)})", "i(vtherm)",
                      "i(vin)"] + [f"v({path})" for path in nodes.paths(INSTANCE)])
    values = dict(
        data_step=decks.spice_number(DATA_STEP),
        data_sources="\n".join(f"vdata_{pin.lower()} {net(pin)} 0 pwl(0 0 1n 0 2n 0)" for pin in data_pins),
        data_alters=data_alters(data_pins, before, after),
        nodeset=nodes.start(INSTANCE, level, bench.corner.vdd), saved=saved,
    )
    folder = bench.folder / FOLDERS[number]
    folder.mkdir(parents=True, exist_ok=True)
    return render_arc_deck(replace(bench, folder=folder), "sequential", vectors, values, own_stops=True)


def render(bench: Bench) -> list:
    """One deck a stored level, because a nodeset is a netlist line."""
    nodes = latch_nodes(bench)
    return [render_level(bench, number, nodes) for number in range(len(EDGES))]


def edge_timing(bench: Bench, number: int, state: int, slew: int, load: int):
    """The second rising clock edge, after the first set the opposite level; the clock fall before it gives the
    fall capacitance."""
    rise, fall = bench.ramps()
    window = bench.windows[state, slew, load]
    start = clock_edge_at(rise[slew], fall[slew], window)
    stop = start + rise[slew] + bench.window(state, number, slew, load)
    charge_window = (start, stop) if number == 0 else (START + rise[slew] + window, start)
    return "rise", start, stop, charge_window


def check_zones(bench: Bench, number: int, time, v_out, vdd: float, out_edge: str, start: float, stop: float,
                state: int, slew: int, load: int) -> None:
    zone = edge_zone(bench, state, slew, load)
    if zone is not None:
        guard = ZONE_GUARD * ZONE_SPACING * bench.steps[state, slew, load]
        check_zone(time, v_out, vdd, bench.header.thresholds, out_edge, start, stop, zone, guard)


def check_start_levels(plots, bench: Bench, state: int, vdd: float, where: str) -> None:
    """Q and both storage nodes at the rails of the stored level before the first clock edge."""
    nodes = latch_nodes(bench)
    output = f"v({net(bench.plan.arc.output_pin)})"
    for number, plot in enumerate(plots):
        level = stored_level(bench, state, number)
        wanted = [(output, level * vdd)] + [(f"v({path})", volts) for path, (_, volts)
                                            in zip(nodes.paths(INSTANCE), nodes.levels(level, vdd))]
        check_start(plot, wanted, vdd, f"{where} transient {number + 1}")


def measure(raw, bench: Bench, state: int, slew: int, load: int, vdd: float) -> PointResult:
    return measure_edges(raw, bench, state, slew, load, vdd, edge_timing, check_zones, check_start_levels)
