# ---------------------------------------------------------------------------
# slew_tail.py    far-end slew tail of cells on RC wires
# ---------------------------------------------------------------------------

import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sweeps
from ..arcs import EDGE_TYPES, build_arcs
from ..benches.bench import ArcPlan, ArcResult, Bench, cell_netlist, expected_windows
from ..benches.run import run_with_rerun
from ..benches.settings import DECK_TRANSIENTS, WINDOW_DELAY, WINDOW_MIN, WINDOW_SLEW, time_step
from ..benches.wire import (ARTICLE_PAIR, CORNER, HOLD_OHMS, LENGTHS, LET_GO, RECEIVERS, RECEIVER_LOAD, SECTIONS,
                            Ladder, Point, WireError, WireOutcome, WirePlan, kit_ladders, ramp_groups, run_ramp_deck,
                            run_wire_deck)
from ..characterise import TABLE_EDGE
from ..corners import Corner, CornerError, parse_corner
from ..kit import KitError, short
from ..liberty.read import Header, LibertyError, max_transition
from ..shipped_tables import corner_library, liberty_pin_capacitance, matching_timing, three_state_outputs
from ..simulate import run_all
from ..spef import WIRE_LAYER
from ..sweeps import DeckResult, sizing_cells
from ..table import lookup
from . import report
from .scaffold import (COMMAND_ERRORS, MODEL_LOAD, TRANSIENT_COST, FindingError, arc_label, banner, children_seconds,
                       command_text, kind_sources, run_command, write_reports)

WIRE_SETTLE    = 10.0                       # window multiple of the wire's Elmore constant
RECEIVER_TIME  = 300e-12                    # window added for the receiver (s)
WORST          = 5
FULL_ALLOWANCE = 10000.0                    # core-s of the full sample

# Cost per wire transient, two drivers, ladders and receivers in one deck, and
# per ramp transient of the receivers (s); ebufn_4 and sdfxtp_1 from their
# full sample at d47b3b0
WIRE_COST = {"clkbuf_8": 0.15, "mux2i_1": 0.15, "a2111oi_2": 0.35, "fa_1": 0.35, "ebufn_4": 0.9, "sdfxtp_1": 2.3}
RAMP_COST = {"ebufn_4": 1.8, "sdfxtp_1": 0.9}
RAMP_DEFAULT = 0.08

DRIVERS = ("a2111oi_2", "mux2i_1", "fa_1", "clkbuf_8", "ebufn_4", "sdfxtp_1")

# Arcs that do not drive the wire, with the reason
NOT_DRIVING = {
    "three_state_disable": "a disable arc releases the output, so the wire's edge is set by whatever else holds "
                           "the net and not by the cell",
}

# Article figures: supply drop and temperature spread on a lumped load
SUPPLY_DROP    = 0.05
SUPPLY_STEPS   = 5                          # intervals over the drop
TEMP_SPREAD    = 30.0                       # C above the corner's own
FIGURE_SLEW    = 0.1                        # ns
FIGURE_LOAD    = 0.01                       # pF

# The threshold pair is read on clkbuf_8's far end, because with the strongest
# driver the wire rather than the cell shapes the waveform, as in the article.
# The figure arcs of ebufn_4 and sdfxtp_1 each give one far-end waveform as well
PAIR_DRIVER    = "clkbuf_8"

# Histogram bins
TAIL_EDGES      = (10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0)
DELAY_EDGES     = (-10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0)
TAIL_LABELS     = report.bin_labels(TAIL_EDGES, "ps")
DELAY_LABELS    = report.bin_labels(DELAY_EDGES, "ps")


@dataclass(frozen=True)
class Sample:
    name:    str
    arcs:    tuple[tuple[str, str], ...] | None    # (cell, arc label); None runs every arc of DRIVERS
    slews:   tuple[float, ...]                     # ns
    figures: tuple[tuple[str, str], ...] = ()      # (cell, arc label) of the article's figures


# Arcs of the article's figures, one per cell
FIGURE_ARCS = (("clkbuf_8", "A_X_positive_unate"), ("mux2i_1", "A0_Y_negative_unate"),
               ("a2111oi_2", "A1_Y_negative_unate"), ("fa_1", "A_COUT_positive_unate"))

# The figures of ebufn_4 and sdfxtp_1 run in the full sample only, because the
# CI sample already takes most of its 300 core-s without them
FULL_FIGURE_ARCS = (("ebufn_4", "A_Z_positive_unate"), ("sdfxtp_1", "CLK_Q_non_unate"))

SAMPLES = {
    "ci":   Sample("ci", FIGURE_ARCS + (("ebufn_4", "A_Z_positive_unate"),), (0.05, 0.5), FIGURE_ARCS),
    "full": Sample("full", None, (0.05, 0.2, 0.8), FIGURE_ARCS + FULL_FIGURE_ARCS),
}


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def bench_kind(arc) -> str:
    if arc.timing_type == "combinational":
        return "combinational"
    if arc.timing_type in EDGE_TYPES:
        return "clocked"
    if arc.timing_type == "three_state_enable":
        return "enable"
    raise FindingError(f"{short(arc.cell)} {arc_label(arc)}: {arc.timing_type} arc has no wire bench")


def receiver_capacitance(library: dict, kit, receiver: str) -> float:
    cell = library[kit.cell_name(receiver)]
    value = cell.pins[RECEIVERS[receiver][0]].capacitance
    if value is None:
        raise FindingError(f"{receiver} has no capacitance on pin {RECEIVERS[receiver][0]}")
    return float(value)


def receiver_max_transition(library: dict, kit, receiver: str, header: Header) -> float:
    """max_transition of the receiving pin, or the library default, in seconds."""
    try:
        return max_transition(header, library[kit.cell_name(receiver)], RECEIVERS[receiver][0]) * header.time_unit
    except LibertyError as error:
        raise FindingError(f"receiver {receiver}: no max_transition to flag far-end slews against: {error}") from None


