# ---------------------------------------------------------------------------
# constraints.py    setup and hold of flip-flop inputs
# ---------------------------------------------------------------------------

import math
import resource
import shutil
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import cache as result_cache, decks
from .arcs import ArcError, SideState, parse_function, side_states, worst_over_states
from .benches.bench import ArcPlan, cell_netlist, expected_windows, net, subckt_ports, zone_corners, zone_count
from .benches.settings import CLOCK_SETTLE, DATA_STEP, DECK_TRANSIENTS, START, TAIL, WINDOW_MIN
from .characterise import code_files
from .corners import Corner, bracketing, is_shipped
from .kit import Kit
from .liberty.read import Cell, Header, Thresholds
from .measure import MeasureError, crossings, settled
from .rawfile import RawFileError, read_raw
from .refine import Refined, refine
from .shipped_tables import clipped_index, corner_library
from .simulate import run_all, run_deck
from .table import Table, lookup

# ---------------------------------------------------------------------------
# Definition
# ---------------------------------------------------------------------------

SHARE        = 0.10        # growth of CLK to Q that marks a constraint
RESOLUTION   = 0.05e-12    # search resolution (s)
REFINE_FLOOR = 4 * RESOLUTION

GROUPS = {"setup_rising": "setup", "hold_rising": "hold"}
EDGES  = ("rise", "fall")
KINDS  = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}

FIRST_RAMP   = 50e-12      # ramp of the clock edge that stores the opposite level (s)

# First round of a search: offsets about the guess, in spans
FIRST_SPREAD = (-1.0, 0.0, 1.0)
LOCAL_SPREAD = (-1.0, 1.0)     # about the bilinear value of four searched points
SPAN_LOCAL   = 2e-12
SPAN_LOCAL_SHARE = 0.02
SPAN_LEAST   = 20e-12      # least span (s)
SPAN_RAMPS   = 0.05        # span share of the data and clock ramps
CLOSE        = 0.98        # least probe spread as a share of half the resolution
LINE_SPREAD  = 1.0 / 40.0  # probe spread about the line's crossing, in bracket widths
CURVE_SPREAD = 0.5         # probe spread about the parabola's crossing, in its distance from the line's
EXPAND       = 3.0         # growth of each step outside a search without its bracket
MAX_ROUNDS   = 40          # rounds of one search before it is given up

# Fine-step zone of a probe
STEP_LIMIT   = 20e-12      # largest step outside the zone (s)
ZONE_START   = 0.3         # zone start on the measured clock ramp
ZONE_LEAD    = 0.1         # zone start before the data crossing, in data ramps
ZONE_PUSHOUT = 1.0         # zone end past the expected CLK to Q, as a share of it
ZONE_SLEWS   = 2.0         # and in expected output slews
ZONE_STEPS   = 10          # and in fine steps
ZONE_SPACING = 1.8         # breakpoint spacing in fine steps
ZONE_GUARD   = 2           # breakpoint spacings between a measured crossing and a zone end
ZONE_ROOM    = 2.5         # least breakpoint spacings from the zone start to the clock crossing
TOGGLE_ZONE  = 300e-12     # fine step past the clock fall that toggles the data (s)

# The search itself joins the benches' code, deck templates included, in every key
CODE_FILES = [Path(__file__)]


class ConstraintError(Exception):
    pass


def kind_name(group: str, edge: str) -> str:
    return f"{GROUPS[group]}_{edge}"


# ---------------------------------------------------------------------------
# Search on the pushout curve
# ---------------------------------------------------------------------------

