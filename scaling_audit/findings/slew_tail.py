# ---------------------------------------------------------------------------
# slew_tail.py    far-end slew tail of cells on RC wires
# ---------------------------------------------------------------------------

import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import decks, sweeps
from ..arcs import EDGE_TYPES, build_arcs, three_state_edge
from ..benches.bench import (SUPPLY_NETS, ArcPlan as BenchPlan, ArcResult, Bench, CharacteriseError, expected_windows,
                             net, output_edge, subckt_ports)
from ..benches.run import run_with_rerun
from ..benches.sequential import clock_period, data_alters
from ..benches.settings import (DATA_STEP, DECK_TRANSIENTS, EDGES, START, TAIL, WINDOW_DELAY, WINDOW_MIN,
                                WINDOW_SLEW, time_step)
from ..characterise import TABLE_EDGE
from ..shipped_tables import corner_library, liberty_pin_capacitance, matching_timing, three_state_outputs
from ..corners import Corner, CornerError, parse_corner
from ..kit import KitError, open_kit
from ..liberty.read import Header, LibertyError
from ..repository import source_revision
from ..measure import MeasureError, crossings, measure_edge, settled
from ..paths import WIRE_LAYER, wire_layer
from ..rawfile import RawFileError, read_raw
from ..simulate import run_all, run_deck
from ..spef import SpefError, Wire, wire_elements
from ..sweeps import DeckResult, sizing_cells
from ..table import TableError, lookup
from . import report
from .supply import FindingError, arc_label, short
from .temperature import MODEL_LOAD, TRANSIENT_COST, children_seconds, kind_sources

CORNER         = "tt_025C_1v80"
LENGTHS        = (500.0, 1000.0, 2000.0)    # um of met2 at minimum width
SECTIONS       = 10                         # pi sections of every wire
TAIL_LEVELS    = (0.95, 0.98)               # shares of the swing past the upper threshold
ARTICLE_PAIR   = (0.4, 0.8)                 # the article's narrower threshold pair
RECEIVER_LOAD  = 5e-15                      # on every receiver output (F)
WIRE_SETTLE    = 10.0                       # window multiple of the wire's Elmore constant
RECEIVER_TIME  = 300e-12                    # window added for the receiver (s)
HOLD_OHMS      = 1000.0                     # hold of a released output at the opposite level
LET_GO         = 1e-12                      # hold let go over this as the enable ramp begins (s)
WORST          = 5
FULL_ALLOWANCE = 10000.0                    # core-s of the full sample

# Cost per wire transient, two drivers, ladders and receivers in one deck, and
# per ramp transient of the receivers (s); ebufn_4 and sdfxtp_1 from their
# full sample at d47b3b0
WIRE_COST = {"clkbuf_8": 0.15, "mux2i_1": 0.15, "a2111oi_2": 0.35, "fa_1": 0.35, "ebufn_4": 0.9, "sdfxtp_1": 2.3}
RAMP_COST = {"ebufn_4": 1.8, "sdfxtp_1": 0.9}
RAMP_DEFAULT = 0.08

# Receiving cells: input pin, output pin and whether they invert
RECEIVERS = {
    "inv_1":    ("A", "Y", True),
    "clkbuf_8": ("A", "X", False),
}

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
# Tail of one waveform
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Tail:
    """Far-end figures of one edge; times in seconds."""
    edge:      str
    near:      float      # time at the slew threshold reached first
    far:       float      # time at the slew threshold reached last
    middle:    float      # time at the delay threshold
    slew:      float      # header slew
    reached:   dict       # share of the swing -> time
    ramp:      dict       # share of the swing -> time on the straight ramp of the same slew
    narrow:    float      # slew from the article's pair, scaled to the header's pair

    def beyond(self, share: float) -> float:
        return self.reached[share] - self.far

    def hidden(self, share: float) -> float:
        return self.reached[share] - self.ramp[share]

    def ramp_length(self) -> float:
        return self.ramp[1.0] - self.ramp[0.0]