def plan_arc(cell, arc, slews, wires: list[Ladder], header: Header, receivers: dict[str, float]) -> WirePlan:
    """Window and step of every transient, from the shipped tables at the lumped load and the wire's RC."""
    kind = bench_kind(arc)
    timing = matching_timing(cell, arc)
    unit, farads = header.time_unit, header.capacitance_unit

    # The kit's index of a three-state output counts the pin's own capacitance, so the shipped value joins the
    # lookup load that sizes the windows; the deck adds nothing, because the extracted netlist already holds it
    own = liberty_pin_capacitance(cell, arc.output_pin) if arc.output_pin in three_state_outputs(cell) else 0.0

    shape = (len(arc.side_states), len(wires), len(slews))
    windows, steps = np.zeros(shape), np.zeros(shape)
    for l, ladder in enumerate(wires):
        receiver = max(receivers.values()) * farads
        load = (ladder.capacitance + receiver) / farads + own
        elmore = ladder.resistance * (ladder.capacitance / 2 + receiver)
        for s, slew in enumerate(slews):
            delay = max(lookup(timing.table(kind), slew, load) for kind in ("cell_rise", "cell_fall")) * unit
            slews_out = [lookup(timing.table(kind), slew, load) * unit for kind in ("rise_transition", "fall_transition")]
            windows[:, l, s] = max(WINDOW_MIN, WINDOW_DELAY * max(delay, 0.0) + WINDOW_SLEW * max(slews_out)
                                   + WIRE_SETTLE * elmore + RECEIVER_TIME)
            steps[:, l, s] = time_step(min(slews_out))
    return WirePlan(cell.name, arc, arc_label(arc), tuple(slews), windows, steps, kind, own)


def check_deck_size(plan: WirePlan, limit: int = DECK_TRANSIENTS) -> None:
    """Refuse an arc whose wire deck would hold more than limit transients."""
    if plan.transients > limit:
        raise FindingError(f"{short(plan.cell)} {plan.label}: {plan.transients} transients in one deck, "
                           f"more than {limit}")


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

def slowest_points(plan: WirePlan, outcome: WireOutcome) -> tuple[list[Point], list[str]]:
    """For each receiver, length, slew, input edge and far edge, the side state of the latest far-end arrival."""
    nstates, nlengths, nslews = plan.windows.shape
    chosen, holes = [], []
    for l in range(nlengths):
        for r in range(nslews):
            by_state = [outcome.points.get((s, l, r)) for s in range(nstates)]
            if any(points is None for points in by_state):
                holes.append(f"{short(plan.cell)} {plan.label} length {l} slew {plan.slews[r]:g} ns: "
                             "a side state failed, so the slowest can't be picked")
                continue

            # States of an enable arc drive opposite far edges, so only states of one far edge compete
            groups: dict[tuple, dict[int, Point]] = {}
            for s, points in enumerate(by_state):
                for index, point in enumerate(points):
                    groups.setdefault((index, point.tail.edge), {})[s] = point
            for key in sorted(groups):
                candidates = groups[key]
                state = max(sorted(candidates), key=lambda s: (candidates[s].arrival, -s))
                chosen.append(candidates[state])
    return chosen, holes


# ---------------------------------------------------------------------------
# Worst points
# ---------------------------------------------------------------------------

def worst_tails(points, count: int = WORST) -> list[Point]:
    """Points of the largest hidden tail at 98%; ties go to the smaller key."""
    return sorted(points, key=lambda point: (-point.hidden, point.key))[:count]


def worst_differences(points, count: int = WORST) -> list[Point]:
    """Points of the largest receiver delay difference in magnitude; ties go to the smaller key."""
    return sorted(points, key=lambda point: (-abs(point.difference), point.key))[:count]


# ---------------------------------------------------------------------------
# Article figures
# ---------------------------------------------------------------------------

# The article's values as they stand, with the section or row they are read from
ARTICLE = {
    "drop":   ("15 percent change in slew for a 5 percent variation in voltage",
               "Supply Voltage Variations, text of Figure 3"),
    "fit":    ("as much as 10 percent error from the dashed linear reference",
               "Supply Voltage Variations, text of Figure 3"),
    "spread": ("more than 7 percent variation in slew for temperatures that vary by as much as 30 C; "
               "Table 1 first row '-2 112', last row '130 143'",
               "Temperature Variations, text and Table 1"),
    "pair":   ("50 picoseconds in slew variation between the global 80 to 20 percent thresholds and "
               "the 80 to 40 percent pair",
               "Waveform Shapes, text of Figure 1"),
}


@dataclass
class SlewFigures:
    """Lumped-load slews of one arc and output edge at the figure point; seconds."""
    cell:     str
    arc:      str
    edge:     str
    state:    str
    supplies: tuple
    temps:    tuple
    slews:    np.ndarray      # [temperature, supply]

    @property
    def drop(self) -> float:
        """Slew change in % when the supply falls by SUPPLY_DROP from the corner's own."""
        return 100.0 * (self.slews[0, 0] / self.slews[0, -1] - 1.0)

    @property
    def fit_error(self) -> float:
        """Worst departure in % of the direct slew from the line through both ends of the drop."""
        return line_error(self.supplies, self.slews[0])

    @property
    def spread(self) -> float:
        """Slew change in % over TEMP_SPREAD at the corner's own supply."""
        return 100.0 * (self.slews[-1, -1] / self.slews[0, -1] - 1.0)


def line_error(supplies, slews) -> float:
    """Largest |direct - line| over direct in %, the line joining the first and last points."""
    supplies, slews = np.asarray(supplies, dtype=float), np.asarray(slews, dtype=float)
    if len(supplies) < 3 or supplies.shape != slews.shape:
        raise FindingError(f"a line error needs three or more matching points, got {len(supplies)} and {len(slews)}")
    if not np.all(np.isfinite(slews)) or np.any(slews <= 0):
        raise FindingError("a line error needs positive finite slews")
    line = slews[0] + (supplies - supplies[0]) * (slews[-1] - slews[0]) / (supplies[-1] - supplies[0])
    return float(np.max(np.abs(slews - line) / slews) * 100.0)


