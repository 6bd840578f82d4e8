# ---------------------------------------------------------------------------
# bench.py    arc plan, bench record and shared deck frame
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import decks
from ..arcs import EDGE_TYPES, THREE_STATE_TYPES, Arc, SideState
from ..corners import Corner
from ..liberty.read import Header
from ..measure import SETTLE_BAND, MeasureError, crossings, levels, measure_edge, settled
from ..rawfile import read_raw
from ..table import Table, lookup
from .settings import EDGES, START, TAIL, WINDOW_DELAY, WINDOW_MIN, WINDOW_SLEW, time_step


class CharacteriseError(Exception):
    pass


@dataclass
class ArcPlan:
    cell:    str
    arc:     Arc
    slews:   np.ndarray         # library time units
    loads:   np.ndarray         # library capacitance units
    expected: dict[str, Table]  # shipped tables that size the windows
    load_offset: float = 0.0    # written capacitance of the output pin, part of every load index value
    charge_point: tuple[float, float] | None = None   # (slew, load) whose charge gives the related pin's capacitance

    @property
    def name(self) -> str:
        return arc_name(self.arc)

    def deck_loads(self, unit: float, offset: float | None = None, where: str = "") -> np.ndarray:
        """Load capacitors of the deck in farads: the index less the output pin's own capacitance."""
        offset = self.load_offset if offset is None else offset
        if not (math.isfinite(offset) and offset >= 0):
            raise CharacteriseError(f"{self.cell}: output capacitance {offset!r} is not a capacitance")
        loads = np.asarray(self.loads, dtype=float) - offset
        if np.any(loads < 0):
            raise CharacteriseError(f"{self.cell} {self.name}{where}: load index {float(np.min(self.loads)):g} is "
                                    f"below the output's own capacitance {offset:g}, so the deck load would be "
                                    "negative")
        return loads * unit


@dataclass
class ArcResult:
    plan:      ArcPlan
    # [state, input edge, slew, load], seconds and coulombs
    delay:      np.ndarray
    transition: np.ndarray
    charge:     np.ndarray
    holes:      list[str] = field(default_factory=list)
    from_cache: bool = False
    runs:       int = 0
    seconds:    float = 0.0     # wall time of the arc's ngspice runs and measurement, summed over decks
    simulated:  int = 0         # [slew, load] points run in ngspice, not read from the cache


def arc_name(arc: Arc) -> str:
    return f"{arc.related_pin}_{arc.output_pin}_{arc.timing_sense}"


def edges_per_point(arc: Arc) -> int:
    """Transients of one side state at one point: both input edges, or the one edge of a three-state arc."""
    return 1 if arc.timing_type in THREE_STATE_TYPES else 2


def output_edge(state: SideState, input_edge: str) -> str:
    if state.sense == "positive":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def per_edge(arc: Arc) -> bool:
    """Whether an arc's bench sizes each transient on its own output edge; three-state benches share one window."""
    return arc.timing_type not in THREE_STATE_TYPES


def clocked(arc: Arc) -> bool:
    return arc.timing_type in EDGE_TYPES


# ---------------------------------------------------------------------------
# Nets and ports
# ---------------------------------------------------------------------------

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
    for line in netlist.read_text().splitlines():
        match = pattern.match(line)
        if match and match.group(1) == cell:
            return match.group(2).split()
    raise CharacteriseError(f"{netlist}: no .subckt {cell}")


