# ---------------------------------------------------------------------------
# characterise.py    arc tables of one corner from ngspice runs
# ---------------------------------------------------------------------------

import hashlib
import math
import re
import shutil
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import cache as result_cache
from . import decks
from .arcs import EDGE_TYPES, THREE_STATE_TYPES, Arc, SideState, build_arcs, three_state_edge
from .corners import SHIPPED, Corner, bracketing, index_source, is_shipped, parse_corner
from .kit import Kit
from .liberty.read import Cell, Header, Thresholds, read_cells, read_header
from .measure import MeasureError, crossings, levels, measure_edge, settled
from .rawfile import RawFileError, read_raw
from .neighbour import seeds as neighbour_seeds
from .refine import Refined, refine_seeded
from .simulate import Progress, run_all, run_deck, slot
from .table import Table, lookup

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

EDGES          = ("rise", "fall")
START          = 50e-12     # first input edge begins here (s)
TAIL           = 5e-12      # simulated past the last window (s)
WINDOW_MIN     = 100e-12    # shortest settling time after a ramp (s)
WINDOW_DELAY   = 1.5        # window multiple of the expected delay
WINDOW_SLEW    = 3.5        # window multiple of the expected output slew
FINE_SLEW      = 40e-12     # output slews below this are resolved finer (s)
FINE_RESOLUTION   = 0.1e-12
COARSE_RESOLUTION = 0.5e-12
STEP_LIMIT     = 20e-12     # largest time step anywhere (s)
EDGE_SAMPLES   = 25         # least steps across an output slew
RERUN_FACTOR   = 2.0        # window multiple of the one re-run
DECK_TRANSIENTS = 1000      # most transients in one deck

# Code between the raw file and a stored point, part of every cache key
CODE_FILES = [Path(__file__).with_name(name) for name in
              ("rawfile.py", "measure.py", "cache.py", "characterise.py", "decks.py", "three_state.py")] + \
             [Path(__file__).resolve().parent.parent / "decks" / name for name in
              ("combinational.sp", "sequential.sp", "three_state.sp")]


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


@dataclass
class ArcTables:
    """Worst-over-state tables of one arc in library units, with the state of each entry."""
    plan:   ArcPlan
    tables: dict[str, np.ndarray]
    states: dict[str, np.ndarray]


def arc_name(arc: Arc) -> str:
    return f"{arc.related_pin}_{arc.output_pin}_{arc.timing_sense}"


def edges_per_point(arc: Arc) -> int:
    """Transients of one side state at one point: both input edges, or the one edge of a three-state arc."""
    return 1 if arc.timing_type in THREE_STATE_TYPES else 2


def output_edge(state: SideState, input_edge: str) -> str:
    if state.sense == "positive":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


# ---------------------------------------------------------------------------
# Index grids
# ---------------------------------------------------------------------------

def clipped_index(index: np.ndarray, others: list[np.ndarray]) -> np.ndarray:
    """Index clipped to the range that every other index shares."""
    low = max(float(np.min(axis)) for axis in others)
    high = min(float(np.max(axis)) for axis in others)
    if not low < high:
        raise CharacteriseError(f"bracketing indices share no range ({low:g} to {high:g})")
    points = np.unique(np.clip(np.asarray(index, dtype=float), low, high))
    if len(points) < 2:
        raise CharacteriseError("clipped index keeps fewer than two points")
    return points


def corner_library(kit: Kit, corner_name: str, cells: list[str]) -> tuple[Header, dict[str, Cell]]:
    path = kit.liberty(corner_name)
    return read_header(path), read_cells(path, [kit.cell_name(cell) for cell in cells])


def matching_timing(cell: Cell, arc: Arc):
    for timing in cell.timings:
        if (timing.output_pin == arc.output_pin and arc.related_pin in timing.related_pin.split()
                and (timing.timing_type or "combinational") == arc.timing_type
                and timing.timing_sense == arc.timing_sense and timing.when == arc.when):
            return timing
    raise CharacteriseError(f"{cell.name}: no shipped timing group for {arc_name(arc)}")


def three_state_outputs(cell: Cell) -> list[str]:
    return sorted(name for name, pin in cell.pins.items() if pin.three_state is not None)


def liberty_pin_capacitance(cell: Cell, pin: str) -> float:
    capacitance = cell.pins[pin].capacitance
    if capacitance is None or not (math.isfinite(capacitance) and capacitance >= 0):
        raise CharacteriseError(f"{cell.name}: three-state pin {pin} has no shipped capacitance")
    return capacitance


def external_loads(cell: Cell, arc: Arc, loads) -> np.ndarray:
    """Load index less the shipped capacitance of a three-state output, which the kit's index holds."""
    loads = np.asarray(loads, dtype=float)
    if arc.output_pin in three_state_outputs(cell):
        return loads - liberty_pin_capacitance(cell, arc.output_pin)
    return loads