def figure_supplies() -> tuple[float, ...]:
    vdd = parse_corner(CORNER).vdd
    low = vdd * (1.0 - SUPPLY_DROP)
    return tuple(round(low + n * (vdd - low) / SUPPLY_STEPS, 6) for n in range(SUPPLY_STEPS + 1))


def figure_temps() -> tuple[float, ...]:
    temp = parse_corner(CORNER).temp
    return (temp, temp + TEMP_SPREAD)


def figure_bench(kit, arc, netlists: Path, build: Path, temps=None, supplies=None) -> Bench:
    """Lumped-load bench of an arc into a three-state output, over the figure supplies and temperatures.

    The deck's capacitor is the figure load alone, because the extracted
    netlist already holds Z's own capacitance. The shipped tables count Z in
    their load index, so they size the windows at the figure load plus Z's
    shipped capacitance of each sizing corner.
    """
    corner = parse_corner(CORNER)
    temps = tuple(temps or figure_temps())
    supplies = tuple(supplies or figure_supplies())
    name = short(arc.cell)
    sizing = sizing_cells(kit, corner.process, temps, min(supplies), name)
    nstates = len(arc.side_states)
    windows, steps, plans = None, None, []
    for header, shipped in sizing:
        if arc.output_pin not in three_state_outputs(shipped):
            raise FindingError(f"{shipped.name}: {arc.output_pin} is not a three-state output")
        own = liberty_pin_capacitance(shipped, arc.output_pin)
        timing = matching_timing(shipped, arc)
        plan = ArcPlan(shipped.name, arc, np.array([FIGURE_SLEW]), np.array([FIGURE_LOAD + own]),
                                    {kind: timing.table(kind) for kind in TABLE_EDGE}, own)
        more, finer = expected_windows(plan, header, nstates)
        windows = more if windows is None else np.maximum(windows, more)
        steps = finer if steps is None else np.minimum(steps, finer)
        plans.append(plan)

    label = "_".join(f"{temp:g}" for temp in temps)
    folder = Path(build) / "runs" / "slew_tail" / f"{sizing[0][1].name}__{arc_label(arc)}" / "figure"
    sweep = f"{corner.process}_{min(supplies):.3f}V_to_{max(supplies):.3f}V_{len(supplies)}_at_{label}C"
    bench_corner = Corner(sweep, corner.process, temps[0], min(supplies))
    bench = Bench(plans[0], bench_corner, sizing[0][0], cell_netlist(netlists, kit.cell_name(name)),
                               kit.model_library(), folder, windows, steps, np.ones(windows.shape, dtype=bool),
                               supplies, temps)
    if bench.transients > DECK_TRANSIENTS:
        raise FindingError(f"{name} {arc_label(arc)}: one figure deck of {bench.transients} transients, more than "
                           f"{DECK_TRANSIENTS}")
    return bench


def run_figure_bench(bench: Bench) -> DeckResult:
    plan = bench.plan
    edges = (len(plan.arc.side_states), 2, 1, 1)
    results = [ArcResult(plan, np.full(edges, np.nan), np.full(edges, np.nan), np.full(edges, np.nan))
               for _ in range(bench.sweeps)]
    run_with_rerun(bench, results)
    shape = (len(bench.temperatures), len(bench.swept)) + edges
    found = DeckResult(plan, bench.header, bench.temperatures, bench.swept,
                                    np.stack([result.delay for result in results]).reshape(shape),
                                    np.stack([result.transition for result in results]).reshape(shape),
                                    transients=bench.transients)
    for result in results:
        found.holes += result.holes
    if not found.holes:
        shutil.rmtree(bench.folder, ignore_errors=True)
    return found


def figure_deck(kit, cell, arc, netlists: Path, build: Path) -> DeckResult:
    """Lumped-load runs of one figure arc over the figure supplies and temperatures."""
    if arc.output_pin in three_state_outputs(cell):
        return run_figure_bench(figure_bench(kit, arc, netlists, build))
    return sweeps.direct_deck(kit, parse_corner(CORNER).process, figure_temps(), figure_supplies(),
                                    short(cell.name), arc, [FIGURE_SLEW], [FIGURE_LOAD], netlists, build)


def slew_figures(outcome, cell: str, arc, kit) -> list[SlewFigures]:
    """Per output edge, the slews of the side state with the largest delay at the corner itself."""
    if outcome.holes:
        raise FindingError(f"{short(cell)} {arc_label(arc)} article run: {'; '.join(outcome.holes[:3])}")
    found = []
    for edge in ("rise", "fall"):
        sources = kind_sources(arc)[f"cell_{edge}"]
        nominal = {pair: float(outcome.delay[0, -1, pair[0], pair[1], 0, 0]) for pair in sources}
        state, input_edge = max(sorted(nominal), key=lambda pair: nominal[pair])
        slews = np.asarray(outcome.transition[:, :, state, input_edge, 0, 0], dtype=float)
        if not np.all(np.isfinite(slews)):
            raise FindingError(f"{short(cell)} {arc_label(arc)} article run has a non-finite {edge} slew")
        found.append(SlewFigures(cell, arc_label(arc), edge, arc.side_states[state].label,
                                 tuple(outcome.supplies), tuple(outcome.temps), slews))
    return found


# ---------------------------------------------------------------------------
# Whole finding
# ---------------------------------------------------------------------------