def subckt_lines(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of one subcircuit, continuation lines joined; a missing one is an error."""
    if not netlist.is_file():
        raise CharacteriseError(f"netlist missing: {netlist}")
    ports, lines, inside = None, [], False
    for raw in netlist.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            elif inside and ports is not None:
                ports += line[1:].split()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append(line)
    raise CharacteriseError(f"{netlist}: no complete .subckt {cell}")


def cell_netlist(netlists: Path, cell: str) -> Path:
    """Extracted netlist of a cell; a missing one is an error."""
    netlist = (Path(netlists) / f"{cell}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"netlist missing: {netlist}")
    return netlist


SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def net(pin: str) -> str:
    return SUPPLY_NETS.get(pin, "n_" + pin.lower())


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

@dataclass
class Bench:
    plan:     ArcPlan
    corner:   Corner
    header:   Header
    netlist:  Path
    model:    Path
    folder:   Path
    windows:  np.ndarray   # [state, slew, load], s
    steps:    np.ndarray   # [state, slew, load], s
    wanted:   np.ndarray   # [state, slew, load], bool
    supplies: tuple[float, ...] = ()    # swept in one deck; empty means the corner's own
    temps:    tuple[float, ...] = ()    # swept outside the supplies; empty means the corner's own
    offsets:  tuple[float, ...] = ()    # output pin capacitance of each sweep; empty means the plan's
    zoned:    bool = True               # flip-flop benches step finely only around the expected edge
    # [sweep, state, input edge, slew, load], s; None runs both edges of every sweep on windows and steps
    edge_windows: np.ndarray | None = None
    edge_steps:   np.ndarray | None = None
    # [sweep, state, input edge, slew, load], s; step of each transient's own output edge outside a gate zone,
    # None keeps the fine step over every gate transient
    own_steps:    np.ndarray | None = None

    @property
    def shape(self) -> tuple[int, int, int]:
        return self.windows.shape

    @property
    def temperatures(self) -> tuple[float, ...]:
        return self.temps or (self.corner.temp,)

    @property
    def sweeps(self) -> int:
        return len(self.temperatures) * len(self.swept)

    def sweep(self, number: int) -> tuple[float, float]:
        """Temperature and supply of one sweep, temperature outermost as in the deck."""
        return self.temperatures[number // len(self.swept)], self.swept[number % len(self.swept)]

    def at(self, number: int) -> "Bench":
        """The bench as its measurement sees one sweep, with that sweep's temperature, windows and steps."""
        temp, vdd = self.sweep(number)
        if self.sweeps == 1:
            return self if temp == self.corner.temp else replace(self, corner=replace(self.corner, temp=temp))
        windows, steps = self.edge_sizing()
        own = None if self.own_steps is None else self.own_steps[number:number + 1]
        return replace(self, corner=replace(self.corner, temp=temp), temps=(temp,), supplies=(vdd,),
                       offsets=self.offsets[number:number + 1], edge_windows=windows[number:number + 1],
                       edge_steps=steps[number:number + 1], own_steps=own)

    def edge_sizing(self) -> tuple[np.ndarray, np.ndarray]:
        """Window and step of every transient, [sweep, state, input edge, slew, load]."""
        nstates, nslews, nloads = self.shape
        shape = (self.sweeps, nstates, 2, nslews, nloads)
        if self.edge_windows is None and self.edge_steps is None:
            return (np.broadcast_to(self.windows[None, :, None], shape),
                    np.broadcast_to(self.steps[None, :, None], shape))
        for name in ("edge_windows", "edge_steps"):
            found = getattr(self, name)
            if found is None or found.shape != shape:
                raise CharacteriseError(f"{self.plan.cell} {self.plan.name}: {name} has shape "
                                        f"{None if found is None else found.shape}, not {shape}")
        return self.edge_windows, self.edge_steps

    def window(self, state: int, edge: int, slew: int, load: int) -> float:
        """Window of one transient of the first sweep (edge 0 is the input rise)."""
        return float(self.edge_sizing()[0][0, state, edge, slew, load])

    @property
    def transients(self) -> int:
        return edges_per_point(self.plan.arc) * self.sweeps * int(np.count_nonzero(self.wanted))

    @property
    def load_offset(self) -> float:
        return self.plan.load_offset

    @property
    def swept(self) -> tuple[float, ...]:
        return self.supplies or (self.corner.vdd,)

    def deck_loads(self) -> np.ndarray:
        """Load capacitors of every sweep in farads, [sweep, load]."""
        offsets = self.offsets or (self.plan.load_offset,) * self.sweeps
        if len(offsets) != self.sweeps:
            raise CharacteriseError(f"{self.plan.cell} {self.plan.name}: {len(offsets)} output capacitances "
                                    f"for {self.sweeps} sweeps")
        unit = self.header.capacitance_unit
        rows = []
        for number, offset in enumerate(offsets):
            temp, vdd = self.sweep(number)
            rows.append(self.plan.deck_loads(unit, offset, f" at {temp:g} C {vdd:.3f} V"))
        return np.stack(rows)

    def flat(self, state: int, slew: int, load: int, sweep: int = 0) -> int:
        nstates, nslews, nloads = self.shape
        return ((sweep * nstates + state) * nloads + load) * nslews + slew

    def ramps(self) -> tuple[np.ndarray, np.ndarray]:
        """0 to 100% ramp lengths in seconds for the input rise and fall."""
        thresholds = self.header.thresholds
        seconds = self.plan.slews * self.header.time_unit * thresholds.derate
        rise = seconds / (thresholds.slew_upper_rise - thresholds.slew_lower_rise)
        fall = seconds / (thresholds.slew_upper_fall - thresholds.slew_lower_fall)
        return rise, fall


def expected_windows(plan: ArcPlan, header: Header, nstates: int) -> tuple[np.ndarray, np.ndarray]:
    """Settling window after each ramp and maximum step, from the shipped tables."""
    windows = np.zeros((nstates, len(plan.slews), len(plan.loads)))
    steps = np.zeros_like(windows)
    unit = header.time_unit
    for i, slew in enumerate(plan.slews):
        for j, load in enumerate(plan.loads):
            delay = max(lookup(plan.expected[kind], slew, load) for kind in ("cell_rise", "cell_fall")) * unit
            slews = [lookup(plan.expected[kind], slew, load) * unit for kind in ("rise_transition", "fall_transition")]
            windows[:, i, j] = max(WINDOW_MIN, WINDOW_DELAY * max(delay, 0.0) + WINDOW_SLEW * max(slews))
            steps[:, i, j] = time_step(min(slews))
    return windows, steps


def edge_windows(plan: ArcPlan, header: Header) -> tuple[np.ndarray, np.ndarray]:
    """Window and step of each state's input rise and fall, [state, input edge, slew, load].

    Each window is sized by the shipped delay and slew of the output edge its
    transient gives, so a slow rise no longer stretches the fast fall's
    transient. Both transients of a point keep the step of the faster output
    edge, because the internal stages of a cell switch as fast as its fast
    edge on either output edge. A step taken from the slow edge alone moved
    mux2i_1 S to Y cell_rise at tt_025C_1v80 (0.01 ns, 9.6 fF) by 1.3 ps from a
    0.05 ps reference, against 0.19 ps with the faster edge's step.
    """
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if kind not in plan.expected:
            raise CharacteriseError(f"{plan.cell} {plan.name}: no shipped {kind} table to size the windows")
    states = plan.arc.side_states
    windows = np.zeros((len(states), 2, len(plan.slews), len(plan.loads)))
    steps = np.zeros_like(windows)
    unit = header.time_unit
    for s, state in enumerate(states):
        for e, input_edge in enumerate(EDGES):
            out = output_edge(state, input_edge)
            for i, slew in enumerate(plan.slews):
                for j, load in enumerate(plan.loads):
                    delay = lookup(plan.expected[f"cell_{out}"], slew, load) * unit
                    settle = lookup(plan.expected[f"{out}_transition"], slew, load) * unit
                    windows[s, e, i, j] = max(WINDOW_MIN, WINDOW_DELAY * max(delay, 0.0) + WINDOW_SLEW * settle)
    for i, slew in enumerate(plan.slews):
        for j, load in enumerate(plan.loads):
            fastest = min(lookup(plan.expected[kind], slew, load) for kind in ("rise_transition", "fall_transition"))
            steps[:, :, i, j] = time_step(fastest * unit)
    return windows, steps


def own_steps(plan: ArcPlan, header: Header) -> np.ndarray:
    """Step of the output edge each transient gives, [state, input edge, slew, load]."""
    for kind in ("rise_transition", "fall_transition"):
        if kind not in plan.expected:
            raise CharacteriseError(f"{plan.cell} {plan.name}: no shipped {kind} table to size the steps")
    states = plan.arc.side_states
    steps = np.zeros((len(states), 2, len(plan.slews), len(plan.loads)))
    for s, state in enumerate(states):
        for e, input_edge in enumerate(EDGES):
            table = plan.expected[f"{output_edge(state, input_edge)}_transition"]
            for i, slew in enumerate(plan.slews):
                for j, load in enumerate(plan.loads):
                    steps[s, e, i, j] = time_step(lookup(table, slew, load) * header.time_unit)
    return steps


# ---------------------------------------------------------------------------
# Fine-step zone pulse
# ---------------------------------------------------------------------------

def zone_count(zone: tuple[float, float], gap: float) -> int:
    """Periods of a zone's pulse source, each of three corners a gap apart and a gap to the next."""
    return math.ceil((zone[1] - zone[0]) / (4 * gap))


def zone_corners(zone: tuple[float, float], gap: float) -> list[float]:
    """Breakpoints of a zone's pulse source, from the six-digit values that the deck hands to ngspice."""
    start, spacing, period = decks.printed(zone[0]), decks.printed(gap), decks.printed(4 * gap)
    return [start + cycle * period + offset * spacing for cycle in range(zone_count(zone, gap)) for offset in range(4)]


# ---------------------------------------------------------------------------
# Deck frame
# ---------------------------------------------------------------------------

def deck_pins(arc: Arc) -> tuple[list[str], list[str]]:
    """Held side pins, driven by DC sources, and toggled data pins of a flip-flop, driven by PWL sources."""
    data_pins = sorted({state.toggled for state in arc.side_states if state.toggled})
    held = sorted({pin for state in arc.side_states for pin in state.assignment} - set(data_pins))
    return held, data_pins


def deck_order(bench: Bench) -> list[tuple[int, int, int, int]]:
    """(sweep, state, slew, load) of every point in the deck's loop order: temperature, supply, state, load, slew."""
    nstates, nslews, nloads = bench.shape
    return [(v, s, i, j) for v in range(bench.sweeps) for s in range(nstates) for j in range(nloads)
            for i in range(nslews)]


def render_arc_deck(bench: Bench, template: str, kind_vectors: list, kind_values: dict,
                    own_stops: bool = False) -> Path:
    """Deck of a gate or flip-flop bench, with the vectors and values of its kind.

    A kind with own_stops hands every transient's stop to the deck, which then
    needs neither the windows nor the tail.
    """
    plan = bench.plan
    arc = plan.arc
    ports = subckt_ports(bench.netlist, plan.cell)
    rise, fall = bench.ramps()
    nstates, nslews, nloads = bench.shape
    held, data_pins = deck_pins(arc)
    order = deck_order(bench)
    edge_window, edge_step = bench.edge_sizing()
    wanted = [1 if bench.wanted[s, i, j] else 0 for _, s, i, j in order]

    side_sources = "\n".join(f"vside_{pin.lower()} {net(pin)} 0 0" for pin in held)
    vectors = [
        ("temps", list(bench.temperatures)), ("supplies", list(bench.swept)),
        ("loads", bench.deck_loads().ravel()), ("rises", rise), ("falls", fall), ("wanted", wanted),
    ]
    for e, edge in enumerate(EDGES):
        if not own_stops:
            vectors.append((f"{edge}_windows", [edge_window[v, s, e, i, j] for v, s, i, j in order]))
        vectors.append((f"{edge}_steps", [edge_step[v, s, e, i, j] for v, s, i, j in order]))
    vectors += kind_vectors
    vectors += [(f"state_{pin.lower()}", [state.assignment.get(pin, 0) for state in arc.side_states])
                for pin in held + data_pins]
    vectors += [(f"toggle_{pin.lower()}", [int(state.toggled == pin) for state in arc.side_states])
                for pin in data_pins]
    side_alters = "\n".join(
        f"      let level = state_{pin.lower()}[ist] * vnow\n      alter vside_{pin.lower()} dc = $&level"
        for pin in held)
    saved = f"v({net(arc.related_pin)}) v({net(arc.output_pin)}) i(vtherm) i(vin)"

    values = dict(
        title=f"scaling-audit arc bench {plan.cell} {plan.name} {bench.corner.name}",
        model_library=bench.model, section=bench.corner.process, netlist=bench.netlist,
        vdd=decks.spice_number(bench.corner.vdd),
        related_net=net(arc.related_pin), side_sources=side_sources,
        ports=" ".join(net(port) for port in ports), cell=plan.cell, output_net=net(arc.output_pin),
        vectors="\n".join(decks.vector_lines(name, data) for name, data in vectors),
        side_alters=side_alters,
        start=decks.spice_number(START), ntemps=len(bench.temperatures), nsupplies=len(bench.swept),
        nstates=nstates, nloads=nloads, nslews=nslews, saved=saved,
    )
    if not own_stops:
        values["tail"] = decks.spice_number(TAIL)
    values.update(kind_values)
    return decks.write_deck(bench.folder, template, values)


# ---------------------------------------------------------------------------
# Measurement of one point
# ---------------------------------------------------------------------------

@dataclass
class PointResult:
    delay:      tuple[float, float]   # input rise, input fall
    transition: tuple[float, float]
    charge:     tuple[float, float]


class UnsettledError(MeasureError):
    pass


class ZoneError(MeasureError):
    pass


class StartError(MeasureError):
    pass


def check_start(plot, wanted: list[tuple[str, float]], vdd: float, where: str) -> None:
    """Every named node starts within SETTLE_BAND of the supply of its wanted level.

    A flip-flop's DC solution lands on the latch's metastable point where its
    storage nodes are not steered, so a node away from its rail is a failed
    start, never a value.
    """
    if not vdd > 0:
        raise MeasureError(f"{where}: supply {vdd} V is not positive")
    for name, volts in wanted:
        try:
            trace = np.real(plot[name])
        except KeyError:
            raise MeasureError(f"{where}: vector {name} missing") from None
        if len(trace) == 0 or not np.isfinite(trace[0]):
            raise MeasureError(f"{where}: vector {name} has no first value")
        if abs(float(trace[0]) - volts) > SETTLE_BAND * vdd:
            raise StartError(f"{where}: {name} starts at {float(trace[0]):.4f} V, not within "
                             f"{100 * SETTLE_BAND:g}% of {volts:.4f} V")


def check_zone(time, v_out, vdd: float, thresholds, out_edge: str, start: float, stop: float,
               zone: tuple[float, float], guard: float) -> None:
    """Every output crossing of the delay and slew levels lies inside the fine-step zone, guard clear of its ends."""
    level = levels(thresholds, vdd, "rise", out_edge)
    low, high = zone[0] + guard, zone[1] - guard
    for name, volts in (("slew lower", level.lower), ("delay", level.output), ("slew upper", level.upper)):
        for at, _ in crossings(time, v_out, volts):
            if start <= at <= stop and not low <= at <= high:
                raise ZoneError(f"output crosses its {name} level at {at:.6g} s, outside the fine-step zone "
                                f"{zone[0]:.6g} s to {zone[1]:.6g} s")


def measure_edges(raw: Path, bench: Bench, state_index: int, slew_index: int, load_index: int, vdd: float,
                  timing, check_zones, check_starts=None) -> PointResult:
    """Both edges of one point, each from its own transient that starts at the DC solution.

    timing(bench, number, state, slew, load) gives the input edge, the start
    and stop of the measured edge and the window of the related pin's charge of
    transient number; check_zones(bench, number, time, output, vdd, output
    edge, start, stop, state, slew, load) refuses an output that left its
    bench's fine-step zone. check_starts(plots, bench, state, vdd, where),
    where given, refuses a transient whose stored state did not start at its
    rails.
    """
    plan = bench.plan
    arc = plan.arc
    state = arc.side_states[state_index]
    thresholds = bench.header.thresholds

    plots = read_raw(raw)
    if len(plots) != 2:
        raise MeasureError(f"{raw.name}: {len(plots)} plots, an input rise and an input fall transient were written")
    if check_starts is not None:
        check_starts(plots, bench, state_index, vdd, raw.name)

    delays, transitions, charges = [], [], []
    for number, plot in enumerate(plots):
        try:
            time = np.real(plot["time"])
            v_in = np.real(plot[f"v({net(arc.related_pin)})"])
            v_out = np.real(plot[f"v({net(arc.output_pin)})"])
            i_therm = np.real(plot["i(vtherm)"])
            i_in = np.real(plot["i(vin)"])
        except KeyError as error:
            raise MeasureError(f"{raw.name}: vector {error} missing in plot {number + 1}") from None
        decks.check_temperature(float(i_therm[0]), bench.corner.temp)

        input_edge, start, stop, charge_window = timing(bench, number, state_index, slew_index, load_index)
        if time[-1] < stop:
            raise MeasureError(f"{raw.name}: transient {number + 1} ends at {time[-1]:.4g} s before {stop:.4g} s")

        # Output at the opposite rail before the edge, and at its own after it
        out_edge = output_edge(state, EDGES[number])
        initial = 0.0 if out_edge == "rise" else vdd
        target = vdd - initial
        if not settled(time, v_out, initial, vdd, start):
            raise MeasureError(f"{raw.name}: output is at {np.interp(start, time, v_out):.3f} V before the "
                               f"{out_edge} edge, not at {initial:.3f} V")
        if settled(time, v_out, initial, vdd, stop):
            raise MeasureError(f"output does not change at the {input_edge} input edge")
        if not settled(time, v_out, target, vdd, stop):
            raise UnsettledError(f"output not within 1% of its rail {stop:.4g} s after the {input_edge} input edge")
        edge = measure_edge(time, v_in, v_out, vdd, thresholds, input_edge, out_edge, start, stop)
        check_zones(bench, number, time, v_out, vdd, out_edge, start, stop, state_index, slew_index, load_index)
        delays.append(edge.delay)
        transitions.append(edge.slew)

        # Charge into the related pin, positive for both directions
        low, high = charge_window
        inside = (time >= low) & (time <= high)
        charge = -np.trapezoid(i_in[inside], time[inside])
        charges.append(charge if number == 0 else -charge)
    return PointResult(tuple(delays), tuple(transitions), tuple(charges))
