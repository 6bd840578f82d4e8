# ---------------------------------------------------------------------------
# wire.py    RC wire and straight-ramp testbenches
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import decks
from ..arcs import three_state_edge
from ..corners import parse_corner
from ..kit import short
from ..liberty.read import Header
from ..measure import MeasureError, crossings, measure_edge, settled
from ..rawfile import RawFileError, read_raw
from ..simulate import run_deck
from ..spef import WIRE_LAYER, SpefError, Wire, wire_elements, wire_layer
from .bench import SUPPLY_NETS, cell_netlist, net, output_edge, subckt_ports
from .sequential import clock_period, data_alters
from .settings import DATA_STEP, EDGES, START, TAIL, WINDOW_DELAY, WINDOW_MIN, WINDOW_SLEW, time_step

CORNER         = "tt_025C_1v80"
LENGTHS        = (500.0, 1000.0, 2000.0)    # um of met2 at minimum width
SECTIONS       = 10                         # pi sections of every wire
TAIL_LEVELS    = (0.95, 0.98)               # shares of the swing past the upper threshold
ARTICLE_PAIR   = (0.4, 0.8)                 # the article's narrower threshold pair
RECEIVER_LOAD  = 5e-15                      # on every receiver output (F)
HOLD_OHMS      = 1000.0                     # hold of a released output at the opposite level
LET_GO         = 1e-12                      # hold let go over this as the enable ramp begins (s)

# Receiving cells: input pin, output pin and whether they invert
RECEIVERS = {
    "inv_1":    ("A", "Y", True),
    "clkbuf_8": ("A", "X", False),
}


class WireError(Exception):
    pass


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
            raise WireError(f"wire of {length:g} um: {error}") from None
        values = dict(capacitors)
        found.append(Ladder(length, resistors[0][2], values["d:Y"], values["w:1"], layer.source))
    return found


def kit_ladders(kit, lengths=LENGTHS) -> list[Ladder]:
    try:
        layer = wire_layer(kit)
    except SpefError as error:
        raise WireError(f"wire figures of {WIRE_LAYER}: {error}") from None
    return ladders(layer, lengths)


# ---------------------------------------------------------------------------
# Arc plan
# ---------------------------------------------------------------------------

@dataclass
class WirePlan:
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


def wire_stops(plan: WirePlan, ramps, order, corner: float = 0.0) -> list[float]:
    """Stop of every transient of an edge, past the end of its input ramp or a later corner of another source."""
    return [decks.stop_time(max(corner, decks.printed(START) + decks.printed(ramps[r])),
                            START + ramps[r] + plan.windows[s, l, r] + TAIL, decks.printed(plan.steps[s, l, r]))
            for s, l, r in order]


def render_wire_deck(plan: WirePlan, wires: list[Ladder], kit, netlists: Path, header: Header,
                     folder: Path) -> Path:
    """One deck of an arc: every side state, wire length and input slew, each transient of a point."""
    arc = plan.arc
    corner = parse_corner(CORNER)
    driver = cell_netlist(netlists, plan.cell)
    files = sorted({driver} | {cell_netlist(netlists, kit.cell_name(receiver)) for receiver in RECEIVERS})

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
        branches += receiver_lines(receiver, cell_netlist(netlists, kit.cell_name(receiver)), kit, nodes[-1])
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
    vectors = [("steps", [plan.steps[k] for k in order]),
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
        start=decks.spice_number(START), nstates=nstates, nlengths=nlengths, nslews=nslews, side_alters=side_alters,
        ladder_alters="\n".join(ladder_alters), saved=saved,
    )
    data_sources = "\n".join(f"vdata_{pin.lower()} {node(pin)} 0 pwl(0 0 1n 0 2n 0)" for pin in data)

    # Bench of each kind of arc
    if plan.kind == "clocked":
        vectors += [("windows", [plan.windows[k] for k in order]), ("rises", rises), ("falls", falls),
                    ("periods", [clock_period(rises[r], falls[r], plan.windows[s, l, r]) for s, l, r in order])]
        vectors += [(f"toggle_{pin.lower()}", [int(state.toggled == pin) for state in arc.side_states])
                    for pin in data]
        values.update(data_step=decks.spice_number(DATA_STEP), tail=decks.spice_number(TAIL),
                      data_sources=data_sources, data_up=data_alters(data, "0", "$&vnow"),
                      data_down=data_alters(data, "$&vnow", "0"))
        template = "slew_tail_clocked"
    elif plan.kind == "enable":
        edge = three_state_edge(arc)
        ramps = rises if edge == "rise" else falls
        vectors += [("ramps", ramps), ("stops", wire_stops(plan, ramps, order, START + LET_GO))]
        vectors.append(("holds", [int(plan.far_edge(s, 0) == "fall") for s in range(nstates)]))
        values.update(let_go=decks.spice_number(START + LET_GO), enabled=int(edge == "rise"),
                      disabled=int(edge == "fall"))
        template = "slew_tail_enable"
    else:
        vectors += [("rises", rises), ("falls", falls), ("rise_stops", wire_stops(plan, rises, order)),
                    ("fall_stops", wire_stops(plan, falls, order))]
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


def measure_wire_point(raw: Path, plan: WirePlan, state: int, length: float, slew_index: int, window: float,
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


def run_wire_deck(plan: WirePlan, wires: list[Ladder], kit, netlists: Path, header: Header,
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
    files = sorted({cell_netlist(netlists, kit.cell_name(receiver)) for receiver in RECEIVERS})
    branches, alters = [], []
    for receiver in RECEIVERS:
        branches.append(f"vramp_{receiver} in_{receiver} 0 pulse(0 {decks.spice_number(vdd)} 0 1p 1p 1n 1)")
        netlist = cell_netlist(netlists, kit.cell_name(receiver))
        branches += receiver_lines(receiver, netlist, kit, f"in_{receiver}")
        alters += [f"  let tr = ramp_{receiver}[k]",
                   f"  alter @vramp_{receiver}[pulse] = [ $&from $&to $&start $&tr $&tr 1 2 ]"]

    windows, steps, longest, starts, ends = [], [], [], [], []
    ramps = {receiver: [] for receiver in RECEIVERS}
    for group in groups:
        if set(group) != set(RECEIVERS):
            raise WireError(f"ramp point {sorted(group)} does not hold every receiver")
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

    # Every receiver's ramp ends on a breakpoint, and the longest ends last
    stops = [decks.stop_time(decks.printed(START) + max(decks.printed(ramps[receiver][k]) for receiver in RECEIVERS),
                             START + longest[k] + windows[k] + TAIL, decks.printed(steps[k]))
             for k in range(len(groups))]
    vectors = [("steps", steps), ("stops", stops), ("levels_from", starts), ("levels_to", ends)]
    vectors += [(f"ramp_{receiver}", ramps[receiver]) for receiver in RECEIVERS]
    saved = " ".join(f"v(in_{r}) v(out_{r})" for r in RECEIVERS) + " i(vtherm)"
    values = dict(
        title=title, model_library=kit.model_library(), section=corner.process,
        includes="\n".join(f'.include "{path}"' for path in files), vdd=decks.spice_number(vdd),
        branches="\n".join(branches), temp=decks.spice_number(corner.temp),
        vectors="\n".join(decks.vector_lines(name, data) for name, data in vectors),
        start=decks.spice_number(START), npoints=len(groups), ramp_alters="\n".join(alters), saved=saved,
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