@dataclass
class FindingResult:
    sample:   str
    wires:    list[Ladder]
    slews:    tuple
    arcs:     list[tuple[str, str]] = field(default_factory=list)
    points:   list[Point] = field(default_factory=list)
    figures:  list[SlewFigures] = field(default_factory=list)
    pair_points: list[Point] = field(default_factory=list)    # far-end waveforms of the threshold pair
    thresholds: object = None
    holes:    list[str] = field(default_factory=list)
    decks:    int = 0
    transients: int = 0
    core_seconds: float = 0.0
    estimate: float = 0.0
    cells:    tuple = DRIVERS
    kinds:    dict = field(default_factory=dict)         # (cell, arc) -> bench kind
    skipped:  list[str] = field(default_factory=list)    # arcs that do not drive the wire, with the reason
    max_transitions: dict = field(default_factory=dict)  # receiver -> max_transition of its input pin (s)


def check_cells(cells) -> tuple[str, ...]:
    cells = tuple(cells)
    unknown = [cell for cell in cells if cell not in DRIVERS]
    if unknown or not cells:
        raise FindingError(f"cells {', '.join(unknown) or '(none)'} are not driving cells of this finding "
                           f"({', '.join(DRIVERS)})")
    return tuple(cell for cell in DRIVERS if cell in cells)


def chosen_arcs(kit, sample: Sample, library: dict, cells=DRIVERS) -> tuple[list[tuple[object, object]], list[str]]:
    """Arcs of the sample on the given cells, and the arcs left out because they do not drive the wire."""
    found, skipped = [], []
    for name in cells:
        cell = library[kit.cell_name(name)]
        for arc in build_arcs(cell):
            if sample.arcs is not None and (name, arc_label(arc)) not in sample.arcs:
                continue
            if arc.timing_type in NOT_DRIVING:
                skipped.append(f"{name} {arc_label(arc)} is not run, because {NOT_DRIVING[arc.timing_type]}")
                continue
            found.append((cell, arc))
    if sample.arcs is not None:
        labels = {(short(cell.name), arc_label(arc)) for cell, arc in found}
        missing = [f"{cell} {label}" for cell, label in sample.arcs if cell in cells and (cell, label) not in labels]
        if missing:
            raise FindingError(f"sample arcs not found: {', '.join(missing)}")
    return found, skipped


def figure_arcs(kit, library: dict, sample: Sample, cells=DRIVERS) -> list[tuple[object, object]]:
    """The sample's figure arcs on the given cells."""
    return chosen_arcs(kit, Sample("figures", sample.figures, ()), library,
                       tuple(cell for cell in cells if cell in dict(sample.figures)))[0]


def pair_arcs(sample: Sample, cells=DRIVERS) -> list[tuple[str, str | None]]:
    """Arcs that give a far-end waveform for the threshold pair; None takes any arc of the cell."""
    found = [(PAIR_DRIVER, None)] if PAIR_DRIVER in cells else []
    return found + [(cell, label) for cell, label in FULL_FIGURE_ARCS
                    if (cell, label) in sample.figures and cell in cells]


def pair_point(points: list[Point], cell: str, label: str | None, slews) -> Point | None:
    """Far-end rise into inv_1 on the longest wire at the slowest input slew."""
    candidates = [point for point in points if short(point.cell) == cell and label in (None, point.arc)
                  and point.receiver == "inv_1" and point.tail.edge == "rise" and point.length == max(LENGTHS)
                  and point.slew == max(slews)]
    return min(candidates, key=lambda point: point.key) if candidates else None


def estimate_seconds(plans: list[WirePlan], figure_arcs_: list) -> tuple[int, int, float]:
    decks_count, transients, seconds = 0, 0, 0.0
    for plan in plans:
        cost = WIRE_COST.get(short(plan.cell), max(WIRE_COST.values()))
        ramp_points = plan.windows.shape[1] * plan.windows.shape[2] * 2
        decks_count += 2
        transients += plan.transients + ramp_points
        ramp_cost = RAMP_COST.get(short(plan.cell), RAMP_DEFAULT)
        seconds += 2 * MODEL_LOAD + plan.transients * cost + ramp_points * ramp_cost
    sweep_count = len(figure_temps()) * len(figure_supplies())
    for cell, arc in figure_arcs_:
        count = 2 * sweep_count * len(arc.side_states)
        decks_count += 1
        transients += count
        seconds += MODEL_LOAD + count * TRANSIENT_COST.get(short(cell.name), max(TRANSIENT_COST.values()))
    return decks_count, transients, seconds


def plan_finding(kit, sample: str, cells=DRIVERS) -> tuple[FindingResult, Header, list[WirePlan], list, dict]:
    if sample not in SAMPLES:
        raise FindingError(f"unknown sample '{sample}' (known: {', '.join(SAMPLES)})")
    chosen = SAMPLES[sample]
    cells = check_cells(cells)
    wires = kit_ladders(kit)
    try:
        header, library = corner_library(kit, CORNER, list(DRIVERS) + [r for r in RECEIVERS if r not in DRIVERS])
    except (LibertyError, KitError) as error:
        raise FindingError(f"shipped corner {CORNER}: {error}") from None
    receivers = {receiver: receiver_capacitance(library, kit, receiver) for receiver in RECEIVERS}
    limits = {receiver: receiver_max_transition(library, kit, receiver, header) for receiver in RECEIVERS}
    arcs, skipped = chosen_arcs(kit, chosen, library, cells)
    plans = [plan_arc(cell, arc, chosen.slews, wires, header, receivers) for cell, arc in arcs]
    for plan in plans:
        check_deck_size(plan)
    figures = figure_arcs(kit, library, chosen, cells)
    result = FindingResult(sample, wires, chosen.slews, [(short(plan.cell), plan.label) for plan in plans],
                           thresholds=header.thresholds, cells=cells, skipped=skipped,
                           kinds={(short(plan.cell), plan.label): plan.kind for plan in plans},
                           max_transitions=limits)
    result.estimate = estimate_seconds(plans, figures)[2]
    return result, header, plans, figures, library