def progress_crossing(time, wave, share: float, edge: str, v_from: float, v_to: float, start: float,
                      stop: float, label: str) -> float:
    """Time the waveform passes a share of its swing from v_from to v_to, exactly once."""
    level = v_from + share * (v_to - v_from)
    found = [(t, direction) for t, direction in crossings(time, wave, level) if start <= t <= stop]
    if not found:
        wave = np.asarray(wave, dtype=float)
        inside = wave[(np.asarray(time) >= start) & (np.asarray(time) <= stop)]
        furthest = inside.max() if v_to > v_from else inside.min()
        reached = (furthest - v_from) / (v_to - v_from)
        raise MeasureError(f"{label} reaches only {100 * reached:.2f}% of its swing by {stop:.6g} s, "
                           f"never {100 * share:g}%")
    if len(found) > 1:
        raise MeasureError(f"{label} crosses {100 * share:g}% of its swing {len(found)} times")
    if found[0][1] != edge:
        raise MeasureError(f"{label} crosses {100 * share:g}% of its swing in a {found[0][1]}, a {edge} was expected")
    return found[0][0]


def tail_figures(time, wave, vdd: float, thresholds, edge: str, start: float, stop: float,
                 label: str = "far end") -> Tail:
    """Slew, tail past the upper threshold and the straight ramp of the same slew, on one edge."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not '{edge}'")
    v_from, v_to = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    lower = getattr(thresholds, f"slew_lower_{edge}")
    upper = getattr(thresholds, f"slew_upper_{edge}")
    if not 0.0 < lower < upper < 1.0:
        raise MeasureError(f"slew thresholds {lower} and {upper} ({edge}) are not increasing fractions")

    # Shares of the swing: a fall passes the upper level first
    first, last = (lower, upper) if edge == "rise" else (1.0 - upper, 1.0 - lower)
    middle_share = getattr(thresholds, f"output_{edge}")
    middle_share = middle_share if edge == "rise" else 1.0 - middle_share

    def at(share: float) -> float:
        return progress_crossing(time, wave, share, edge, v_from, v_to, start, stop, label)

    near, far, middle = at(first), at(last), at(middle_share)
    reached = {share: at(share) for share in TAIL_LEVELS}
    per_share = (far - near) / (last - first)
    ramp = {share: far + (share - last) * per_share for share in TAIL_LEVELS + (0.0, 1.0)}

    low, high = ARTICLE_PAIR
    narrow_first, narrow_last = (low, high) if edge == "rise" else (1.0 - high, 1.0 - low)
    narrow = (at(narrow_last) - at(narrow_first)) * (last - first) / (narrow_last - narrow_first)
    return Tail(edge, near, far, middle, (far - near) / thresholds.derate, reached, ramp,
                narrow / thresholds.derate)


# ---------------------------------------------------------------------------
# Wire figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Ladder:
    length:   float   # um
    section:  float   # ohm per section
    ends:     float   # F at the first and last node
    inner:    float   # F at every inner node
    source:   str

    @property
    def resistance(self) -> float:
        return self.section * SECTIONS

    @property
    def capacitance(self) -> float:
        return 2 * self.ends + (SECTIONS - 1) * self.inner


def ladders(layer, lengths=LENGTHS) -> list[Ladder]:
    """Ten-section pi ladders of the layer at each length, from spef's own elements."""
    found = []
    for length in lengths:
        try:
            capacitors, resistors = wire_elements(Wire("w", "d:Y", ("r:A",), length, SECTIONS), layer)
        except SpefError as error:
            raise FindingError(f"wire of {length:g} um: {error}") from None
        values = dict(capacitors)
        found.append(Ladder(length, resistors[0][2], values["d:Y"], values["w:1"], layer.source))
    return found


def kit_ladders(kit, lengths=LENGTHS) -> list[Ladder]:
    try:
        layer = wire_layer(kit)
    except SpefError as error:
        raise FindingError(f"wire figures of {WIRE_LAYER}: {error}") from None
    return ladders(layer, lengths)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass
class ArcPlan:
    cell:     str            # kit name
    arc:      object
    label:    str
    slews:    tuple          # ns
    windows:  np.ndarray     # [state, length, slew], s
    steps:    np.ndarray
    kind:     str = "combinational"
    own:      float = 0.0    # shipped capacitance of a three-state output in the lookup load (library units)

    def input_edges(self) -> tuple[str, ...]:
        """Related pin's edge in each transient of a point."""
        if self.kind == "clocked":
            return ("rise", "rise")
        if self.kind == "enable":
            return (three_state_edge(self.arc),)
        return EDGES

    def far_edge(self, state: int, number: int) -> str:
        """Output edge of a point's transient; a clocked bench clocks data up, then down."""
        edge = EDGES[number] if self.kind == "clocked" else self.input_edges()[number]
        return output_edge(self.arc.side_states[state], edge)

    @property
    def transients(self) -> int:
        return len(self.input_edges()) * self.windows.size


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