@dataclass
class Search:
    """Least offset at which CLK to Q stays within the share of its settled value.

    Offsets grow in the safe direction: setup is the time from the data edge to
    the clock edge, hold the time from the clock edge to the data edge. A
    probe's pushout is None where Q did not switch cleanly, which counts as
    beyond the share.
    """
    guess:      float
    span:       float
    low:        float               # search limits (s)
    high:       float
    resolution: float = RESOLUTION
    share:      float = SHARE
    spread:     tuple = FIRST_SPREAD
    tried:      dict = field(default_factory=dict)   # offset -> pushout or None
    rounds:     int = 0
    widths:     list = field(default_factory=list)   # bracket width before each round inside it

    def __post_init__(self):
        if not (self.low < self.high and self.span > 0 and self.resolution > 0):
            raise ConstraintError(f"search limits {self.low:g} to {self.high:g}, span {self.span:g} "
                                  f"and resolution {self.resolution:g} are not usable")

    def passes(self, pushout) -> bool:
        return pushout is not None and math.isfinite(pushout) and pushout <= self.share

    def bracket(self) -> tuple[float | None, float | None]:
        """Largest failing offset, and the least passing one above every failure."""
        failing = [x for x, p in self.tried.items() if not self.passes(p)]
        fail = max(failing) if failing else None
        passing = [x for x, p in self.tried.items() if self.passes(p) and (fail is None or x > fail)]
        return fail, (min(passing) if passing else None)

    @property
    def done(self) -> bool:
        fail, ok = self.bracket()
        return fail is not None and ok is not None and ok - fail <= self.resolution

    @property
    def value(self) -> float:
        if not self.done:
            raise ConstraintError("search has not reached its resolution")
        return self.bracket()[1]

    def record(self, offset: float, pushout) -> None:
        if pushout is not None and not math.isfinite(pushout):
            raise ConstraintError(f"pushout at offset {offset:g} is {pushout!r}")
        self.tried[float(offset)] = pushout

    def next_offsets(self) -> list[float]:
        """Offsets of the next round; empty once the search is done.

        The first round spreads the probes about the guess. Once the crossing
        is bracketed, a round probes either side of the crossing of a parabola
        in log pushout through the three probes nearest it, as far apart as
        that crossing lies from the straight line's, so that an accurate
        prediction closes the bracket at once. Two rounds in a row that did not
        halve the bracket are followed by one at its thirds.
        """
        if self.done:
            return []
        self.rounds += 1
        if self.rounds > MAX_ROUNDS:
            raise ConstraintError(f"no bracket of {self.resolution * 1e12:g} ps after {MAX_ROUNDS} rounds")
        if not self.tried:
            return sorted({min(self.high, max(self.low, self.guess + self.span * k)) for k in self.spread})

        fail, ok = self.bracket()
        tried = sorted(self.tried)
        line, curved = self.estimates()
        estimate = line if curved is None else curved
        if fail is None:
            # Every probe passes: step down, to the predicted crossing where there is one
            lowest = tried[0]
            if lowest <= self.low:
                raise ConstraintError(f"CLK to Q never grows by {self.share:.0%} down to offset "
                                      f"{self.low * 1e12:.1f} ps, so the curve never reaches the share")
            step = self.span * EXPAND ** (self.rounds - 1)
            if estimate is not None and estimate < lowest:
                return sorted({max(self.low, estimate - self.span / 4), max(self.low, estimate)})
            return [max(self.low, lowest - step)]
        if ok is None:
            highest = tried[-1]
            if highest >= self.high:
                raise ConstraintError(f"CLK to Q stays beyond {self.share:.0%} up to offset "
                                      f"{self.high * 1e12:.1f} ps")
            step = self.span * EXPAND ** (self.rounds - 1)
            if estimate is not None and estimate > highest:
                return sorted({min(self.high, estimate), min(self.high, estimate + self.span / 4)})
            return [min(self.high, highest + step)]

        width = ok - fail
        margin = min(self.resolution / 2.0, width / 3.0)
        widths = self.widths + [width]
        self.widths = widths
        stalled = len(widths) >= 3 and widths[-1] > 0.5 * widths[-2] and widths[-2] > 0.5 * widths[-3]
        if estimate is None or not fail < estimate < ok or stalled:
            return [fail + width / 3.0, fail + 2.0 * width / 3.0]
        least = CLOSE * self.resolution / 2.0
        if curved is None or line is None:
            spread = max(least, LINE_SPREAD * width)
        else:
            spread = max(least, min(CURVE_SPREAD * abs(curved - line), width / 4.0))
        low = min(ok - margin, max(fail + margin, estimate - spread))
        high = min(ok - margin, max(fail + margin, estimate + spread))
        return sorted({low, high})

    def estimate(self) -> float | None:
        """Predicted offset where the pushout crosses the share, or None."""
        line, curved = self.estimates()
        return line if curved is None else curved

    def estimates(self) -> tuple[float | None, float | None]:
        """Crossings of the share on a straight line and on a parabola in log pushout.

        The pushout falls about exponentially with the offset, so the line
        runs through the two probes nearest the share, one either side where
        the probes allow. The parabola adds the probe nearest the pair, and
        its crossing counts only inside a bracket.
        """
        curve = sorted((x, p) for x, p in self.tried.items() if p is not None and p > 0)
        if len(curve) < 2:
            return None, None
        target = math.log(self.share)
        above = [(x, p) for x, p in curve if p > self.share]
        below = [(x, p) for x, p in curve if p <= self.share]
        if above and below:
            pair = [max(above), min(below)]
        else:
            pair = sorted(curve, key=lambda point: abs(math.log(point[1]) - target))[:2]
        (x1, p1), (x2, p2) = sorted(pair)
        slope = (math.log(p2) - math.log(p1)) / (x2 - x1)
        line = x1 + (target - math.log(p1)) / slope if slope < 0 else None
        if line is not None and not math.isfinite(line):
            line = None
        others = [point for point in curve if point not in pair]
        if not (above and below and others):
            return line, None
        third = min(others, key=lambda point: min(abs(point[0] - x1), abs(point[0] - x2)))
        return line, parabola_crossing([(x, math.log(p)) for x, p in sorted(pair + [third])], target, x1, x2)


def parabola_crossing(points: list[tuple[float, float]], target: float, low: float, high: float) -> float | None:
    """The one crossing of target strictly between low and high by the parabola through three points, or None."""
    (x1, y1), (x2, y2), (x3, y3) = points
    first = (y2 - y1) / (x2 - x1)
    second = ((y3 - y2) / (x3 - x2) - first) / (x3 - x1)

    # a x^2 + b x + c = 0 from y1 + first (x - x1) + second (x - x1)(x - x2) = target
    a = second
    b = first - second * (x1 + x2)
    c = y1 - first * x1 + second * x1 * x2 - target
    if a == 0 or abs(a) * (high - low) < 1e-12 * abs(b):
        roots = [-c / b] if b else []
    else:
        discriminant = b * b - 4 * a * c
        if discriminant < 0:
            return None
        q = -0.5 * (b + math.copysign(math.sqrt(discriminant), b))
        roots = [q / a] + ([c / q] if q else [])
    inside = [root for root in roots if low < root < high and math.isfinite(root)]
    return inside[0] if len(inside) == 1 else None