def arc_expected(cell: Cell, arc: Arc) -> dict[str, Table]:
    """Shipped tables that size an arc's windows; a three-state pin pair takes its enable tables."""
    from . import three_state
    if three_state.is_three_state(arc):
        return three_state.expected_tables(cell, arc)
    timing = matching_timing(cell, arc)
    return {kind: timing.table(kind) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def plan_corner(kit: Kit, corner: Corner, cells: list[str], offsets: dict[str, dict[str, float]] | None = None,
                library: tuple[Header, dict[str, Cell]] | None = None) -> tuple[Header, dict[str, Cell], list[ArcPlan]]:
    """Arcs of every cell at a corner, with the index grid each table is written on.

    A three-state output's index keeps the kit's external loads: each point is
    the kit's index value less the kit's pin capacitance plus the written one
    (offsets, cell to pin to capacitance in library units).
    """
    offsets = offsets or {}
    header, shipped = library or corner_library(kit, index_source(corner), cells)
    brackets = []
    if not is_shipped(corner.name):
        brackets = [corner_library(kit, name, cells)[1] for name in bracketing(corner)]

    plans = []
    for short in cells:
        cell = shipped[kit.cell_name(short)]
        for arc in build_arcs(cell):
            expected = arc_expected(cell, arc)
            slews = expected["cell_rise"].index_1
            loads = external_loads(cell, arc, expected["cell_rise"].index_2)
            if brackets:
                others = [(bracket[cell.name], arc_expected(bracket[cell.name], arc)["cell_rise"])
                          for bracket in brackets]
                slews = clipped_index(slews, [table.index_1 for _, table in others])
                loads = clipped_index(loads, [external_loads(other, arc, table.index_2) for other, table in others])
            offset = 0.0
            if arc.output_pin in three_state_outputs(cell):
                if arc.output_pin not in offsets.get(cell.name, {}):
                    raise CharacteriseError(f"{cell.name}: three-state pin {arc.output_pin} has no written capacitance")
                offset = offsets[cell.name][arc.output_pin]
            slews, loads = np.asarray(slews), np.asarray(loads) + offset
            middle = (float(slews[len(slews) // 2]), float(loads[0]))
            plans.append(ArcPlan(cell.name, arc, slews, loads, expected, offset, middle))
    return header, shipped, plans


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
    for line in netlist.read_text().splitlines():
        match = pattern.match(line)
        if match and match.group(1) == cell:
            return match.group(2).split()
    raise CharacteriseError(f"{netlist}: no .subckt {cell}")


SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def net(pin: str) -> str:
    return SUPPLY_NETS.get(pin, "n_" + pin.lower())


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


def time_step(slew: float) -> float:
    """Largest step that resolves a threshold crossing of an output edge of this slew.

    Linear interpolation between samples h apart on an exponential edge of time
    constant tau misses its crossing by h^2 / (8 tau), and tau is about 0.72 of
    the 20 to 80% slew, so h = sqrt(8 x resolution x tau). The integration error
    of the edge itself needs EDGE_SAMPLES steps across the slew, which is the
    tighter limit on every edge slower than a few picoseconds.
    """
    resolution = FINE_RESOLUTION if slew < FINE_SLEW else COARSE_RESOLUTION
    slew = max(slew, 1e-12)
    return min(STEP_LIMIT, slew / EDGE_SAMPLES, math.sqrt(8.0 * resolution * 0.72 * slew))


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


def per_edge(arc: Arc) -> bool:
    """Whether an arc's bench sizes each transient on its own output edge; three-state benches share one window."""
    return arc.timing_type not in THREE_STATE_TYPES


DATA_STEP    = 50e-12    # 0 to 100% ramp of a toggled data pin (s)
CLOCK_SETTLE = 5e-9      # least clock low time before the measured edge (s)

# Fine-step zone of a flip-flop bench around the expected output edge
ZONE_START    = 0.2      # zone start as a fraction of the measured clock ramp
ZONE_SLEWS    = 2.0      # margin past the expected edge in output slews
ZONE_DELAY    = 0.25     # margin past the expected edge as a fraction of the delay
ZONE_STEPS    = 10       # margin past the expected edge in fine steps
ZONE_SPACING  = 1.8      # breakpoint spacing in fine steps
ZONE_COST     = 2.5      # accepted points per fine step inside the zone
ZONE_OVERHEAD = 1000     # accepted points outside the zone, estimated
ZONE_GAIN     = 0.7      # zone kept only below this share of the uniform run's points
ZONE_GUARD    = 2        # breakpoint spacings between a crossing and either end of the zone


def clocked(arc: Arc) -> bool:
    return arc.timing_type in EDGE_TYPES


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


# Fine-step zone of a gate bench over the input ramp and the cell's internal stages
GATE_ZONE_SLEWS = 2.0    # margin past the expected fast edge in its output slews
GATE_ZONE_GAIN  = 0.7    # zone kept only below this share of the uniform run's maximum steps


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


def render_bench(bench: Bench) -> Path:
    plan = bench.plan
    arc = plan.arc
    ports = subckt_ports(bench.netlist, plan.cell)
    rise, fall = bench.ramps()
    nstates, nslews, nloads = bench.shape

    # Held pins are DC sources; toggled data pins of a flip-flop are PWL sources
    data_pins = sorted({state.toggled for state in arc.side_states if state.toggled})
    held = sorted({pin for state in arc.side_states for pin in state.assignment} - set(data_pins))

    # Flat vectors in the deck's loop order: temperature, supply, state, load, slew
    order = [(v, s, i, j) for v in range(bench.sweeps) for s in range(nstates) for j in range(nloads)
             for i in range(nslews)]
    edge_window, edge_step = bench.edge_sizing()
    wanted = [1 if bench.wanted[s, i, j] else 0 for _, s, i, j in order]

    side_sources = "\n".join(f"vside_{pin.lower()} {net(pin)} 0 0" for pin in held)
    vectors = [
        ("temps", list(bench.temperatures)), ("supplies", list(bench.swept)),
        ("loads", bench.deck_loads().ravel()), ("rises", rise), ("falls", fall), ("wanted", wanted),
    ]
    for e, edge in enumerate(EDGES):
        vectors += [(f"{edge}_windows", [edge_window[v, s, e, i, j] for v, s, i, j in order]),
                    (f"{edge}_steps", [edge_step[v, s, e, i, j] for v, s, i, j in order])]

    # The clock period and the fine-step zone keep the shared window and step,
    # so a flip-flop is clocked as before and only each transient's end and
    # step outside a zone follow its own edge
    if clocked(arc):
        zones = [edge_zone(bench, s, i, j) for _, s, i, j in order]
        spacing = [ZONE_SPACING * bench.steps[s, i, j] for _, s, i, j in order]
        vectors += [
            ("windows", [bench.windows[s, i, j] for _, s, i, j in order]),
            ("periods", [clock_period(rise[i], fall[i], bench.windows[s, i, j]) for _, s, i, j in order]),
            ("zone_from", [zone[0] if zone else 1.0 for zone in zones]),
            ("zone_spacing", spacing),
            ("zone_count", [math.ceil((zone[1] - zone[0]) / (3 * gap)) if zone else 1
                            for zone, gap in zip(zones, spacing)]),
        ]
        for e, edge in enumerate(EDGES):
            vectors.append((f"{edge}_limits", [STEP_LIMIT if zone else edge_step[v, s, e, i, j]
                                               for zone, (v, s, i, j) in zip(zones, order)]))
    else:
        # Zero marks a transient without a zone, and a zero entry takes no
        # line of the deck, so a deck without zones stays as short as before
        for e, edge in enumerate(EDGES):
            zones = [gate_zone(bench, v, s, e, i, j) for v, s, i, j in order]
            spacing = [ZONE_SPACING * edge_step[v, s, e, i, j] if zone else 0.0
                       for zone, (v, s, i, j) in zip(zones, order)]
            vectors += [
                (f"{edge}_limits", [bench.own_steps[v, s, e, i, j] if zone else 0.0
                                    for zone, (v, s, i, j) in zip(zones, order)]),
                (f"{edge}_zone_from", [zone[0] if zone else 0.0 for zone in zones]),
                (f"{edge}_zone_spacing", spacing),
                (f"{edge}_zone_count", [math.ceil((zone[1] - zone[0]) / (3 * gap)) if zone else 0
                                        for zone, gap in zip(zones, spacing)]),
            ]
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
        start=decks.spice_number(START), tail=decks.spice_number(TAIL), ntemps=len(bench.temperatures),
        nsupplies=len(bench.swept),
        nstates=nstates, nloads=nloads, nslews=nslews, saved=saved,
    )
    if clocked(arc):
        values["data_step"] = decks.spice_number(DATA_STEP)
        values["data_sources"] = "\n".join(f"vdata_{pin.lower()} {net(pin)} 0 pwl(0 0 1n 0 2n 0)"
                                            for pin in data_pins)
        values["data_up"] = data_alters(data_pins, "0", "$&vnow")
        values["data_down"] = data_alters(data_pins, "$&vnow", "0")
        template = "sequential"
    else:
        template = "combinational"
    text = decks.render(decks.template(template), values)
    decks.check_control(text)
    bench.folder.mkdir(parents=True, exist_ok=True)
    deck = bench.folder / "deck.sp"
    deck.write_text(text)
    return deck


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


def measure_point(raw: Path, bench: Bench, state_index: int, slew_index: int, load_index: int,
                  vdd: float) -> PointResult:
    """Both edges of one point, each from its own transient that starts at the DC solution."""
    plan = bench.plan
    arc = plan.arc
    state = arc.side_states[state_index]
    thresholds = bench.header.thresholds

    plots = read_raw(raw)
    if len(plots) != 2:
        raise MeasureError(f"{raw.name}: {len(plots)} plots, an input rise and an input fall transient were written")

    rise, fall = bench.ramps()
    window = bench.windows[state_index, slew_index, load_index]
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

        if clocked(arc):
            # Second rising clock edge; the first set the opposite level. The
            # clock fall before it gives the fall capacitance
            input_edge = "rise"
            start = clock_edge_at(rise[slew_index], fall[slew_index], window)
            stop = start + rise[slew_index] + bench.window(state_index, number, slew_index, load_index)
            charge_window = (start, stop) if number == 0 else (START + rise[slew_index] + window, start)
        else:
            input_edge = EDGES[number]
            ramp = rise[slew_index] if input_edge == "rise" else fall[slew_index]
            start, stop = START, START + ramp + bench.window(state_index, number, slew_index, load_index)
            charge_window = (start, stop)
        if time[-1] < stop:
            raise MeasureError(f"{raw.name}: transient {number + 1} ends at {time[-1]:.4g} s before {stop:.4g} s")

        # Output at the opposite rail before the edge, and at its own after it
        out_edge = output_edge(state, EDGES[number])
        initial = 0.0 if out_edge == "rise" else vdd
        target = vdd - initial
        if not settled(time, v_out, initial, vdd, start):
            raise MeasureError(f"{raw.name}: output is at {np.interp(start, time, v_out):.3f} V before the "
                               f"{out_edge} edge, not at {initial:.3f} V")
        if not settled(time, v_out, target, vdd, stop):
            raise UnsettledError(f"output not within 1% of its rail {stop:.4g} s after the {input_edge} input edge")
        edge = measure_edge(time, v_in, v_out, vdd, thresholds, input_edge, out_edge, start, stop)
        zone = edge_zone(bench, state_index, slew_index, load_index)
        if zone is not None:
            guard = ZONE_GUARD * ZONE_SPACING * bench.steps[state_index, slew_index, load_index]
            check_zone(time, v_out, vdd, thresholds, out_edge, start, stop, zone, guard)

        # A gate's slow edge ends on its own step past the zone, so only an
        # output that moves before the zone starts leaves it
        zone = gate_zone(bench, 0, state_index, number, slew_index, load_index)
        if zone is not None:
            guard = ZONE_GUARD * ZONE_SPACING * bench.edge_sizing()[1][0, state_index, number, slew_index, load_index]
            check_zone(time, v_out, vdd, thresholds, out_edge, start, stop, (zone[0], math.inf), guard)
        delays.append(edge.delay)
        transitions.append(edge.slew)

        # Charge into the related pin, positive for both directions
        low, high = charge_window
        inside = (time >= low) & (time <= high)
        charge = -np.trapezoid(i_in[inside], time[inside])
        charges.append(charge if number == 0 else -charge)
    return PointResult(tuple(delays), tuple(transitions), tuple(charges))


# ---------------------------------------------------------------------------
# One arc at one corner
# ---------------------------------------------------------------------------

def measurement_settings(header: Header, corner: Corner) -> dict:
    thresholds = header.thresholds
    return {
        "thresholds": {name: getattr(thresholds, name) for name in Thresholds.__dataclass_fields__},
        "time_unit": header.time_unit,
        "capacitance_unit": header.capacitance_unit,
        "corner": corner.name,
    }


def bench_kind(arc: Arc):
    """Deck renderer and point measurement of an arc's bench."""
    # Imported here because three_state builds on this module
    from . import three_state
    if three_state.is_three_state(arc):
        return three_state.render_three_state, three_state.measure_three_state
    return render_bench, measure_point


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
    run = run_deck(deck, [bench.flat(s, i, j, v) for v, s, i, j in points])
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


@dataclass
class ArcTask:
    plan:     ArcPlan
    corner:   Corner
    header:   Header
    netlist:  Path
    model:    Path
    folder:   Path
    store:    result_cache.Cache | None    # None runs without the cache
    version:  str
    wanted:   np.ndarray | None = None     # [slew, load]; None runs the whole grid
    progress: Progress | None = None
    states:   tuple[int, ...] | None = None  # side states run; None runs every state
    seeds:    tuple[list[float], list[float]] | None = None   # points added to the index before refinement

    def run_states(self) -> tuple[int, ...]:
        count = len(self.plan.arc.side_states)
        if self.states is None:
            return tuple(range(count))
        states = tuple(sorted(set(self.states)))
        if not states or states[0] < 0 or states[-1] >= count:
            raise CharacteriseError(f"{self.plan.cell} {self.plan.name}: side states {self.states} "
                                    f"are not among its {count}")
        return states


def deck_parts(wanted: np.ndarray, per_point: int, limit: int = DECK_TRANSIENTS) -> list[np.ndarray]:
    """Wanted [slew, load] points cut in grid order into near-equal decks of at most limit transients."""
    wanted = np.asarray(wanted, dtype=bool)
    if per_point > limit:
        raise CharacteriseError(f"one point takes {per_point} transients, more than {limit}")
    points = np.argwhere(wanted)
    if not len(points):
        raise CharacteriseError("no point to run")
    fit = limit // per_point
    parts = []
    for chunk in np.array_split(points, math.ceil(len(points) / fit)):
        mask = np.zeros(wanted.shape, dtype=bool)
        mask[tuple(chunk.T)] = True
        parts.append(mask)
    return parts


def characterise_deck(task: ArcTask, wanted: np.ndarray, folder: Path) -> ArcResult:
    """One deck of an arc's points [slew, load], read from the cache where it holds the deck."""
    plan, corner, header = task.plan, task.corner, task.header
    nstates = len(plan.arc.side_states)
    shape = (nstates, 2, len(plan.slews), len(plan.loads))
    result = ArcResult(plan, np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan))

    windows, steps = expected_windows(plan, header, nstates)
    chosen = np.zeros(nstates, dtype=bool)
    chosen[list(task.run_states())] = True
    points = chosen[:, None, None] & np.asarray(wanted, dtype=bool)[None, :, :]
    bench = Bench(plan, corner, header, task.netlist, task.model, folder, windows, steps, points)
    if per_edge(plan.arc):
        windows, edge_steps = edge_windows(plan, header)
        bench = replace(bench, edge_windows=windows[None], edge_steps=edge_steps[None],
                        own_steps=own_steps(plan, header)[None])
    deck = bench_kind(plan.arc)[0](bench)
    key = None
    if task.store is not None:
        key = result_cache.deck_key(deck, task.version, measurement_settings(header, corner), code_files=CODE_FILES)
        stored = task.store.load(key)
        if stored is not None:
            result.delay, result.transition, result.charge = stored["delay"], stored["transition"], stored["charge"]
            result.from_cache = True
            if task.progress is not None:
                task.progress.finish(cached=True)
            return result

    with slot():
        began = time.monotonic()
        run_with_rerun(bench, [result])
        result.seconds = time.monotonic() - began
    result.simulated = int(np.count_nonzero(wanted))

    if not result.holes:
        if key is not None:
            task.store.store(key, {"delay": result.delay, "transition": result.transition, "charge": result.charge})
        shutil.rmtree(folder, ignore_errors=True)
    if task.progress is not None:
        task.progress.finish()
    return result


def characterise_arc(task: ArcTask) -> ArcResult:
    """Wanted points of an arc in decks of at most DECK_TRANSIENTS transients, run side by side."""
    plan = task.plan
    nstates = len(plan.arc.side_states)
    shape = (nstates, 2, len(plan.slews), len(plan.loads))
    result = ArcResult(plan, np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan))

    wanted = np.ones((len(plan.slews), len(plan.loads)), dtype=bool)
    if task.wanted is not None:
        wanted = np.asarray(task.wanted, dtype=bool)
    parts = deck_parts(wanted, len(task.run_states()) * edges_per_point(plan.arc))
    if task.progress is not None:
        task.progress.plan(len(parts))
    if len(parts) == 1:
        found = [characterise_deck(task, parts[0], task.folder)]
    else:
        # Inside a run_all these decks share its slots; called alone they run one at a time
        found = run_all(list(enumerate(parts)),
                        lambda part: characterise_deck(task, part[1], task.folder / f"deck_{part[0]}"), workers=1)

    for mask, part in zip(parts, found):
        for name in ("delay", "transition", "charge"):
            merged = getattr(result, name)
            merged[:, :, mask] = getattr(part, name)[:, :, mask]
        result.holes += part.holes
        result.runs += part.runs
        result.seconds += part.seconds
        result.simulated += part.simulated
    result.from_cache = all(part.from_cache for part in found)
    if not result.holes:
        shutil.rmtree(task.folder, ignore_errors=True)
    return result


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

TABLE_EDGE = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}