def plan_arc(cell, arc, slews, wires: list[Ladder], header: Header, receivers: dict[str, float]) -> ArcPlan:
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
    return ArcPlan(cell.name, arc, arc_label(arc), tuple(slews), windows, steps, kind, own)


def check_deck_size(plan: ArcPlan, limit: int = DECK_TRANSIENTS) -> None:
    """Refuse an arc whose wire deck would hold more than limit transients."""
    if plan.transients > limit:
        raise FindingError(f"{short(plan.cell)} {plan.label}: {plan.transients} transients in one deck, "
                           f"more than {limit}")


def ramp_seconds(header: Header, slews) -> tuple[np.ndarray, np.ndarray]:
    thresholds = header.thresholds
    seconds = np.asarray(slews, dtype=float) * header.time_unit * thresholds.derate
    return (seconds / (thresholds.slew_upper_rise - thresholds.slew_lower_rise),
            seconds / (thresholds.slew_upper_fall - thresholds.slew_lower_fall))


# ---------------------------------------------------------------------------
# Wire deck
# ---------------------------------------------------------------------------

def node(pin: str) -> str:
    return net(pin)


def netlist_of(netlists: Path, kit, cell: str) -> Path:
    path = (Path(netlists) / f"{kit.cell_name(cell)}.spice").resolve()
    if not path.is_file():
        raise FindingError(f"netlist missing: {path}")
    return path


def instance_line(name: str, netlist: Path, cell: str, nodes: dict[str, str]) -> str:
    ports = []
    for port in subckt_ports(netlist, cell):
        if port in SUPPLY_NETS:
            ports.append(SUPPLY_NETS[port])
        elif port in nodes:
            ports.append(nodes[port])
        else:
            ports.append(f"open_{name}_{port}".lower())
    return f"x{name} {' '.join(ports)} {cell}"


def receiver_lines(receiver: str, netlist: Path, kit, input_node: str) -> list[str]:
    pin, out, _ = RECEIVERS[receiver]
    return [instance_line(f"rx_{receiver}", netlist, kit.cell_name(receiver),
                          {pin: input_node, out: f"out_{receiver}"}),
            f"cout_{receiver} out_{receiver} 0 {decks.spice_number(RECEIVER_LOAD)}"]


def ladder_nodes(receiver: str) -> list[str]:
    return [f"near_{receiver}"] + [f"w_{receiver}_{n}" for n in range(1, SECTIONS)] + [f"far_{receiver}"]