def run_search(search: Search, pushout) -> float:
    """Drive a search with a pushout function of the offset (seconds), one probe at a time."""
    while not search.done:
        for offset in search.next_offsets():
            search.record(offset, pushout(offset))
    return search.value


def largest_constraint(values: dict) -> tuple[float, object]:
    """Largest constraint over side states, and its state."""
    try:
        return worst_over_states(values)
    except ArcError as error:
        raise ConstraintError(str(error)) from None


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------

@dataclass
class ConstraintPlan:
    cell:         str
    pin:          str            # constrained pin
    clock:        str
    output:       str
    next_state:   str
    states:       tuple[SideState, ...]
    clock_slews:  np.ndarray     # index_1, library time units
    data_slews:   np.ndarray     # index_2
    load:         float          # library capacitance units
    clock_plan:   ArcPlan        # CLK to Q arc, whose shipped tables size the windows
    shipped:      dict[str, Table]   # kind -> shipped constraint table, for the first guess

    @property
    def name(self) -> str:
        return f"{self.pin}_{self.clock}_constraint"


def shipped_constraints(cell: Cell, pin: str) -> dict[str, Table]:
    found = {}
    for timing in cell.timings:
        if timing.output_pin != pin or timing.timing_type not in GROUPS:
            continue
        for edge, table in TABLES.items():
            if table not in timing.tables:
                raise ConstraintError(f"{cell.name}: {timing.timing_type} of {pin} has no {table} table")
            found[kind_name(timing.timing_type, edge)] = timing.tables[table]
    missing = [kind for kind in KINDS if kind not in found]
    if missing:
        raise ConstraintError(f"{cell.name}: pin {pin} has no shipped {', '.join(missing)} table")
    return found


def constrained_pins(cell: Cell) -> list[str]:
    """Inputs that the next state depends on, in the order of the pins."""
    if not cell.ff:
        return []
    function = parse_function(cell.ff["next_state"])
    return [pin for pin in sorted(cell.pins) if pin in function.inputs]


def plan_constraints(kit: Kit, corner: Corner, library: dict[str, Cell], arc_plans: list[ArcPlan],
                     index_library: dict[str, Cell] | None = None) -> list[ConstraintPlan]:
    """Constraint plans of every flip-flop input, on the kit's constraint index.

    index_library holds the cells of the corner whose index is written (the
    corner itself, or the nearest shipped corner of an operating point).
    """
    index_library = index_library or library
    brackets = []
    if not is_shipped(corner.name):
        brackets = [corner_library(kit, name, [cell for cell in library])[1] for name in bracketing(corner)]
    plans = []
    for cell in library.values():
        pins = constrained_pins(cell)
        if not pins:
            continue
        clock_plan = next((plan for plan in arc_plans if plan.cell == cell.name and plan.arc.timing_type == "rising_edge"
                           and all(state.sense == "positive" for state in plan.arc.side_states)), None)
        if clock_plan is None:
            raise ConstraintError(f"{cell.name}: no rising-edge arc with a positive output")
        function = parse_function(cell.ff["next_state"])
        for pin in pins:
            shipped = shipped_constraints(index_library[cell.name], pin)
            table = shipped["setup_rise"]
            clock_slews, data_slews = table.index_1, table.index_2
            if brackets:
                others = [shipped_constraints(bracket[cell.name], pin)["setup_rise"] for bracket in brackets]
                clock_slews = clipped_index(clock_slews, [other.index_1 for other in others])
                data_slews = clipped_index(data_slews, [other.index_2 for other in others])
            states = tuple(side_states(function, pin))
            plans.append(ConstraintPlan(cell.name, pin, clock_plan.arc.related_pin, clock_plan.arc.output_pin,
                                        cell.ff["next_state"], states, np.asarray(clock_slews, dtype=float),
                                        np.asarray(data_slews, dtype=float), float(clock_plan.loads[0]),
                                        clock_plan, shipped))
    return plans


# ---------------------------------------------------------------------------
# Probes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """One transient: a nominal run (data settled long before) or a data edge at an offset."""
    state:  int
    clock:  float            # clock slew, library units
    data:   float | None     # data slew; None for a nominal run
    kind:   str              # setup, hold or nominal
    edge:   str              # data edge; for a nominal run the change from first to second level
    offset: float = 0.0      # seconds


@dataclass(frozen=True)
class Timing:
    clock:    tuple[float, ...]   # corners of the clock waveform (s)
    rise:     float       # ramp of the measured clock edge (s)
    window:   float
    step:     float
    second:   float       # start of the measured clock edge (s)
    clock_at: float       # its threshold crossing (s)
    levels:   tuple[int, int, int]
    toggle:   float
    edge_at:  float       # start of the probed data ramp (s)
    ramp:     float
    stop:     float
    q_from:   int
    q_to:     int
    zone:     tuple[float, float] | None = None   # fine-step zone (s); None for a uniform step
    toggled:  tuple[float, float] | None = None   # fine-step zone of the toggle at the clock fall (s)