def state_inputs(arc: Arc, edge: str) -> list[tuple[int, str]]:
    """Side states that give an output edge, each with the input edge that gives it."""
    edges = EDGES
    if arc.timing_type in THREE_STATE_TYPES:
        # An enable or disable arc holds only its own edge of the related pin
        edges = (three_state_edge(arc),)
    found = []
    for s, state in enumerate(arc.side_states):
        input_edge = next((e for e in edges if output_edge(state, e) == edge), None)
        if input_edge is not None:
            found.append((s, input_edge))
    return found


def prunable(arc: Arc) -> bool:
    """Whether some side state gives no output edge alone, so that it may be slowest nowhere."""
    alone = set()
    for edge in EDGES:
        givers = state_inputs(arc, edge)
        if len(givers) == 1:
            alone.add(givers[0][0])
    return any(state not in alone for state in range(len(arc.side_states)))


def worst_tables(result: ArcResult, header: Header, wanted: np.ndarray | None = None,
                 run: tuple[int, ...] | None = None) -> ArcTables:
    """Each entry the largest over the side states run (all by default), delay and slew apart, in library time units.

    Points outside wanted stay NaN; a hole inside it is an error.
    """
    plan = result.plan
    tables, chosen = {}, {}
    for kind, edge in TABLE_EDGE.items():
        source = result.delay if kind.startswith("cell_") else result.transition
        members, rows = [], []
        for s, input_edge in state_inputs(plan.arc, edge):
            if run is None or s in run:
                members.append(s)
                rows.append(source[s, EDGES.index(input_edge)])
        if not rows:
            raise CharacteriseError(f"{plan.cell} {plan.name}: no side state gives {kind}")
        stack = np.stack(rows)
        inside = np.ones(stack.shape[1:], dtype=bool) if wanted is None else np.asarray(wanted, dtype=bool)
        if not np.all(np.isfinite(stack[:, inside])):
            raise CharacteriseError(f"{plan.cell} {plan.name}: {kind} has holes")
        index = np.argmax(np.where(np.isfinite(stack), stack, -np.inf), axis=0)
        values = np.take_along_axis(stack, index[None], axis=0)[0] / header.time_unit
        tables[kind] = np.where(inside, values, np.nan)
        chosen[kind] = np.asarray(members)[index]
    return ArcTables(plan, tables, chosen)