def render_wire_deck(plan: ArcPlan, wires: list[Ladder], kit, netlists: Path, header: Header,
                     folder: Path) -> Path:
    """One deck of an arc: every side state, wire length and input slew, each transient of a point."""
    arc = plan.arc
    corner = parse_corner(CORNER)
    driver = netlist_of(netlists, kit, short(plan.cell))
    files = sorted({driver} | {netlist_of(netlists, kit, receiver) for receiver in RECEIVERS})

    # Data pins of a flip-flop toggle inside a transient; every other side pin is held
    data = sorted({state.toggled for state in arc.side_states if state.toggled})
    held = sorted({pin for state in arc.side_states for pin in state.assignment} - set(data))

    branches, ladder_alters = [], []
    for receiver in RECEIVERS:
        nodes = ladder_nodes(receiver)
        pins = {arc.related_pin: node(arc.related_pin), arc.output_pin: nodes[0]}
        pins.update({pin: node(pin) for pin in held + data})
        branches.append(f"* into {receiver}")
        branches.append(instance_line(f"drv_{receiver}", driver, plan.cell, pins))
        branches += [f"rw_{receiver}_{n} {nodes[n]} {nodes[n + 1]} 1" for n in range(SECTIONS)]
        branches += [f"cw_{receiver}_{n} {name} 0 1f" for n, name in enumerate(nodes)]
        branches += receiver_lines(receiver, netlist_of(netlists, kit, receiver), kit, nodes[-1])
        if plan.kind == "enable":
            branches.append(f"bhold_{receiver} {nodes[0]} hold i = v({nodes[0]}, hold) * v(let_go) / "
                            f"{decks.spice_number(HOLD_OHMS)}")
        branches.append("")
        ladder_alters += [f"    alter rw_{receiver}_{n} = $&rnow" for n in range(SECTIONS)]
        ladder_alters += [f"    alter cw_{receiver}_{n} = $&{'cend' if n in (0, SECTIONS) else 'cmid'}"
                          for n in range(SECTIONS + 1)]

    rises, falls = ramp_seconds(header, plan.slews)
    nstates, nlengths, nslews = plan.windows.shape
    order = [(s, l, r) for s in range(nstates) for l in range(nlengths) for r in range(nslews)]
    vectors = [("windows", [plan.windows[k] for k in order]), ("steps", [plan.steps[k] for k in order]),
               ("sections_r", [ladder.section for ladder in wires]),
               ("sections_end", [ladder.ends for ladder in wires]),
               ("sections_inner", [ladder.inner for ladder in wires])]
    vectors += [(f"state_{pin.lower()}", [state.assignment.get(pin, 0) for state in arc.side_states])
                for pin in held + data]
    side_alters = "\n".join(f"  let level = state_{pin.lower()}[ist] * vnow\n  alter vside_{pin.lower()} dc = $&level"
                            for pin in held)
    saved = " ".join([f"v({node(arc.related_pin)})"] + [f"v(far_{r}) v(out_{r})" for r in RECEIVERS] + ["i(vtherm)"])
    values = dict(
        title=f"scaling-audit slew tail {plan.cell} {plan.label} {CORNER}",
        model_library=kit.model_library(), section=corner.process,
        includes="\n".join(f'.include "{path}"' for path in files),
        vdd=decks.spice_number(corner.vdd), related_net=node(arc.related_pin),
        side_sources="\n".join(f"vside_{pin.lower()} {node(pin)} 0 0" for pin in held),
        branches="\n".join(branches), temp=decks.spice_number(corner.temp),
        start=decks.spice_number(START), tail=decks.spice_number(TAIL),
        nstates=nstates, nlengths=nlengths, nslews=nslews, side_alters=side_alters,
        ladder_alters="\n".join(ladder_alters), saved=saved,
    )
    data_sources = "\n".join(f"vdata_{pin.lower()} {node(pin)} 0 pwl(0 0 1n 0 2n 0)" for pin in data)

    # Bench of each kind of arc
    if plan.kind == "clocked":
        vectors += [("rises", rises), ("falls", falls),
                    ("periods", [clock_period(rises[r], falls[r], plan.windows[s, l, r]) for s, l, r in order])]
        vectors += [(f"toggle_{pin.lower()}", [int(state.toggled == pin) for state in arc.side_states])
                    for pin in data]
        values.update(data_step=decks.spice_number(DATA_STEP), data_sources=data_sources,
                      data_up=data_alters(data, "0", "$&vnow"), data_down=data_alters(data, "$&vnow", "0"))
        template = "slew_tail_clocked"
    elif plan.kind == "enable":
        edge = three_state_edge(arc)
        vectors.append(("ramps", rises if edge == "rise" else falls))
        vectors.append(("holds", [int(plan.far_edge(s, 0) == "fall") for s in range(nstates)]))
        values.update(let_go=decks.spice_number(START + LET_GO), enabled=int(edge == "rise"),
                      disabled=int(edge == "fall"))
        template = "slew_tail_enable"
    else:
        vectors += [("rises", rises), ("falls", falls)]
        template = "slew_tail"
    values["vectors"] = "\n".join(decks.vector_lines(name, entries) for name, entries in vectors)

    text = decks.render(decks.template(template), values)
    decks.check_control(text)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

@dataclass
class Point:
    """One far-end edge into one receiver; times in seconds, slew in ns of the input."""
    cell:       str
    arc:        str
    receiver:   str
    length:     float
    slew:       float
    input_edge: str
    state:      str
    tail:       Tail
    arrival:    float                  # input to far end at the delay thresholds
    wire_delay: float                  # receiver delay on the real waveform
    wire_slew:  float
    ramp_delay: float = float("nan")   # receiver delay on the straight ramp
    ramp_slew:  float = float("nan")
    waveform:   tuple | None = field(default=None, repr=False)    # far-end time and volts

    @property
    def key(self) -> tuple:
        return (short(self.cell), self.arc, self.receiver, self.length, self.slew, self.input_edge, self.tail.edge)

    @property
    def hidden(self) -> float:
        return self.tail.hidden(TAIL_LEVELS[-1])

    @property
    def hidden_share(self) -> float:
        return self.hidden / self.tail.slew

    @property
    def difference(self) -> float:
        return self.wire_delay - self.ramp_delay

    @property
    def difference_share(self) -> float:
        return self.difference / self.ramp_delay


def read_plots(raw: Path, count: int) -> list:
    try:
        plots = read_raw(raw)
    except RawFileError as error:
        raise MeasureError(f"{raw.name}: {error}") from None
    if len(plots) != count:
        raise MeasureError(f"{raw.name}: {len(plots)} plots, {count} expected")
    return plots