def ramp(header: Header, slew: float, edge: str) -> float:
    """0 to 100% ramp of a table slew in seconds."""
    thresholds = header.thresholds
    lower, upper = ((thresholds.slew_lower_rise, thresholds.slew_upper_rise) if edge == "rise"
                    else (thresholds.slew_lower_fall, thresholds.slew_upper_fall))
    return slew * header.time_unit * thresholds.derate / (upper - lower)


def crossing_share(thresholds: Thresholds, edge: str) -> float:
    """Share of a straight ramp's length at which it crosses the input threshold."""
    level = thresholds.input_rise if edge == "rise" else thresholds.input_fall
    return level if edge == "rise" else 1.0 - level


class Bench:
    """Timing of every probe of one constraint plan at one corner."""

    def __init__(self, plan: ConstraintPlan, corner: Corner, header: Header, zoned: bool = True):
        self.plan, self.corner, self.header, self.zoned = plan, corner, header, zoned
        self.function = parse_function(plan.next_state)
        sized = replace(plan.clock_plan, slews=plan.clock_slews, loads=np.array([plan.load]))
        windows, steps = expected_windows(sized, header, 1)
        self.windows = {float(s): float(windows[0, i, 0]) for i, s in enumerate(plan.clock_slews)}
        self.steps = {float(s): float(steps[0, i, 0]) for i, s in enumerate(plan.clock_slews)}

    def sized(self, clock: float) -> tuple[float, float]:
        """Window and step of a clock slew, from the shipped CLK to Q tables."""
        if clock not in self.windows:
            sized = replace(self.plan.clock_plan, slews=np.array([clock]), loads=np.array([self.plan.load]))
            windows, steps = expected_windows(sized, self.header, 1)
            self.windows[clock], self.steps[clock] = float(windows[0, 0, 0]), float(steps[0, 0, 0])
        return self.windows[clock], self.steps[clock]

    def captured(self, state: int, level: int) -> int:
        return self.function.evaluate({**self.plan.states[state].assignment, self.plan.pin: level})

    def levels(self, probe: Probe) -> tuple[int, int, int]:
        low, high = (0, 1) if probe.edge == "rise" else (1, 0)
        if probe.kind == "setup":
            return low, low, high
        if probe.kind == "hold":
            return high, low, high
        if probe.kind == "nominal":
            return low, high, high
        raise ConstraintError(f"probe kind '{probe.kind}' is not setup, hold or nominal")

    def data_ramp(self, data: float | None) -> float:
        """Longer of the two data ramps of a data slew (s); zero for a nominal run."""
        if data is None:
            return 0.0
        return max(ramp(self.header, data, edge) for edge in EDGES)

    def clock_timing(self, clock: float, data: float | None = None) -> tuple[tuple[float, ...], float, float, float,
                                                                              float]:
        """Clock corners, measured ramp, window, step and threshold crossing of a clock slew.

        The first edge only stores the opposite level, so it and its fall take
        FIRST_RAMP whatever the table slew. The clock then stays low for at
        least CLOCK_SETTLE, as in the delay benches, and rises on the table's
        ramp. A probe's clock stays low one data ramp longer, because a data
        ramp of 5 ns at ss_085C_1v52 (8.3 ns long) would otherwise leave no
        offset between the clock's fall and the measured edge.
        """
        window, step = self.sized(clock)
        rise = ramp(self.header, clock, "rise")
        up = START + FIRST_RAMP
        down = up + window
        low = down + FIRST_RAMP
        second = low + max(window, CLOCK_SETTLE) + self.data_ramp(data)
        corners = (START, up, down, low, second, second + rise)
        clock_at = second + crossing_share(self.header.thresholds, "rise") * rise
        return corners, rise, window, step, clock_at

    def limits(self, clock: float, data: float, kind: str, edge: str) -> tuple[float, float]:
        """Offsets that keep the probed data edge between the clock's fall and the end of the window."""
        corners, rise, window, _, clock_at = self.clock_timing(clock, data)
        length = ramp(self.header, data, edge)
        share = crossing_share(self.header.thresholds, edge)
        earliest = corners[2] + DATA_STEP + 0.5 * CLOCK_SETTLE + share * length
        latest = corners[4] + rise + window
        if kind == "setup":
            return clock_at - latest, clock_at - earliest
        return earliest - clock_at, latest - clock_at

    def expected(self, clock: float) -> tuple[float, float]:
        """Larger CLK to Q and output slew of the shipped tables at a clock slew (s)."""
        tables, unit = self.plan.clock_plan.expected, self.header.time_unit
        delay = max(lookup(tables[kind], clock, self.plan.load) for kind in ("cell_rise", "cell_fall")) * unit
        slew = max(lookup(tables[kind], clock, self.plan.load) for kind in ("rise_transition", "fall_transition"))
        return delay, slew * unit

    def guard(self, clock: float) -> float:
        return ZONE_GUARD * ZONE_SPACING * self.sized(clock)[1]

    def zone(self, probe: Probe, edge_at: float, length: float) -> tuple[float, float] | None:
        """Start and end of the fine-step zone of a probe, or None for a uniform step.

        The zone runs from ZONE_START of the measured clock ramp (earlier on
        a ramp too short to leave ZONE_ROOM spacings before the crossing), or
        from ZONE_LEAD of a data ramp before the data crossing where that
        comes first, to the expected CLK to Q grown by ZONE_PUSHOUT. A probe
        whose Q edge comes later is pushed out far beyond the share, and its
        coarse edge only steers the search.
        """
        if not self.zoned:
            return None
        corners, rise, window, step, clock_at = self.clock_timing(probe.clock, probe.data)
        start = min(corners[4] + ZONE_START * rise, clock_at - ZONE_ROOM * ZONE_SPACING * step)
        if probe.kind != "nominal":
            crossing = edge_at + crossing_share(self.header.thresholds, probe.edge) * length
            start = min(start, max(edge_at, crossing - ZONE_LEAD * length))
        delay, slew = self.expected(probe.clock)
        stop = clock_at + (1.0 + ZONE_PUSHOUT) * delay + ZONE_SLEWS * slew + ZONE_STEPS * step
        return start, stop

    def reach(self, clock: float) -> float:
        """Latest CLK to Q that the zone of a nominal run measures with the fine step (s)."""
        step = self.sized(clock)[1]
        delay, slew = self.expected(clock)
        return (1.0 + ZONE_PUSHOUT) * delay + ZONE_SLEWS * slew + ZONE_STEPS * step - self.guard(clock)

    def timing(self, probe: Probe) -> Timing:
        corners, rise, window, step, clock_at = self.clock_timing(probe.clock, probe.data)
        levels = self.levels(probe)
        toggle = corners[2]
        second = corners[4]
        stop = second + rise + window
        if probe.kind == "nominal":
            length, edge_at = DATA_STEP, stop + 1e-9
        else:
            low, high = self.limits(probe.clock, probe.data, probe.kind, probe.edge)
            if not low - 1e-15 <= probe.offset <= high + 1e-15:
                raise ConstraintError(f"offset {probe.offset:g} s lies outside the bench's {low:g} to {high:g} s")
            length = ramp(self.header, probe.data, probe.edge)
            crossing = clock_at - probe.offset if probe.kind == "setup" else clock_at + probe.offset
            edge_at = crossing - crossing_share(self.header.thresholds, probe.edge) * length
            stop = max(stop, edge_at + length + WINDOW_MIN)
        end = stop + TAIL
        captured = levels[2] if probe.kind == "setup" else levels[1]
        zone = self.zone(probe, edge_at, length)
        toggled = None
        if zone is not None:
            zone = (zone[0], min(zone[1], end))
            # The clock fall, where a hold probe or a nominal run toggles its
            # data, runs on the fine step for TOGGLE_ZONE. With 100 ps there,
            # hold constraints moved by up to 0.43 ps from the uniform step,
            # and with 300 ps by up to 0.16 ps (Cost of the setup and hold
            # search, section 2)
            toggled = (corners[2], corners[3] + TOGGLE_ZONE)

        # Every corner of the clock, the data and the zones' pulses, as ngspice sees them
        printed = decks.printed
        breakpoints = [printed(corner) for corner in corners]
        breakpoints += [printed(toggle), printed(toggle + DATA_STEP), printed(edge_at), printed(edge_at + length)]
        for span in (zone, toggled):
            if span is not None:
                breakpoints += zone_corners(span, ZONE_SPACING * step)
        stop = decks.stop_past(breakpoints, end, printed(STEP_LIMIT if zone else step))
        return Timing(corners, rise, window, step, second, clock_at, levels, toggle, edge_at, length, stop,
                      self.captured(probe.state, levels[0]), self.captured(probe.state, captured), zone, toggled)