def run_finding(kit, sample: str, build: Path, netlists: Path, workers: int | None = None,
                announce=print, cells=DRIVERS) -> FindingResult:
    result, header, plans, figures, _ = plan_finding(kit, sample, cells)
    decks_count, transients, seconds = estimate_seconds(plans, figures)
    announce(f"slew-tail finding, sample {sample}: {len(plans)} arcs, about {decks_count} decks, {transients} "
             f"transients and {seconds:.0f} core-s estimated before the run")
    if sample == "full" and seconds > FULL_ALLOWANCE:
        announce(f"slew-tail finding: the estimate is above the full sample's {FULL_ALLOWANCE:.0f} core-s")
    began = children_seconds()

    # Wire decks and the article's lumped-load decks run together
    tasks = [("wire", plan) for plan in plans] + [("figure", item) for item in figures]

    def one(task):
        kind, item = task
        if kind == "wire":
            return run_wire_deck(item, result.wires, kit, netlists, header, build)
        cell, arc = item
        return figure_deck(kit, cell, arc, netlists, build)

    outcomes = run_all(tasks, one, workers, "slew-tail wire and article decks")
    chosen: dict[str, list[Point]] = {}
    for (kind, item), outcome in zip(tasks, outcomes):
        result.decks += 1
        result.transients += int(getattr(outcome, "transients", 0))
        if kind == "wire":
            result.holes += outcome.holes
            points, holes = slowest_points(item, outcome)
            result.holes += holes
            chosen[(item.cell, item.label)] = points
        else:
            try:
                result.figures += slew_figures(outcome, item[0].name, item[1], kit)
            except FindingError as error:
                result.holes.append(str(error))

    # Ramps of the measured slews replace the wire at each receiver
    ramp_tasks = [(plan, ramp_groups(chosen[(plan.cell, plan.label)])) for plan in plans
                  if chosen[(plan.cell, plan.label)]]

    def ramp(task):
        plan, groups = task
        folder = Path(build) / "runs" / "slew_tail" / f"{plan.cell}__{plan.label.replace(' ', '_')}" / "ramp"
        return run_ramp_deck(groups, kit, netlists, header, folder,
                             f"scaling-audit slew tail ramps {plan.cell} {plan.label} {CORNER}")

    for (plan, groups), holes in zip(ramp_tasks, run_all(ramp_tasks, ramp, workers, "slew-tail ramp decks")):
        result.decks += 1
        result.transients += len(groups)
        result.holes += holes
    for plan in plans:
        for point in chosen[(plan.cell, plan.label)]:
            if np.isfinite(point.ramp_delay):
                result.points.append(point)
    result.core_seconds = children_seconds() - began

    # Far-end waveforms of the article's threshold pair
    for cell, label in pair_arcs(SAMPLES[sample], result.cells):
        found = pair_point(result.points, cell, label, result.slews)
        if found is None:
            where = " ".join(name for name in (cell, label) if name)
            result.holes.append(f"no far-end rise of {where} into inv_1 on the longest wire at the slowest input, "
                                "so the article's threshold pair has no waveform of it")
        else:
            result.pair_points.append(found)
    for point in result.points:
        if all(point is not kept for kept in result.pair_points):
            point.waveform = None
    return result


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def ps(value: float) -> str:
    return "-" if not np.isfinite(value) else f"{value * 1e12:.2f}"


def above_limit(point: Point, limits: dict) -> bool:
    """True where the far-end slew lies above the receiver's max_transition; a slew exactly at it is inside."""
    if point.receiver not in limits:
        raise FindingError(f"receiver {point.receiver} has no max_transition, so its far-end slews can't be flagged")
    return point.tail.slew > limits[point.receiver]


def difference_text(point: Point) -> str:
    """Receiver delay difference in ps where the ramp's delay is under 40 ps in magnitude, else in % of it."""
    return report.shown_error(point.wire_delay, point.ramp_delay)


def arc_points(result: FindingResult) -> dict[tuple[str, str], list[Point]]:
    found = {key: [] for key in result.arcs}
    for point in result.points:
        found.setdefault((short(point.cell), point.arc), []).append(point)
    return found


def histograms(points: list[Point]) -> tuple[np.ndarray, np.ndarray]:
    tails = report.binned([point.hidden * 1e12 for point in points], TAIL_EDGES) if points \
        else np.zeros(len(TAIL_LABELS), dtype=int)
    differences = report.binned([point.difference * 1e12 for point in points], DELAY_EDGES) if points \
        else np.zeros(len(DELAY_LABELS), dtype=int)
    return tails, differences


POINT_HEADING = (f"{'receiver':<9} {'wire um':>7} {'slew ns':>7} {'in':<4} {'far':<4} {'slew':>8} {'max_tr':<6} "
                 f"{'to 95%':>8} {'ramp':>8} {'to 98%':>8} {'ramp':>8} {'hidden':>8} {'share':>6} "
                 f"{'rx wire':>8} {'rx ramp':>8} {'diff':>7} {'shown':>10} {'slew w':>8} {'slew r':>8}  side state")


def point_lines(points: list[Point], limits: dict, indent: str = "") -> list[str]:
    lines = [indent + POINT_HEADING]
    for point in points:
        tail = point.tail
        flag = "above" if above_limit(point, limits) else "-"
        lines.append(
            f"{indent}{point.receiver:<9} {point.length:7g} {point.slew:7g} {point.input_edge:<4} {tail.edge:<4} "
            f"{ps(tail.slew):>8} {flag:<6} {ps(tail.beyond(0.95)):>8} {ps(tail.ramp[0.95] - tail.far):>8} "
            f"{ps(tail.beyond(0.98)):>8} {ps(tail.ramp[0.98] - tail.far):>8} {ps(point.hidden):>8} "
            f"{100 * point.hidden_share:5.0f}% {ps(point.wire_delay):>8} {ps(point.ramp_delay):>8} "
            f"{ps(point.difference):>7} {difference_text(point):>10} {ps(point.wire_slew):>8} "
            f"{ps(point.ramp_slew):>8}  {point.state}")
    return lines