def vector(plot, name: str, raw: Path) -> np.ndarray:
    try:
        return np.real(plot[name])
    except KeyError:
        raise MeasureError(f"{raw.name}: vector {name} missing") from None


def receiver_edge(receiver: str, edge: str) -> str:
    return ("fall" if edge == "rise" else "rise") if RECEIVERS[receiver][2] else edge


def measure_wire_point(raw: Path, plan: ArcPlan, state: int, length: float, slew_index: int, window: float,
                       header: Header, vdd: float) -> list[Point]:
    """Every transient of one wire point, into every receiver."""
    arc = plan.arc
    thresholds = header.thresholds
    rises, falls = ramp_seconds(header, plan.slews)
    inputs = plan.input_edges()
    found = []
    for number, plot in enumerate(read_plots(raw, len(inputs))):
        input_edge = inputs[number]
        far_edge = plan.far_edge(state, number)
        time = vector(plot, "time", raw)
        decks.check_temperature(float(vector(plot, "i(vtherm)", raw)[0]), parse_corner(CORNER).temp)
        ramp = rises[slew_index] if input_edge == "rise" else falls[slew_index]

        # The clocked bench measures its second clock edge
        start = START
        if plan.kind == "clocked":
            start = START + clock_period(rises[slew_index], falls[slew_index], window)
        stop = start + ramp + window
        if time[-1] < stop:
            raise MeasureError(f"{raw.name}: transient {number + 1} ends at {time[-1]:.4g} s before {stop:.4g} s")
        v_in = vector(plot, f"v({node(arc.related_pin)})", raw)
        t_in = measure_edge(time, v_in, v_in, vdd, thresholds, input_edge, input_edge, start, stop).t_in
        for receiver in RECEIVERS:
            v_far = vector(plot, f"v(far_{receiver})", raw)
            v_out = vector(plot, f"v(out_{receiver})", raw)
            out_edge = receiver_edge(receiver, far_edge)
            for wave, edge, what in ((v_far, far_edge, "far end"), (v_out, out_edge, "receiver output")):
                initial = 0.0 if edge == "rise" else vdd
                if not settled(time, wave, initial, vdd, start):
                    raise MeasureError(f"{raw.name}: {receiver} {what} is not at {initial:.3f} V before the edge")
                if not settled(time, wave, vdd - initial, vdd, stop):
                    raise MeasureError(f"{raw.name}: {receiver} {what} has not settled {stop:.4g} s")
            tail = tail_figures(time, v_far, vdd, thresholds, far_edge, start, stop, f"{receiver} far end")
            edge = measure_edge(time, v_far, v_out, vdd, thresholds, far_edge, out_edge, start, stop)
            found.append(Point(plan.cell, plan.label, receiver, length, plan.slews[slew_index], input_edge,
                               arc.side_states[state].label, tail, tail.middle - t_in, edge.delay, edge.slew,
                               waveform=(time, v_far)))
    return found


@dataclass
class WireOutcome:
    points: dict = field(default_factory=dict)     # (state, length index, slew index) -> list[Point]
    holes:  list[str] = field(default_factory=list)
    transients: int = 0


def run_wire_deck(plan: ArcPlan, wires: list[Ladder], kit, netlists: Path, header: Header,
                  build: Path) -> WireOutcome:
    folder = Path(build) / "runs" / "slew_tail" / f"{plan.cell}__{plan.label.replace(' ', '_')}" / "wire"
    deck = render_wire_deck(plan, wires, kit, netlists, header, folder)
    nstates, nlengths, nslews = plan.windows.shape
    order = [(s, l, r) for s in range(nstates) for l in range(nlengths) for r in range(nslews)]
    result = run_deck(deck, list(range(len(order))))
    outcome = WireOutcome(transients=plan.transients)
    vdd = parse_corner(CORNER).vdd
    for k, (s, l, r) in enumerate(order):
        where = (f"{short(plan.cell)} {plan.label} {plan.arc.side_states[s].label} {wires[l].length:g} um "
                 f"slew {plan.slews[r]:g} ns")
        reason = result.failure(k)
        if reason is not None:
            outcome.holes.append(f"{where}: {reason}")
            continue
        try:
            outcome.points[(s, l, r)] = measure_wire_point(result.points[k], plan, s, wires[l].length, r,
                                                           plan.windows[s, l, r], header, vdd)
        except (MeasureError, decks.DeckError) as error:
            outcome.holes.append(f"{where}: {error}")
    return outcome