# ---------------------------------------------------------------------------
# Deck and measurement
# ---------------------------------------------------------------------------

def render(bench: Bench, probes: list[Probe], netlist: Path, model: Path, folder: Path) -> Path:
    plan = bench.plan
    if not probes:
        raise ConstraintError("a deck needs at least one probe")
    if len(probes) > DECK_TRANSIENTS:
        raise ConstraintError(f"{len(probes)} probes in one deck, more than {DECK_TRANSIENTS}")
    ports = subckt_ports(netlist, plan.cell)
    held = sorted({pin for state in plan.states for pin in state.assignment})
    timings = [bench.timing(probe) for probe in probes]
    vectors = [(f"clock{n}", [t.clock[n] for t in timings]) for n in range(6)]
    vectors += [
        ("steps", [t.step for t in timings]), ("stops", [t.stop for t in timings]),
        ("first", [t.levels[0] for t in timings]), ("second", [t.levels[1] for t in timings]),
        ("third", [t.levels[2] for t in timings]),
        ("toggles", [t.toggle for t in timings]), ("toggled", [t.toggle + DATA_STEP for t in timings]),
        ("edges", [t.edge_at for t in timings]), ("edged", [t.edge_at + t.ramp for t in timings]),
    ]
    spacing = [ZONE_SPACING * t.step for t in timings]
    vectors += [
        ("zone_from", [t.zone[0] if t.zone else t.stop + 1e-9 for t in timings]),
        ("zone_spacing", spacing),
        ("zone_count", [zone_count(t.zone, gap) if t.zone else 1
                        for t, gap in zip(timings, spacing)]),
        ("limits", [STEP_LIMIT if t.zone else t.step for t in timings]),
        ("toggle_from", [t.toggled[0] if t.toggled else t.stop + 1e-9 for t in timings]),
        ("toggle_count", [zone_count(t.toggled, gap) if t.toggled else 1
                          for t, gap in zip(timings, spacing)]),
    ]
    vectors += [(f"side_{pin.lower()}", [plan.states[probe.state].assignment[pin] for probe in probes])
                for pin in held]
    for t in timings:
        if not t.toggle + DATA_STEP < t.edge_at:
            raise ConstraintError(f"probed data edge at {t.edge_at:g} s comes before the toggle ends")
    saved = f"v({net(plan.clock)}) v({net(plan.pin)}) v({net(plan.output)}) i(vtherm)"
    values = dict(
        title=f"scaling-audit constraint bench {plan.cell} {plan.pin} {bench.corner.name}",
        model_library=model, section=bench.corner.process, netlist=netlist,
        vdd=decks.spice_number(bench.corner.vdd), temp=decks.spice_number(bench.corner.temp),
        clock_net=net(plan.clock), data_net=net(plan.pin),
        side_sources="\n".join(f"vside_{pin.lower()} {net(pin)} 0 0" for pin in held),
        ports=" ".join(net(port) for port in ports), cell=plan.cell, output_net=net(plan.output),
        load=decks.spice_number(plan.load * bench.header.capacitance_unit),
        vectors="\n".join(decks.vector_lines(name, data) for name, data in vectors),
        count=len(probes),
        side_alters="\n".join(f"  let level = side_{pin.lower()}[k] * vnow\n  alter vside_{pin.lower()} dc = $&level"
                              for pin in held),
        saved=saved,
    )
    return decks.write_deck(folder, "constraint", values)