def largest(values: np.ndarray) -> float:
    """Largest finite value, NaN where an arc measures no such edge (a three-state arc's other edge)."""
    finite = values[np.isfinite(values)]
    return float(np.max(finite)) if finite.size else math.nan


def point_values(result: ArcResult, header: Header, wanted: np.ndarray, run: tuple[int, ...] | None = None) -> dict:
    """Worst-state values of every wanted point over the states run, keyed by (slew, load) in library units."""
    tables = worst_tables(result, header, wanted, run)
    charge = result.charge
    points = {}
    for i, slew in enumerate(result.plan.slews):
        for j, load in enumerate(result.plan.loads):
            if not wanted[i, j]:
                continue
            values = {kind: float(tables.tables[kind][i, j]) for kind in TABLE_EDGE}
            values.update({f"{kind}_state": int(tables.states[kind][i, j]) for kind in TABLE_EDGE})
            values["charge_rise"] = largest(charge[:, 0, i, j])
            values["charge_fall"] = largest(charge[:, 1, i, j])
            points[(float(slew), float(load))] = values
    return points


def pin_capacitance(outcomes: list, pin: str, vdd: float, header: Header) -> tuple[float, float]:
    """Rise and fall capacitance of an input, charge over swing at the middle kit slew and least load.

    A three-state arc measures one edge of its related pin, so each edge is
    taken from the arcs that ran it.
    """
    rise, fall, related = [], [], False
    for outcome in outcomes:
        plan = outcome.plan
        if plan.arc.related_pin != pin:
            continue
        related = True
        point = plan.charge_point or (float(plan.slews[len(plan.slews) // 2]), float(plan.loads[0]))
        values = outcome.known.get(point)
        if values is None:
            raise CharacteriseError(f"{plan.cell} pin {pin}: no capacitance run at slew {point[0]:g}, load {point[1]:g}")
        rise += [values["charge_rise"]] if np.isfinite(values["charge_rise"]) else []
        fall += [values["charge_fall"]] if np.isfinite(values["charge_fall"]) else []
    if not related:
        raise CharacteriseError(f"pin {pin} is the related pin of no arc")
    if not (rise and fall):
        raise CharacteriseError(f"pin {pin}: no arc measured its {'rise' if not rise else 'fall'} charge")
    return max(rise) / vdd / header.capacitance_unit, max(fall) / vdd / header.capacitance_unit


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

@dataclass
class ArcOutcome:
    plan:       ArcPlan
    refined:    Refined | None = None
    holes:      list[str] = field(default_factory=list)
    runs:       int = 0
    cached:     int = 0
    seconds:    float = 0.0
    edge_runs:  int = 0
    states:     tuple[int, ...] | None = None    # side states of refinement and check points; None is every state

    @property
    def known(self) -> dict:
        return {} if self.refined is None else self.refined.known


class HolesError(Exception):
    pass


def slowest_states(values: dict) -> tuple[int, ...]:
    """Side states that give some point's largest delay or slew of either edge (point_values entries)."""
    found = set()
    for entry in values.values():
        for kind in TABLE_EDGE:
            if math.isfinite(entry[kind]):
                found.add(entry[f"{kind}_state"])
    if not found:
        raise CharacteriseError("no measured point names a slowest side state")
    return tuple(sorted(found))


def refine_arc(task: ArcTask) -> ArcOutcome:
    """Characterise one arc on its kit index over every side state, and refine every axis on the slowest.

    Refinement and check points run only on the side states that are slowest
    at some kit grid point, for delay or slew of either edge. A pruned state
    can still be the slowest inside an interval where its curve crosses the
    leader's and crosses back before the next grid point; the entries refined
    there are then low by that gap, and only the unseen-point gate, which runs
    every state, sees it.
    """
    outcome = ArcOutcome(task.plan)
    plan = task.plan
    rounds = 0

    def measure(points, states=None):
        nonlocal rounds
        rounds += 1
        slews = np.array(sorted({s for s, _ in points}))
        loads = np.array(sorted({l for _, l in points}))
        wanted = np.zeros((len(slews), len(loads)), dtype=bool)
        for slew, load in points:
            wanted[np.searchsorted(slews, slew), np.searchsorted(loads, load)] = True
        sub = replace(task, plan=replace(plan, slews=slews, loads=loads), wanted=wanted,
                      folder=task.folder / f"round_{rounds}", states=states)
        result = characterise_arc(sub)
        outcome.runs += result.runs
        outcome.cached += int(result.from_cache)
        outcome.seconds += result.seconds
        outcome.edge_runs += result.simulated * len(sub.run_states()) * edges_per_point(plan.arc)
        if result.holes:
            outcome.holes += result.holes
            raise HolesError(result.holes[0])
        return point_values(result, task.header, wanted, sub.run_states())

    try:
        kit_grid = {}
        if prunable(plan.arc):
            kit_grid = measure([(float(s), float(l)) for s in plan.slews for l in plan.loads])
            outcome.states = slowest_states(kit_grid)

        def refinement(points):
            found = {point: kit_grid[point] for point in points if point in kit_grid}
            rest = [point for point in points if point not in kit_grid]
            if rest:
                found.update(measure(rest, outcome.states))
            return found

        outcome.refined = refine_seeded(plan.slews, plan.loads, refinement, task.header.time_unit, task.seeds)
    except HolesError:
        outcome.refined = None
    return outcome


@dataclass
class CornerResult:
    corner:   Corner
    header:   Header
    library:  dict[str, Cell]
    outcomes: list[ArcOutcome]
    # Pins with no delay arc: cell -> pin -> (rise, fall) in library units
    capacitances: dict[str, dict[str, tuple[float, float]]] = field(default_factory=dict)
    # Three-state outputs with the driver off: cell -> pin -> capacitance in library units
    outputs: dict[str, dict[str, float]] = field(default_factory=dict)

    @property
    def holes(self) -> list[str]:
        return [hole for outcome in self.outcomes for hole in outcome.holes]


def arc_tasks(kit: Kit, corner: Corner, plans: list[ArcPlan], header: Header, netlists: Path, build: Path,
              use_cache: bool = True) -> list[ArcTask]:
    model = kit.model_library()
    store = result_cache.Cache(build / "cache") if use_cache else None
    version = result_cache.ngspice_version()
    progress = Progress(f"{corner.name} arc decks")
    tasks = []
    for plan in plans:
        netlist = (netlists / f"{plan.cell}.spice").resolve()
        if not netlist.is_file():
            raise CharacteriseError(f"netlist missing: {netlist}")
        folder = build / "runs" / corner.name / f"{plan.cell}__{plan.name}"
        tasks.append(ArcTask(plan, corner, header, netlist, model, folder, store, version, progress=progress))
    return tasks


def output_capacitances(kit: Kit, corner: Corner, header: Header, library: dict[str, Cell], netlists: Path,
                        build: Path, workers: int | None = None) -> dict[str, dict[str, float]]:
    """Capacitance of every three-state output with its driver off, cell to pin, in library units."""
    from . import three_state
    cells = [cell for cell in library.values() if three_state_outputs(cell)]

    def bench(cell):
        netlist = (netlists / f"{cell.name}.spice").resolve()
        if not netlist.is_file():
            raise CharacteriseError(f"netlist missing: {netlist}")
        pin = three_state_outputs(cell)[0]
        folder = build / "runs" / corner.name / f"{cell.name}__{pin}_capacitance"
        return cell.name, pin, three_state.z_capacitance(kit, corner, header, cell, netlist, folder)

    found = {}
    for name, pin, capacitance in run_all(cells, bench, workers, f"{corner.name} three-state capacitance benches"):
        found[name] = {pin: capacitance}
    return found


def characterise_corner(kit: Kit, corner_name: str, cells: list[str], netlists: Path, build: Path,
                        workers: int | None = None, neighbour: dict | None = None) -> CornerResult:
    corner = parse_corner(corner_name)
    header, library = corner_library(kit, index_source(corner), cells)
    outputs = output_capacitances(kit, corner, header, library, netlists, build, workers)
    header, library, plans = plan_corner(kit, corner, cells, outputs, (header, library))
    tasks = arc_tasks(kit, corner, plans, header, netlists, build)
    if neighbour:
        for task in tasks:
            task.seeds = neighbour_seeds(task.plan, neighbour)
    outcomes = run_all(tasks, refine_arc, workers, f"{corner.name} arcs")
    result = CornerResult(corner, header, library, outcomes, outputs=outputs)

    # Inputs that relate to no delay arc get a bench of their own
    jobs = []
    for cell in library.values():
        related = {plan.arc.related_pin for plan in plans if plan.cell == cell.name}
        pins = sorted(name for name, pin in cell.pins.items() if pin.direction == "input" and name not in related)
        if pins:
            cell_plans = [plan for plan in plans if plan.cell == cell.name]
            slew = float(cell_plans[0].slews[len(cell_plans[0].slews) // 2])
            netlist = (netlists / f"{cell.name}.spice").resolve()
            jobs.append((cell, pins, slew, netlist))

    def bench(job):
        cell, pins, slew, netlist = job
        return cell.name, capacitance_bench(kit, corner, header, cell, pins, slew, netlist,
                                            build / "runs" / corner.name / f"{cell.name}__capacitance")

    for name, found in run_all(jobs, bench, workers, f"{corner.name} capacitance benches"):
        result.capacitances[name] = found
    return result


# ---------------------------------------------------------------------------
# Direct runs over a supply sweep
# ---------------------------------------------------------------------------

@dataclass
class DirectResult:
    supplies: list[float]
    slews:    np.ndarray
    loads:    np.ndarray
    values:   dict[str, np.ndarray]   # kind -> [supply, slew, load], library time units
    states:   dict[str, np.ndarray]
    holes:    list[str] = field(default_factory=list)
    seconds:  float = 0.0


def window_corner(process: str, temp: float, supply: float) -> str:
    """Shipped corner of the same process and temperature whose tables size the windows of a sweep.

    The highest shipped supply at or below the sweep's lowest is the slowest
    table that still bounds it; below every shipped supply the lowest is taken.
    """
    family = [parse_corner(name) for name in SHIPPED if name.startswith(process + "_")]
    family = [corner for corner in family if corner.temp == temp]
    if not family:
        raise CharacteriseError(f"no shipped {process} corner at {temp:g} C")
    below = [corner for corner in family if corner.vdd <= supply + 1e-9]
    chosen = max(below, key=lambda c: c.vdd) if below else min(family, key=lambda c: c.vdd)
    return chosen.name


def step_corner(process: str, temp: float, supply: float) -> str:
    """Shipped corner of the same process and temperature whose tables size the steps of a sweep.

    The lowest shipped supply at or above the sweep's is the fastest table that
    still bounds it; above every shipped supply the highest is taken.
    """
    family = [parse_corner(name) for name in SHIPPED if name.startswith(process + "_")]
    family = [corner for corner in family if corner.temp == temp]
    if not family:
        raise CharacteriseError(f"no shipped {process} corner at {temp:g} C")
    above = [corner for corner in family if corner.vdd >= supply - 1e-9]
    chosen = min(above, key=lambda c: c.vdd) if above else max(family, key=lambda c: c.vdd)
    return chosen.name


def process_temperatures(process: str) -> list[float]:
    temps = sorted({parse_corner(name).temp for name in SHIPPED if name.startswith(process + "_")})
    if not temps:
        raise CharacteriseError(f"no shipped {process} corner")
    return temps


_sizing: dict[tuple[str, str], tuple[Header, Cell]] = {}


def shipped_cell(kit: Kit, corner_name: str, cell: str) -> tuple[Header, Cell]:
    path = str(kit.liberty(corner_name))
    if (path, cell) not in _sizing:
        header, library = corner_library(kit, corner_name, [cell])
        _sizing[(path, cell)] = header, library[kit.cell_name(cell)]
    return _sizing[(path, cell)]


def sizing_cells(kit: Kit, process: str, temps, supply: float, cell: str) -> list[tuple[Header, Cell]]:
    """Shipped header and cell of every corner whose tables size the windows of a sweep.

    One shipped temperature sizes its own sweep. Any other sweep takes the
    largest window and the finest step over every shipped temperature of the
    process at the sweep's lowest supply, because a run between or beyond the
    shipped temperatures has no table of its own.
    """
    shipped = process_temperatures(process)
    chosen = [temps[0]] if len(temps) == 1 and temps[0] in shipped else shipped
    return [shipped_cell(kit, window_corner(process, temp, supply), cell) for temp in chosen]


def sweep_sizing(kit: Kit, process: str, temp: float, supply: float, cell: str, arc: Arc, slews,
                 loads) -> tuple[np.ndarray, np.ndarray]:
    """Window and step of each transient of one sweep, [state, input edge, slew, load].

    Windows come from window_corner and steps from step_corner. A temperature
    with no shipped corner takes the largest window and the finest step over
    every shipped temperature of the process.
    """
    shipped = process_temperatures(process)
    chosen = [temp] if temp in shipped else shipped
    windows, steps = None, None
    for corner_temp in chosen:
        sized = []
        for name in (window_corner(process, corner_temp, supply), step_corner(process, corner_temp, supply)):
            header, other = shipped_cell(kit, name, cell)
            try:
                sized.append(edge_windows(ArcPlan(other.name, arc, slews, loads, arc_expected(other, arc)), header))
            except CharacteriseError as error:
                raise CharacteriseError(f"{kit.liberty(name)}: {error}") from None
        more, finer = sized[0][0], sized[1][1]
        windows = more if windows is None else np.maximum(windows, more)
        steps = finer if steps is None else np.minimum(steps, finer)
    return windows, steps


def sweep_own_steps(kit: Kit, process: str, temp: float, supply: float, cell: str, arc: Arc, slews,
                    loads) -> np.ndarray:
    """Step of each transient's own output edge in one sweep, from step_corner as in sweep_sizing."""
    shipped = process_temperatures(process)
    steps = None
    for corner_temp in ([temp] if temp in shipped else shipped):
        name = step_corner(process, corner_temp, supply)
        header, other = shipped_cell(kit, name, cell)
        found = own_steps(ArcPlan(other.name, arc, slews, loads, arc_expected(other, arc)), header)
        steps = found if steps is None else np.minimum(steps, found)
    return steps


def corner_value(values: dict[tuple[float, float], float], temp: float, supply: float) -> float:
    """Value at a temperature and supply from its values at the shipped (temperature, supply) corners.

    The value is linear in supply between the shipped corners at each shipped
    temperature, then linear in temperature between the shipped temperatures,
    and held at the end value outside the shipped range of either.
    """
    if not values:
        raise CharacteriseError("no shipped corner to interpolate between")
    for (corner_temp, corner_vdd), value in values.items():
        if not math.isfinite(value):
            raise CharacteriseError(f"value {value!r} at {corner_temp:g} C {corner_vdd:.3f} V is not a number")
    temps = sorted({corner_temp for corner_temp, _ in values})
    at_temps = []
    for corner_temp in temps:
        row = sorted((vdd, value) for (other, vdd), value in values.items() if other == corner_temp)
        at_temps.append(float(np.interp(supply, [vdd for vdd, _ in row], [value for _, value in row])))
    return float(np.interp(temp, temps, at_temps))


def kit_pin_capacitance(kit: Kit, process: str, cell: str, pin: str, temp: float, supply: float,
                        unit: float) -> float:
    """The kit's capacitance of a three-state output at a temperature and supply, in the given unit.

    Read from every shipped corner of the process and taken between them by
    corner_value's rule.
    """
    values = {}
    for name in SHIPPED:
        corner = parse_corner(name)
        if corner.process != process:
            continue
        header, shipped = shipped_cell(kit, name, cell)
        if header.capacitance_unit != unit:
            raise CharacteriseError(f"{kit.liberty(name)}: capacitance unit {header.capacitance_unit:g} F, "
                                    f"not {unit:g} F")
        if pin not in shipped.pins:
            raise CharacteriseError(f"{kit.liberty(name)}: {shipped.name} has no pin {pin}")
        try:
            values[(corner.temp, corner.vdd)] = liberty_pin_capacitance(shipped, pin)
        except CharacteriseError as error:
            raise CharacteriseError(f"{kit.liberty(name)}: {error}") from None
    if not values:
        raise CharacteriseError(f"no shipped {process} corner")
    return corner_value(values, temp, supply)


def deck_groups(temps, supplies, per_sweep: int, limit: int = DECK_TRANSIENTS) -> list[tuple[tuple, tuple]]:
    """Temperatures and supplies of each deck, so that no deck holds more than limit transients.

    A deck sweeps every supply of its group at every temperature of it, so
    whole temperatures are grouped while all supplies fit, and the supplies are
    split otherwise.
    """
    temps, supplies = tuple(temps), tuple(supplies)
    if not temps or not supplies:
        raise CharacteriseError("a sweep needs a temperature and a supply")
    if per_sweep > limit:
        raise CharacteriseError(f"one temperature and supply take {per_sweep} transients, more than {limit}")
    fit = max(1, limit // max(per_sweep, 1))
    if fit >= len(supplies):
        count = fit // len(supplies)
        return [(temps[n:n + count], supplies) for n in range(0, len(temps), count)]
    return [((temp,), supplies[n:n + fit]) for temp in temps for n in range(0, len(supplies), fit)]


@dataclass
class DeckResult:
    plan:       ArcPlan
    header:     Header
    temps:      tuple[float, ...]
    supplies:   tuple[float, ...]
    # [temperature, supply, state, input edge, slew, load], seconds
    delay:      np.ndarray
    transition: np.ndarray
    holes:      list[str] = field(default_factory=list)
    transients: int = 0
    seconds:    float = 0.0


def direct_deck(kit: Kit, process: str, temps, supplies, cell: str, arc: Arc, slews, loads, netlists: Path,
                build: Path, wanted: np.ndarray | None = None) -> DeckResult:
    """One deck of an arc over temperatures and supplies, with the wanted [state, slew, load] points."""
    temps = tuple(float(temp) for temp in temps)
    supplies = tuple(float(volts) for volts in supplies)
    if not temps or not supplies:
        raise CharacteriseError("no temperature or supply to run")
    sizing = sizing_cells(kit, process, temps, min(supplies), cell)
    header, shipped = sizing[0]
    nstates = len(arc.side_states)
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    plans = [ArcPlan(other.name, arc, slews, loads, arc_expected(other, arc)) for _, other in sizing]

    # The kit's index of a three-state output counts the pin's own capacitance, so each
    # sweep's deck load is the index less the kit's value at that temperature and supply
    offsets = ()
    if arc.output_pin in three_state_outputs(shipped):
        offsets = tuple(kit_pin_capacitance(kit, process, cell, arc.output_pin, temp, vdd, header.capacitance_unit)
                        for temp in temps for vdd in supplies)
    windows, steps = expected_windows(plans[0], header, nstates)
    for other_plan, (other_header, _) in zip(plans[1:], sizing[1:]):
        more, finer = expected_windows(other_plan, other_header, nstates)
        windows, steps = np.maximum(windows, more), np.minimum(steps, finer)
    plan = plans[0]

    shape = (nstates, len(slews), len(loads))
    wanted = np.ones(shape, dtype=bool) if wanted is None else np.asarray(wanted, dtype=bool)
    if wanted.shape != shape:
        raise CharacteriseError(f"wanted points have shape {wanted.shape}, not {shape}")

    label = "_".join(f"{temp:g}" for temp in temps)
    name = f"{process}_{min(supplies):.3f}V_to_{max(supplies):.3f}V_{len(supplies)}_at_{label}C"
    corner = Corner(name, process, temps[0], min(supplies))
    netlist = (netlists / f"{shipped.name}.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"netlist missing: {netlist}")
    marks = hashlib.sha256(wanted.tobytes() + repr((slews.tolist(), loads.tolist())).encode()).hexdigest()[:10]
    folder = build / "runs" / "direct" / f"{shipped.name}__{plan.name}" / f"{name}_{marks}"
    # Each sweep gets its own windows and steps. The shared ones keep the
    # lowest supply's windows, so a flip-flop is clocked as before, and take
    # the finest step of any sweep, which three-state benches and fine-step
    # zones still use
    sized = [sweep_sizing(kit, process, temp, vdd, cell, arc, slews, loads) for temp in temps for vdd in supplies]
    edge_window = np.stack([window for window, _ in sized])
    edge_step = np.stack([step for _, step in sized])
    steps = np.minimum(steps, np.min(edge_step, axis=(0, 2)))
    bench = Bench(plan, corner, header, netlist, kit.model_library(), folder, windows, steps, wanted, supplies, temps,
                  offsets)
    if per_edge(arc):
        own = np.stack([sweep_own_steps(kit, process, temp, vdd, cell, arc, slews, loads)
                        for temp in temps for vdd in supplies])
        bench = replace(bench, edge_windows=edge_window, edge_steps=edge_step, own_steps=own)
    if bench.transients > DECK_TRANSIENTS:
        raise CharacteriseError(f"{shipped.name} {plan.name}: one deck of {bench.transients} transients, "
                                f"more than {DECK_TRANSIENTS}")

    edges = (nstates, 2, len(slews), len(loads))
    results = [ArcResult(plan, np.full(edges, np.nan), np.full(edges, np.nan), np.full(edges, np.nan))
               for _ in range(bench.sweeps)]
    began = time.monotonic()
    run_with_rerun(bench, results)
    found = DeckResult(plan, header, temps, supplies,
                       np.stack([result.delay for result in results]).reshape((len(temps), len(supplies)) + edges),
                       np.stack([result.transition for result in results]).reshape((len(temps), len(supplies)) + edges),
                       transients=bench.transients, seconds=time.monotonic() - began)
    for result in results:
        found.holes += result.holes
    if not found.holes:
        shutil.rmtree(folder, ignore_errors=True)
    return found


def direct_runs(kit: Kit, process: str, temp: float, supplies: list[float], cell: str, arc: Arc,
                slews: np.ndarray, loads: np.ndarray, netlists: Path, build: Path) -> DirectResult:
    """Worst-state tables of one arc at every supply of a sweep, in decks of at most DECK_TRANSIENTS transients."""
    if not supplies:
        raise CharacteriseError("no supply to run")
    per_sweep = edges_per_point(arc) * len(arc.side_states) * len(slews) * len(loads)
    decks_run = [direct_deck(kit, process, group_temps, group_supplies, cell, arc, slews, loads, netlists, build)
                 for group_temps, group_supplies in deck_groups((temp,), supplies, per_sweep)]
    first = decks_run[0]
    plan, header = first.plan, first.header
    direct = DirectResult([volts for deck in decks_run for volts in deck.supplies], plan.slews, plan.loads, {}, {},
                          seconds=sum(deck.seconds for deck in decks_run))
    for deck in decks_run:
        direct.holes += deck.holes
    if direct.holes:
        return direct

    tables = []
    for deck in decks_run:
        for v in range(len(deck.supplies)):
            result = ArcResult(plan, deck.delay[0, v], deck.transition[0, v], np.full(deck.delay.shape[2:], np.nan))
            tables.append(worst_tables(result, header))
    for kind in TABLE_EDGE:
        direct.values[kind] = np.stack([table.tables[kind] for table in tables])
        direct.states[kind] = np.stack([table.states[kind] for table in tables])
    return direct


# ---------------------------------------------------------------------------
# Capacitance of pins with no delay arc
# ---------------------------------------------------------------------------

CAPACITANCE_SETTLE = 2e-9    # hold after each ramp (s)


def capacitance_bench(kit: Kit, corner: Corner, header: Header, cell: Cell, pins: list[str], slew: float,
                      netlist: Path, folder: Path) -> dict[str, tuple[float, float]]:
    """Rise and fall capacitance of each pin, charge over swing on a ramp of the given table slew.

    Every other input is held low, so a clock stays low and a latch behind a
    data pin is open, as when the pin is set up ahead of a clock edge.
    """
    thresholds = header.thresholds
    ramp = slew * header.time_unit * thresholds.derate / (thresholds.slew_upper_rise - thresholds.slew_lower_rise)
    inputs = sorted(name for name, pin in cell.pins.items() if pin.direction == "input")
    ports = subckt_ports(netlist, cell.name)
    rise_at, fall_at = START, START + ramp + CAPACITANCE_SETTLE
    stop = fall_at + ramp + CAPACITANCE_SETTLE
    step = time_step(ramp)

    runs = []
    for index, pin in enumerate(pins):
        source = f"vpin_{pin.lower()}"
        runs += [
            f"alter @{source}[pwl] = [ 0 0 {decks.spice_number(rise_at)} 0 {decks.spice_number(rise_at + ramp)} "
            f"{decks.spice_number(corner.vdd)} {decks.spice_number(fall_at)} {decks.spice_number(corner.vdd)} "
            f"{decks.spice_number(fall_at + ramp)} 0 ]",
            f"echo point {index}",
            f"save v({net(pin)}) i({source}) i(vtherm)",
            f"tran {decks.spice_number(step)} {decks.spice_number(stop)} 0 {decks.spice_number(step)}",
            f"write point_{index} v({net(pin)}) i({source}) i(vtherm)",
            "setplot const",
            "destroy all",
            f"alter @{source}[pwl] = [ 0 0 1n 0 2n 0 3n 0 4n 0 ]",
        ]
    values = dict(
        title=f"scaling-audit capacitance bench {cell.name} {corner.name}",
        model_library=kit.model_library(), section=corner.process, netlist=netlist,
        vdd=decks.spice_number(corner.vdd), temp=decks.spice_number(corner.temp),
        sources="\n".join(f"vpin_{pin.lower()} {net(pin)} 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)" for pin in inputs),
        ports=" ".join(net(port) for port in ports), cell=cell.name, runs="\n".join(runs),
    )
    text = decks.render(decks.template("capacitance"), values)
    decks.check_control(text)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    run = run_deck(deck, list(range(len(pins))))

    found = {}
    for index, pin in enumerate(pins):
        reason = run.failure(index)
        if reason:
            raise CharacteriseError(f"{cell.name} pin {pin} capacitance: {reason}")
        plot = read_raw(run.points[index])[0]
        time_axis = np.real(plot["time"])
        decks.check_temperature(float(np.real(plot["i(vtherm)"])[0]), corner.temp)
        current = np.real(plot[f"i(vpin_{pin.lower()})"])
        rising = (time_axis >= rise_at) & (time_axis <= fall_at)
        falling = (time_axis >= fall_at) & (time_axis <= stop)
        charge_rise = -np.trapezoid(current[rising], time_axis[rising])
        charge_fall = np.trapezoid(current[falling], time_axis[falling])
        scale = corner.vdd * header.capacitance_unit
        found[pin] = (charge_rise / scale, charge_fall / scale)
        if not all(np.isfinite(value) and value > 0 for value in found[pin]):
            raise CharacteriseError(f"{cell.name} pin {pin}: charge over swing {found[pin]} is not positive")
    shutil.rmtree(folder, ignore_errors=True)
    return found