def slowest_points(plan: ArcPlan, outcome: WireOutcome) -> tuple[list[Point], list[str]]:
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
# Ramp deck
# ---------------------------------------------------------------------------

def ramp_groups(points: list[Point]) -> list[dict[str, Point]]:
    """Points of one arc that share a length, slew, input edge and far edge, one per receiver."""
    groups: dict[tuple, dict[str, Point]] = {}
    for point in points:
        groups.setdefault((point.length, point.slew, point.input_edge, point.tail.edge), {})[point.receiver] = point
    return [groups[key] for key in sorted(groups)]


def render_ramp_deck(groups: list[dict[str, Point]], kit, netlists: Path, folder: Path,
                     title: str) -> tuple[Path, list[float]]:
    corner = parse_corner(CORNER)
    vdd = corner.vdd
    files = sorted({netlist_of(netlists, kit, receiver) for receiver in RECEIVERS})
    branches, alters = [], []
    for receiver in RECEIVERS:
        branches.append(f"vramp_{receiver} in_{receiver} 0 pulse(0 {decks.spice_number(vdd)} 0 1p 1p 1n 1)")
        branches += receiver_lines(receiver, netlist_of(netlists, kit, receiver), kit, f"in_{receiver}")
        alters += [f"  let tr = ramp_{receiver}[k]",
                   f"  alter @vramp_{receiver}[pulse] = [ $&from $&to $&start $&tr $&tr 1 2 ]"]

    windows, steps, longest, starts, ends = [], [], [], [], []
    ramps = {receiver: [] for receiver in RECEIVERS}
    for group in groups:
        if set(group) != set(RECEIVERS):
            raise FindingError(f"ramp point {sorted(group)} does not hold every receiver")
        first = next(iter(group.values()))
        far_edge = first.tail.edge
        starts.append(0.0 if far_edge == "rise" else vdd)
        ends.append(vdd - starts[-1])
        for receiver, point in group.items():
            ramps[receiver].append(point.tail.ramp_length())
        longest.append(max(point.tail.ramp_length() for point in group.values()))
        windows.append(max(WINDOW_MIN, max(WINDOW_DELAY * abs(point.wire_delay) + WINDOW_SLEW * point.wire_slew
                                           for point in group.values())))
        steps.append(time_step(min(point.wire_slew for point in group.values())))
    vectors = [("windows", windows), ("steps", steps), ("longest", longest), ("levels_from", starts),
               ("levels_to", ends)] + [(f"ramp_{receiver}", ramps[receiver]) for receiver in RECEIVERS]
    saved = " ".join(f"v(in_{r}) v(out_{r})" for r in RECEIVERS) + " i(vtherm)"
    values = dict(
        title=title, model_library=kit.model_library(), section=corner.process,
        includes="\n".join(f'.include "{path}"' for path in files), vdd=decks.spice_number(vdd),
        branches="\n".join(branches), temp=decks.spice_number(corner.temp),
        vectors="\n".join(decks.vector_lines(name, data) for name, data in vectors),
        start=decks.spice_number(START), tail=decks.spice_number(TAIL), npoints=len(groups),
        ramp_alters="\n".join(alters), saved=saved,
    )
    text = decks.render(decks.template("slew_ramp"), values)
    decks.check_control(text)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck, windows