def measure_probe(raw: Path, bench: Bench, probe: Probe) -> float | None:
    """CLK to Q of one probe in seconds, or None where Q did not switch cleanly.

    A run whose Q is not at its starting level before the clock edge is a
    broken bench, not a failed capture, and raises.
    """
    plan, vdd = bench.plan, bench.corner.vdd
    timing = bench.timing(probe)
    plots = read_raw(raw)
    if len(plots) != 1:
        raise MeasureError(f"{raw.name}: {len(plots)} plots, one transient was written")
    plot = plots[0]
    try:
        time_axis = np.real(plot["time"])
        clock = np.real(plot[f"v({net(plan.clock)})"])
        output = np.real(plot[f"v({net(plan.output)})"])
        therm = np.real(plot["i(vtherm)"])
    except KeyError as error:
        raise MeasureError(f"{raw.name}: vector {error} missing") from None
    decks.check_temperature(float(therm[0]), bench.corner.temp)
    second = timing.second
    if time_axis[-1] < timing.stop - timing.step:
        raise MeasureError(f"{raw.name}: transient ends at {time_axis[-1]:.4g} s before {timing.stop:.4g} s")
    if timing.q_from == timing.q_to:
        raise ConstraintError(f"{plan.cell} {plan.pin}: probe {probe} leaves Q at one level")
    if not settled(time_axis, output, timing.q_from * vdd, vdd, second):
        raise MeasureError(f"{raw.name}: Q is at {np.interp(second, time_axis, output):.3f} V before the clock "
                           f"edge, not at {timing.q_from * vdd:.3f} V")

    thresholds = bench.header.thresholds
    clock_level = thresholds.input_rise * vdd
    clock_edges = [t for t, way in crossings(time_axis, clock, clock_level) if way == "rise" and t >= second]
    if not clock_edges:
        raise MeasureError(f"{raw.name}: the clock never crosses {clock_level:.3f} V after {second:.4g} s")
    if timing.zone is not None:
        guard = bench.guard(probe.clock)
        if not timing.zone[0] + guard <= clock_edges[0] <= timing.zone[1] - guard:
            raise MeasureError(f"{raw.name}: the clock crosses {clock_level:.3f} V at {clock_edges[0]:.6g} s, "
                               f"outside the fine-step zone {timing.zone[0]:.6g} s to {timing.zone[1]:.6g} s")
    edge = "rise" if timing.q_to else "fall"
    level = (thresholds.output_rise if edge == "rise" else thresholds.output_fall) * vdd
    end = time_axis[-1]
    found = [(t, way) for t, way in crossings(time_axis, output, level) if second <= t <= end]
    if len(found) != 1 or found[0][1] != edge:
        return None
    if not settled(time_axis, output, timing.q_to * vdd, vdd, end):
        return None
    return found[0][0] - clock_edges[0]


# ---------------------------------------------------------------------------
# Rounds
# ---------------------------------------------------------------------------

@dataclass
class Point:
    """Searches of one (clock slew, data slew) point, by kind and state."""
    clock:    float
    data:     float
    searches: dict = field(default_factory=dict)    # (kind, state) -> Search


@dataclass
class Cost:
    transients: int = 0
    decks:      int = 0
    cached:     int = 0
    rounds:     int = 0
    seconds:    float = 0.0     # wall time of the decks, summed over workers
    cpu:        float = 0.0     # processor time of every ngspice run