def wire_lines(result: FindingResult) -> list[str]:
    first = result.wires[0]
    lines = [f"wires: {WIRE_LAYER} at minimum width from {first.source}, {SECTIONS} pi sections each, "
             f"into {', '.join(RECEIVERS)} with {RECEIVER_LOAD * 1e15:g} fF on each receiver output"]
    lines += [f"  {ladder.length:6g} um  {ladder.resistance:8.1f} ohm  {ladder.capacitance * 1e15:7.2f} fF"
              for ladder in result.wires]
    return lines


# Bench of each kind of arc, as the reports describe it
BENCH_NOTES = {
    "clocked": "a clock-to-output arc runs on the flip-flop bench of the characterisation: the first clock edge "
               "sets the opposite level, the data pin toggles as the clock falls, and the measured clock edge "
               "follows at least 5 ns of clock low",
    "enable":  f"an enable arc starts with the output released and the wire held at the opposite level through "
               f"{HOLD_OHMS / 1e3:g} kohm, and the hold is let go in {LET_GO * 1e12:g} ps as the enable ramp begins",
}


def bench_notes(result) -> list[str]:
    return [note for kind, note in BENCH_NOTES.items() if kind in result.kinds.values()]


def limit_text(result) -> str:
    return ", ".join(f"{receiver} {RECEIVERS[receiver][0]} {ps(limit)} ps"
                     for receiver, limit in result.max_transitions.items())


def explanation(result) -> list[str]:
    return [
        f"corner {CORNER}; every side state runs, and each receiver, wire, input slew, input edge and far-end edge "
        "keeps the state of the latest far-end arrival at the delay threshold",
        "slew: far end at the header's slew thresholds over the derate; to 95% and to 98%: time from the threshold "
        "reached last to that share of the swing, measured and on a straight ramp of the same slew",
        "hidden: the measured time to 98% less the ramp's, in ps and as a share of the slew",
        "rx wire and rx ramp: receiver delay driven by the far-end waveform, and by a straight ramp of the "
        "measured slew in a second run; diff is wire less ramp in ps, and shown gives it in ps where the ramp's "
        f"delay is under {report.PS_BELOW * 1e12:g} ps in magnitude, else in % of the ramp's",
        "max_tr: above where the far-end slew lies above the max_transition of the receiver's input pin ("
        + limit_text(result) + "); a slew exactly at it is inside",
    ] + bench_notes(result)


def figure_sweep(result: FindingResult) -> tuple[tuple, tuple]:
    """Supplies and temperatures that the article runs used."""
    if result.figures:
        return result.figures[0].supplies, result.figures[0].temps
    return figure_supplies(), figure_temps()


def figure_lines(result: FindingResult) -> list[str]:
    supplies, temps = figure_sweep(result)
    lines = [f"article figures at {CORNER}, lumped load {FIGURE_LOAD:g} pF, input slew {FIGURE_SLEW:g} ns; "
             f"supplies {', '.join(f'{v:.3f}' for v in supplies)} V, "
             f"temperatures {', '.join(report.celsius(t) for t in temps)}; they gate nothing",
             f"  {'cell':<10} {'arc':<24} {'edge':<5} {'slew ps':>8} {'-5% V':>7} {'line':>6} "
             f"{'+30 C':>6}  side state"]
    for figure in result.figures:
        lines.append(f"  {short(figure.cell):<10} {figure.arc:<24} {figure.edge:<5} {ps(figure.slews[0, -1]):>8} "
                     f"{figure.drop:+6.1f}% {figure.fit_error:5.2f}% {figure.spread:+5.1f}%  {figure.state}")
    lines += [f"  {note}" for note in figure_notes(result)]
    for key, (value, where) in ARTICLE.items():
        lines.append(f"  article ({where}): {value}")
    for point in result.pair_points:
        lines.append(f"  far-end waveform of {short(point.cell)} {point.arc} on {point.length:g} um into "
                     f"{point.receiver}, input slew {point.slew:g} ns, far-end {point.tail.edge}: slew "
                     f"{ps(point.tail.slew)} ps at the header's pair, {ps(point.tail.narrow)} ps from the "
                     f"article's {ARTICLE_PAIR[0]:.0%} to {ARTICLE_PAIR[1]:.0%} pair scaled to the same span, "
                     f"difference {ps(point.tail.narrow - point.tail.slew)} ps")
    return lines


def report_lines(result: FindingResult) -> list[str]:
    lines = [
        f"slew tail on RC wires, sample {result.sample}: {len(result.arcs)} arcs, {len(result.points)} points, "
        f"input slews {', '.join(f'{slew:g}' for slew in result.slews)} ns",
        f"cost: {result.decks} decks, {result.transients} transients, {result.core_seconds:.0f} core-s of ngspice "
        f"CPU time, estimated {result.estimate:.0f} core-s before the run",
        f"holes: {len(result.holes)}",
    ] + wire_lines(result) + explanation(result)
    lines += result.skipped

    total_tails, total_differences = histograms(result.points)
    lines += ["", "hidden tail at 98%, every point"] + report.histogram_lines(total_tails, "  ", TAIL_LABELS, "hidden")
    lines += ["", "receiver delay difference, every point"] + \
        report.histogram_lines(total_differences, "  ", DELAY_LABELS, "wire - ramp")

    limits = result.max_transitions
    for (cell, label), points in arc_points(result).items():
        tails, differences = histograms(points)
        above = sum(above_limit(point, limits) for point in points)
        lines += ["", f"{cell} {label}: {len(points)} points, {above} far-end slews above the receiver's "
                      "max_transition"]
        lines += report.histogram_lines(tails, "  ", TAIL_LABELS, "hidden")
        lines += report.histogram_lines(differences, "  ", DELAY_LABELS, "wire - ramp")
        lines += ["  worst hidden tails"] + point_lines(worst_tails(points), limits, "    ")
        lines += ["  worst receiver delay differences"] + point_lines(worst_differences(points), limits, "    ")

    lines += [""] + figure_lines(result)
    if result.points:
        lines += ["", "every point"] + point_lines(sorted(result.points, key=lambda point: point.key), limits, "  ")
    if result.holes:
        lines += ["", f"holes ({len(result.holes)}), no figure given:"] + [f"  {hole}" for hole in result.holes]
    return lines