def run_ramp_deck(groups: list[dict[str, Point]], kit, netlists: Path, header: Header, folder: Path,
                  title: str) -> list[str]:
    """Receiver delay and slew on the straight ramp, written into each point; returns the holes."""
    deck, windows = render_ramp_deck(groups, kit, netlists, folder, title)
    result = run_deck(deck, list(range(len(groups))))
    vdd = parse_corner(CORNER).vdd
    holes = []
    for k, group in enumerate(groups):
        first = next(iter(group.values()))
        where = (f"{short(first.cell)} {first.arc} {first.length:g} um slew {first.slew:g} ns input "
                 f"{first.input_edge} far {first.tail.edge}")
        reason = result.failure(k)
        if reason is not None:
            holes.append(f"{where} ramp: {reason}")
            continue
        try:
            plot = read_plots(result.points[k], 1)[0]
            raw = result.points[k]
            time = vector(plot, "time", raw)
            decks.check_temperature(float(vector(plot, "i(vtherm)", raw)[0]), parse_corner(CORNER).temp)
            for receiver, point in group.items():
                stop = START + point.tail.ramp_length() + windows[k]
                v_in = vector(plot, f"v(in_{receiver})", raw)
                v_out = vector(plot, f"v(out_{receiver})", raw)
                out_edge = receiver_edge(receiver, point.tail.edge)
                target = vdd if out_edge == "rise" else 0.0
                if not settled(time, v_out, target, vdd, stop):
                    raise MeasureError(f"{receiver} output on the ramp has not settled {stop:.4g} s")
                edge = measure_edge(time, v_in, v_out, vdd, header.thresholds, point.tail.edge, out_edge, START, stop)
                point.ramp_delay, point.ramp_slew = edge.delay, edge.slew
        except (MeasureError, decks.DeckError) as error:
            holes.append(f"{where} ramp: {error}")
    return holes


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
        plan = BenchPlan(shipped.name, arc, np.array([FIGURE_SLEW]), np.array([FIGURE_LOAD + own]),
                         {kind: timing.table(kind) for kind in TABLE_EDGE}, own)
        more, finer = expected_windows(plan, header, nstates)
        windows = more if windows is None else np.maximum(windows, more)
        steps = finer if steps is None else np.minimum(steps, finer)
        plans.append(plan)

    label = "_".join(f"{temp:g}" for temp in temps)
    folder = Path(build) / "runs" / "slew_tail" / f"{sizing[0][1].name}__{arc_label(arc)}" / "figure"
    sweep = f"{corner.process}_{min(supplies):.3f}V_to_{max(supplies):.3f}V_{len(supplies)}_at_{label}C"
    bench_corner = Corner(sweep, corner.process, temps[0], min(supplies))
    bench = Bench(plans[0], bench_corner, sizing[0][0], netlist_of(netlists, kit, name),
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


def estimate_seconds(plans: list[ArcPlan], figure_arcs_: list) -> tuple[int, int, float]:
    decks_count, transients, seconds = 0, 0, 0.0
    for plan in plans:
        cost = WIRE_COST.get(short(plan.cell), max(WIRE_COST.values()))
        ramp_points = plan.windows.shape[1] * plan.windows.shape[2] * 2
        decks_count += 2
        transients += plan.transients + ramp_points
        ramp_cost = RAMP_COST.get(short(plan.cell), RAMP_DEFAULT)
        seconds += 2 * MODEL_LOAD + plan.transients * cost + ramp_points * ramp_cost
    sweeps = len(figure_temps()) * len(figure_supplies())
    for cell, arc in figure_arcs_:
        count = 2 * sweeps * len(arc.side_states)
        decks_count += 1
        transients += count
        seconds += MODEL_LOAD + count * TRANSIENT_COST.get(short(cell.name), max(TRANSIENT_COST.values()))
    return decks_count, transients, seconds


def plan_finding(kit, sample: str, cells=DRIVERS) -> tuple[FindingResult, Header, list[ArcPlan], list, dict]:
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
    arcs, skipped = chosen_arcs(kit, chosen, library, cells)
    plans = [plan_arc(cell, arc, chosen.slews, wires, header, receivers) for cell, arc in arcs]
    for plan in plans:
        check_deck_size(plan)
    figures = figure_arcs(kit, library, chosen, cells)
    result = FindingResult(sample, wires, chosen.slews, [(short(plan.cell), plan.label) for plan in plans],
                           thresholds=header.thresholds, cells=cells, skipped=skipped,
                           kinds={(short(plan.cell), plan.label): plan.kind for plan in plans})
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


POINT_HEADING = (f"{'receiver':<9} {'wire um':>7} {'slew ns':>7} {'in':<4} {'far':<4} {'slew':>8} "
                 f"{'to 95%':>8} {'ramp':>8} {'to 98%':>8} {'ramp':>8} {'hidden':>8} {'share':>6} "
                 f"{'rx wire':>8} {'rx ramp':>8} {'diff':>7} {'diff %':>7} {'slew w':>8} {'slew r':>8}  side state")


def point_lines(points: list[Point], indent: str = "") -> list[str]:
    lines = [indent + POINT_HEADING]
    for point in points:
        tail = point.tail
        lines.append(
            f"{indent}{point.receiver:<9} {point.length:7g} {point.slew:7g} {point.input_edge:<4} {tail.edge:<4} "
            f"{ps(tail.slew):>8} {ps(tail.beyond(0.95)):>8} {ps(tail.ramp[0.95] - tail.far):>8} "
            f"{ps(tail.beyond(0.98)):>8} {ps(tail.ramp[0.98] - tail.far):>8} {ps(point.hidden):>8} "
            f"{100 * point.hidden_share:5.0f}% {ps(point.wire_delay):>8} {ps(point.ramp_delay):>8} "
            f"{ps(point.difference):>7} {100 * point.difference_share:+6.1f}% {ps(point.wire_slew):>8} "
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


def explanation(result) -> list[str]:
    return [
        f"corner {CORNER}; every side state runs, and each receiver, wire, input slew, input edge and far-end edge "
        "keeps the state of the latest far-end arrival at the delay threshold",
        "slew: far end at the header's slew thresholds over the derate; to 95% and to 98%: time from the threshold "
        "reached last to that share of the swing, measured and on a straight ramp of the same slew",
        "hidden: the measured time to 98% less the ramp's, in ps and as a share of the slew",
        "rx wire and rx ramp: receiver delay driven by the far-end waveform, and by a straight ramp of the "
        "measured slew in a second run; diff is wire less ramp, in ps and in % of the ramp's",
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

    for (cell, label), points in arc_points(result).items():
        tails, differences = histograms(points)
        lines += ["", f"{cell} {label}: {len(points)} points"]
        lines += report.histogram_lines(tails, "  ", TAIL_LABELS, "hidden")
        lines += report.histogram_lines(differences, "  ", DELAY_LABELS, "wire - ramp")
        lines += ["  worst hidden tails"] + point_lines(worst_tails(points), "    ")
        lines += ["  worst receiver delay differences"] + point_lines(worst_differences(points), "    ")

    lines += [""] + figure_lines(result)
    if result.points:
        lines += ["", "every point"] + point_lines(sorted(result.points, key=lambda point: point.key), "  ")
    if result.holes:
        lines += ["", f"holes ({len(result.holes)}), no figure given:"] + [f"  {hole}" for hole in result.holes]
    return lines


def banner(name: str, description: str) -> list[str]:
    rule = "-" * 76
    return [f"<!-- {rule}", f"  {name}    {description}", f"{rule} -->", ""]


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
        f"that ramp in place of the wire, and the delay difference is the first less the second.",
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
    lines += ["", "## 3 Arcs", "",
              "The table gives, per arc, the largest hidden tail and the largest receiver delay difference in "
              "magnitude over its points.", "",
              "| cell | arc | points | hidden tail (ps) | share of slew | delay difference (ps) | % |",
              "|---|---|---:|---:|---:|---:|---:|"]
    for (cell, label), points in arc_points(result).items():
        if not points:
            lines.append(f"| {cell} | {label} | 0 | - | - | - | - |")
            continue
        tail, difference = worst_tails(points, 1)[0], worst_differences(points, 1)[0]
        lines.append(f"| {cell} | {label} | {len(points)} | {ps(tail.hidden)} | {100 * tail.hidden_share:.0f}% | "
                     f"{ps(difference.difference)} | {100 * difference.difference_share:+.1f} |")
    lines += ["", "## 4 Worst points", "", "The table gives the five largest hidden tails over every arc.", "",
              "| cell | arc | receiver | wire (um) | input slew (ns) | far edge | slew (ps) | hidden (ps) | "
              "receiver wire (ps) | receiver ramp (ps) |",
              "|---|---|---|---:|---:|---|---:|---:|---:|---:|"]
    for point in worst_tails(result.points):
        lines.append(f"| {short(point.cell)} | {point.arc} | {point.receiver} | {point.length:g} | {point.slew:g} | "
                     f"{point.tail.edge} | {ps(point.tail.slew)} | {ps(point.hidden)} | {ps(point.wire_delay)} | "
                     f"{ps(point.ramp_delay)} |")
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
    folder.mkdir(parents=True, exist_ok=True)
    text = folder / "report.txt"
    text.write_text("\n".join(report_lines(result)) + "\n")
    summary = folder / "slew_tail.md"
    summary.write_text(summary_markdown(result, command, revision))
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
    command = f"scaling-audit audit --finding slew-tail --sample {args.sample}"
    cells = tuple(args.cells) if args.cells else DRIVERS
    if cells != DRIVERS:
        command += " --cells " + " ".join(cells)
    build = Path(args.build)
    try:
        kit = open_kit(args.kit)
        result = run_finding(kit, args.sample, build, Path(args.netlists), workers=args.jobs, cells=cells)
    except (KitError, FindingError, CharacteriseError, TableError, CornerError, LibertyError) as error:
        print(f"slew-tail finding: {error}")
        return 1

    return report.finish("slew-tail", result, build / "findings" / "slew_tail", command, write_outputs, report_lines,
                         source_revision())