class Runner:
    """Runs probes in decks of at most DECK_TRANSIENTS, with the cache, and keeps the cost."""

    def __init__(self, bench: Bench, netlist: Path, model: Path, folder: Path, store, version: str,
                 workers: int | None):
        self.bench, self.netlist, self.model, self.folder = bench, netlist, model, folder
        self.store, self.version, self.workers = store, version, workers or 1
        self.cost = Cost()
        self.decks = 0
        self.nominal: dict = {}     # (state, clock slew, level change) -> CLK to Q (s)
        self.found: dict = {}       # (clock slew, data slew) -> values by kind, library units

    def settings(self) -> dict:
        header = self.bench.header
        return {"thresholds": {name: getattr(header.thresholds, name) for name in Thresholds.__dataclass_fields__},
                "time_unit": header.time_unit, "capacitance_unit": header.capacitance_unit,
                "corner": self.bench.corner.name, "share": SHARE}

    def run(self, probes: list[Probe]) -> list[float | None]:
        """CLK to Q of every probe; a broken run raises with its reason."""
        if not probes:
            return []
        self.cost.rounds += 1
        count = max(math.ceil(len(probes) / DECK_TRANSIENTS), min(self.workers, math.ceil(len(probes) / 8)))
        size = math.ceil(len(probes) / count)
        groups = [probes[n:n + size] for n in range(0, len(probes), size)]
        folders = []
        for group in groups:
            self.decks += 1
            folders.append(self.folder / f"deck_{self.decks}")
        label = f"{self.bench.corner.name} {self.bench.plan.cell} {self.bench.plan.pin} round {self.cost.rounds} decks"
        found = run_all(list(zip(groups, folders)), self.run_deck, self.workers, label)
        return [value for group in found for value in group]

    def run_deck(self, job) -> list[float | None]:
        probes, folder = job
        deck = render(self.bench, probes, self.netlist, self.model, folder)
        key = None
        if self.store is not None:
            key = result_cache.deck_key(deck, self.version, self.settings(), code_files=code_files() + CODE_FILES)
            stored = self.store.load(key)
            if stored is not None and stored["delay"].shape == (len(probes),):
                self.cost.cached += 1
                shutil.rmtree(folder, ignore_errors=True)
                return [None if not captured else float(delay)
                        for delay, captured in zip(stored["delay"], stored["captured"])]
        began = time.monotonic()
        run = run_deck(deck, list(range(len(probes))))
        values = []
        for index, probe in enumerate(probes):
            reason = run.failure(index)
            if reason is None:
                try:
                    values.append(measure_probe(run.points[index], self.bench, probe))
                    continue
                except (MeasureError, RawFileError, decks.DeckError) as error:
                    reason = str(error)
            raise ConstraintError(f"{self.bench.plan.cell} {self.bench.plan.pin} {self.bench.corner.name} "
                                  f"probe {probe}: {reason} (run folder {folder})")
        self.cost.seconds += time.monotonic() - began
        self.cost.transients += len(probes)
        self.cost.decks += 1
        if key is not None:
            self.store.store(key, {"delay": np.array([np.nan if v is None else v for v in values]),
                                   "captured": np.array([v is not None for v in values])})
        shutil.rmtree(folder, ignore_errors=True)
        return values


def guess(plan: ConstraintPlan, kind: str, clock: float, data: float, unit: float) -> float:
    return float(lookup(plan.shipped[kind], clock, data)) * unit


def local_guess(found: dict, point: tuple[float, float], kind: str) -> float | None:
    """Bilinear value at a point from the four found points around it, or None."""
    clocks = sorted({clock for clock, _ in found})
    datas = sorted({data for _, data in found})
    clock, data = point
    lower = [c for c in clocks if c <= clock]
    upper = [c for c in clocks if c >= clock]
    below = [d for d in datas if d <= data]
    above = [d for d in datas if d >= data]
    if not (lower and upper and below and above):
        return None
    c0, c1, d0, d1 = lower[-1], upper[0], below[-1], above[0]
    corners = [(c0, d0), (c0, d1), (c1, d0), (c1, d1)]
    if point in found or any(corner not in found for corner in corners):
        return None
    u = 0.0 if c1 == c0 else (clock - c0) / (c1 - c0)
    v = 0.0 if d1 == d0 else (data - d0) / (d1 - d0)
    values = [found[corner][kind] for corner in corners]
    return ((1 - u) * (1 - v) * values[0] + (1 - u) * v * values[1] + u * (1 - v) * values[2]
            + u * v * values[3])