def summary_markdown(result: FindingResult, command: str, revision: str) -> str:
    lines = banner("slew_tail.md", "far-end slew tail on RC wires") + [
        "# Slew tail on RC wires",
        "",
        "## 1 Run",
        "",
        f"The figures below were made by `{command}` at commit {revision}. Each arc drives a {SECTIONS}-section "
        f"{WIRE_LAYER} line into a receiving cell at {CORNER}, over every side state, and each point keeps the state "
        f"of the latest far-end arrival for its far-end edge. "
        + "".join(f"{note[0].upper()}{note[1:]}. " for note in bench_notes(result))
        + f"The run took {result.decks} decks and {result.transients} transients, with "
        f"{result.core_seconds:.0f} core-s of ngspice CPU time against {result.estimate:.0f} core-s estimated, and "
        f"left {len(result.holes)} holes. "
        + " ".join(f"{reason}." for reason in result.skipped),
        "",
        f"The hidden tail is the time from the upper slew threshold to 98% of the swing, less the same time on a "
        f"straight ramp of the measured slew. The receiver is run twice, once on the far-end waveform and once on "
        f"that ramp in place of the wire, and the delay difference is the first less the second. The difference is "
        f"given in % of the ramp's receiver delay where that delay is at least {report.PS_BELOW * 1e12:g} ps in "
        f"magnitude, and in ps elsewhere, because a percentage of a near-zero delay means nothing.",
        "",
        f"A far-end slew above the max_transition of the receiver's input pin at {CORNER} ({limit_text(result)}) "
        "is flagged, because no legal path drives the receiver with it. A slew exactly at the limit is inside.",
        "",
        "## 2 Wires",
        "",
        f"The table gives each wire, read from `{Path(result.wires[0].source).name}` at the minimum width of "
        f"{WIRE_LAYER}. Every receiver output carries {RECEIVER_LOAD * 1e15:g} fF.",
        "",
        "| length (um) | R (ohm) | C (fF) |",
        "|---:|---:|---:|",
    ]
    lines += [f"| {ladder.length:g} | {ladder.resistance:.1f} | {ladder.capacitance * 1e15:.2f} |"
              for ladder in result.wires]
    limits = result.max_transitions
    lines += ["", "## 3 Arcs", "",
              "The table gives, per arc, the largest hidden tail and the largest receiver delay difference in "
              "magnitude over its points, with the ramp's receiver delay at that point, and the number of far-end "
              "slews above the receiver's max_transition.", "",
              "| cell | arc | points | slews above max_transition | hidden tail (ps) | share of slew | "
              "delay difference | receiver ramp (ps) |",
              "|---|---|---:|---:|---:|---:|---:|---:|"]
    for (cell, label), points in arc_points(result).items():
        if not points:
            lines.append(f"| {cell} | {label} | 0 | - | - | - | - | - |")
            continue
        tail, difference = worst_tails(points, 1)[0], worst_differences(points, 1)[0]
        above = sum(above_limit(point, limits) for point in points)
        lines.append(f"| {cell} | {label} | {len(points)} | {above} | {ps(tail.hidden)} | "
                     f"{100 * tail.hidden_share:.0f}% | {difference_text(difference)} | "
                     f"{ps(difference.ramp_delay)} |")
    lines += ["", "## 4 Worst points", "", "The table gives the five largest hidden tails over every arc.", "",
              "| cell | arc | receiver | wire (um) | input slew (ns) | far edge | slew (ps) | above max_transition | "
              "hidden (ps) | receiver wire (ps) | receiver ramp (ps) |",
              "|---|---|---|---:|---:|---|---:|---|---:|---:|---:|"]
    for point in worst_tails(result.points):
        lines.append(f"| {short(point.cell)} | {point.arc} | {point.receiver} | {point.length:g} | {point.slew:g} | "
                     f"{point.tail.edge} | {ps(point.tail.slew)} | {'yes' if above_limit(point, limits) else 'no'} | "
                     f"{ps(point.hidden)} | {ps(point.wire_delay)} | {ps(point.ramp_delay)} |")
    if result.holes:
        lines += ["", "## 5 Holes", "", "These runs failed, and their points have no figure.", ""]
        lines += [f"- {hole}" for hole in result.holes]
    return "\n".join(lines) + "\n"


def header_pair(result: FindingResult, edge: str) -> str:
    lower = getattr(result.thresholds, f"slew_lower_{edge}")
    upper = getattr(result.thresholds, f"slew_upper_{edge}")
    return f"{lower:.0%} to {upper:.0%}"


def figure_notes(result: FindingResult) -> list[str]:
    """Sentences on the figure arcs that run on other benches or in the full sample only."""
    cells = {short(figure.cell) for figure in result.figures}
    notes = []
    if "ebufn_4" in cells:
        notes.append(f"ebufn_4 runs from A with TE_B low. Its load capacitor is the {FIGURE_LOAD:g} pF alone, because "
                     "the extracted netlist already holds Z's own capacitance, and the shipped tables size its "
                     "windows at that load plus Z's shipped pin capacitance.")
    if "sdfxtp_1" in cells:
        notes.append(f"sdfxtp_1 runs CLK to Q on the flip-flop bench of the characterisation, and "
                     f"{FIGURE_SLEW:g} ns is its clock slew.")
    full_only = [cell for cell, _ in FULL_FIGURE_ARCS if cell in result.cells]
    if full_only and result.sample in SAMPLES:
        left = [cell for cell, label in FULL_FIGURE_ARCS
                if cell in result.cells and (cell, label) not in SAMPLES[result.sample].figures]
        notes.append(f"The figure arcs of {' and '.join(full_only)} run in the full sample only, to keep the CI "
                     f"sample within its allowance" + (", so this run has none of them." if left else "."))
    return notes


def article_markdown(result: FindingResult, command: str, revision: str) -> str:
    supplies, temps = figure_sweep(result)
    lines = banner("article_figures.md", "the reference article's figures on our cells") + [
        "# Article figures on the audited cells",
        "",
        "## 1 Run",
        "",
        f"The figures below were made by `{command}` at commit {revision}. They recompute the figures of the "
        f"article \"Cell models for VDSM timing sign-off\" on the audited cells with the article's own definitions, "
        f"and they gate nothing. The article's values were measured on its own 180-nm technology and are quoted "
        f"as they stand. The copy comes from a scan, so its Table 1 carries damaged characters.",
        "",
        f"Each arc runs at {CORNER} on a lumped load of {FIGURE_LOAD:g} pF with an input slew of {FIGURE_SLEW:g} ns, "
        f"on the side state of the largest delay at the corner itself. The supplies are "
        f"{', '.join(f'{v:.3f}' for v in supplies)} V at {report.celsius(temps[0])}, and the temperatures are "
        f"{' and '.join(report.celsius(t) for t in temps)} at {supplies[-1]:.3f} V."
        + "".join(f" {note}" for note in figure_notes(result)),
        "",
        "## 2 Definitions",
        "",
        "The table gives each figure as it is computed here.",
        "",
        "| figure | definition |",
        "|---|---|",
        f"| supply drop | slew at {supplies[0]:.3f} V over slew at {supplies[-1]:.3f} V, less 1 |",
        f"| line error | largest distance of the slew from the line through both ends of the drop, over the direct slew |",
        f"| temperature spread | slew at {report.celsius(temps[-1])} over slew at {report.celsius(temps[0])}, less 1 |",
        f"| threshold pair | one far-end waveform at the header's pair, and at the article's {ARTICLE_PAIR[0]:.0%} to "
        f"{ARTICLE_PAIR[1]:.0%} pair scaled to the header's span |",
        "",
        "## 3 Supply and temperature",
        "",
        "The table gives the figures per arc and output edge.",
        "",
        "| cell | arc | edge | side state | slew (ps) | supply drop | line error | temperature spread |",
        "|---|---|---|---|---:|---:|---:|---:|",
    ]
    for figure in result.figures:
        lines.append(f"| {short(figure.cell)} | {figure.arc} | {figure.edge} | {figure.state} | "
                     f"{ps(figure.slews[0, -1])} | {figure.drop:+.1f}% | {figure.fit_error:.2f}% | "
                     f"{figure.spread:+.1f}% |")
    lines += ["", "## 4 Threshold pair", ""]
    if not result.pair_points:
        lines.append("No far-end waveform was measured, so this figure was not computed.")
    else:
        first = result.pair_points[0]
        lines += [f"Each waveform is the far end of one arc on {first.length:g} um of {WIRE_LAYER} into "
                  f"{first.receiver}, with the slowest input slew of the sample and a far-end rise. The table gives "
                  f"its slew at the header's pair and at the article's {ARTICLE_PAIR[0]:.0%} to "
                  f"{ARTICLE_PAIR[1]:.0%} pair scaled to the header's span.", "",
                  "| cell | arc | wire (um) | input slew (ns) | header pair | header (ps) | article, scaled (ps) | "
                  "difference (ps) |",
                  "|---|---|---:|---:|---|---:|---:|---:|"]
        for point in result.pair_points:
            lines.append(f"| {short(point.cell)} | {point.arc} | {point.length:g} | {point.slew:g} | "
                         f"{header_pair(result, point.tail.edge)} | {ps(point.tail.slew)} | {ps(point.tail.narrow)} | "
                         f"{ps(point.tail.narrow - point.tail.slew)} |")
    lines += ["", "## 5 The article's values", "", "The table quotes the article beside the place it is read from.",
              "", "| figure | article | where |", "|---|---|---|"]
    names = {"drop": "supply drop", "fit": "line error", "spread": "temperature spread", "pair": "threshold pair"}
    for key, (value, where) in ARTICLE.items():
        lines.append(f"| {names[key]} | {value} | {where} |")
    return "\n".join(lines) + "\n"


def write_outputs(result: FindingResult, folder: Path, command: str, revision: str) -> list[Path]:
    folder = Path(folder)
    text, summary = write_reports(result, folder, command, revision, report_lines, "slew_tail.md", summary_markdown)
    article = folder / "article_figures.md"
    article.write_text(article_markdown(result, command, revision))
    tails, differences = {}, {}
    for point in result.points:
        cell = short(point.cell)
        tails[cell] = tails.get(cell, 0) + report.binned([point.hidden * 1e12], TAIL_EDGES)
        differences[cell] = differences.get(cell, 0) + report.binned([point.difference * 1e12], DELAY_EDGES)
    return [text, summary, article,
            report.write_histogram_png(folder / "hidden_tail.png", f"hidden slew tail, sample {result.sample}",
                                       tails, TAIL_LABELS, "time to 98% beyond the ramp's (ps)"),
            report.write_histogram_png(folder / "receiver_delay.png",
                                       f"receiver delay, far-end waveform less ramp, sample {result.sample}",
                                       differences, DELAY_LABELS, "delay difference (ps)")]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def run(args) -> int:
    cells = tuple(args.cells) if args.cells else DRIVERS

    def compute(kit, build):
        return run_finding(kit, args.sample, build, Path(args.netlists), workers=args.jobs, cells=cells)

    command = command_text("slew-tail", args.sample, None if cells == DRIVERS else cells)
    return run_command("slew-tail", args, command, compute, COMMAND_ERRORS + (CornerError, LibertyError, WireError),
                       write_outputs, report_lines)