def search_points(runner: Runner, points: list[tuple[float, float]], kinds=KINDS) -> dict:
    """Constraint of every kind at every point, the largest over side states, in library units.

    A point with four searched points around it starts from their bilinear
    value with a narrow span, and any other from the shipped table's value.
    """
    bench, plan = runner.bench, runner.bench.plan
    unit = bench.header.time_unit
    nstates = len(plan.states)

    # Nominal CLK to Q of each clock slew, state and level change
    clocks = sorted({clock for clock, _ in points})
    nominal_probes = [Probe(s, clock, None, "nominal", edge) for clock in clocks for s in range(nstates)
                      for edge in EDGES if (s, clock, edge) not in runner.nominal]
    for probe, delay in zip(nominal_probes, runner.run(nominal_probes)):
        if delay is None or not delay > 0:
            raise ConstraintError(f"{plan.cell} {plan.pin}: nominal run {probe} gives CLK to Q {delay!r}")
        # Every probe within twice the share must cross inside its fine-step zone
        if bench.zoned and delay * (1.0 + 2.0 * SHARE) > bench.reach(probe.clock):
            raise ConstraintError(f"{plan.cell} {plan.pin}: nominal run {probe} gives CLK to Q {delay * 1e12:.2f} ps, "
                                  f"so the fine-step zone, which reaches {bench.reach(probe.clock) * 1e12:.2f} ps, "
                                  f"does not hold an edge pushed out by twice the share")
        runner.nominal[(probe.state, probe.clock, probe.edge)] = delay

    def reference(kind: str, state: int, clock: float, edge: str) -> float:
        # A setup edge ends at the nominal run's second level, a hold edge starts from it
        group, change = kind.split("_")[0], edge
        if group == "hold":
            change = "fall" if edge == "rise" else "rise"
        return runner.nominal[(state, clock, change)]

    def stage(chosen: list[tuple[float, float]]) -> None:
        # The searches of a stage run their rounds together
        grid = [Point(clock, data) for clock, data in chosen]
        for point in grid:
            for kind in kinds:
                group, edge = kind.split("_")
                low, high = bench.limits(point.clock, point.data, group, edge)
                near = local_guess(runner.found, (point.clock, point.data), kind)
                if near is None:
                    lengths = ramp(bench.header, point.data, edge) + ramp(bench.header, point.clock, "rise")
                    span = max(SPAN_LEAST, SPAN_RAMPS * lengths)
                    start, spread = guess(plan, kind, point.clock, point.data, unit), FIRST_SPREAD
                else:
                    span = max(SPAN_LOCAL, SPAN_LOCAL_SHARE * abs(near * unit))
                    start, spread = near * unit, LOCAL_SPREAD
                start = min(high - span, max(low + span, start))
                for s in range(nstates):
                    point.searches[(kind, s)] = Search(start, span, low, high, spread=spread)

        while True:
            probes, owners = [], []
            for point in grid:
                for (kind, s), search in point.searches.items():
                    try:
                        offsets = search.next_offsets()
                    except ConstraintError as error:
                        raise ConstraintError(f"{plan.cell} {plan.pin} {kind} state {plan.states[s].label} at "
                                              f"clock slew {point.clock:g}, data slew {point.data:g}: "
                                              f"{error}") from None
                    group, edge = kind.split("_")
                    for offset in offsets:
                        probes.append(Probe(s, point.clock, point.data, group, edge, offset))
                        owners.append((search, reference(kind, s, point.clock, edge)))
            if not probes:
                break
            for probe, (search, settled_delay), delay in zip(probes, owners, runner.run(probes)):
                search.record(probe.offset, None if delay is None else delay / settled_delay - 1.0)

        for point in grid:
            values = {}
            for kind in kinds:
                value, state = largest_constraint({s: point.searches[(kind, s)].value / unit
                                                   for s in range(nstates)})
                values[kind] = value
                values[f"{kind}_state"] = int(state)
            runner.found[(float(point.clock), float(point.data))] = values

    points = [(float(clock), float(data)) for clock, data in points]
    stage(points)
    return {point: runner.found[point] for point in points}


# ---------------------------------------------------------------------------
# One input at one corner
# ---------------------------------------------------------------------------

@dataclass
class ConstraintOutcome:
    plan:    ConstraintPlan
    refined: Refined | None = None
    error:   str | None = None
    cost:    Cost = field(default_factory=Cost)


def characterise_constraint(plan: ConstraintPlan, corner: Corner, header: Header, netlist: Path, model: Path,
                            folder: Path, store, version: str, workers: int | None) -> ConstraintOutcome:
    """Constraint tables of one input, refined where a miss exceeds the quarter bound and four resolutions."""
    outcome = ConstraintOutcome(plan)
    runner = Runner(Bench(plan, corner, header), netlist, model, folder, store, version, workers)
    try:
        outcome.refined = refine(plan.clock_slews, plan.data_slews, lambda points: search_points(runner, points),
                                 header.time_unit, kinds=KINDS, floor=REFINE_FLOOR / header.time_unit, staged=True)
    except ConstraintError as error:
        outcome.error = str(error)
    outcome.cost = runner.cost
    return outcome


def characterise_constraints(kit: Kit, corner: Corner, header: Header, plans: list[ConstraintPlan],
                             netlists: Path, build: Path, workers: int | None = None,
                             use_cache: bool = True) -> list[ConstraintOutcome]:
    model = kit.model_library()
    store = result_cache.Cache(build / "cache") if use_cache else None
    version = result_cache.ngspice_version()
    outcomes = []
    for plan in plans:
        netlist = cell_netlist(netlists, plan.cell)
        folder = build / "runs" / corner.name / f"{plan.cell}__{plan.name}"
        print(f"{corner.name} constraints of {plan.cell} {plan.pin}", flush=True)
        # ngspice's own processor time, which a loaded machine does not inflate
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        outcome = characterise_constraint(plan, corner, header, netlist, model, folder, store, version, workers)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        outcome.cost.cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        outcomes.append(outcome)
    return outcomes
