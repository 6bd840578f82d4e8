# ---------------------------------------------------------------------------
# three_state.py    enable, disable and released-output capacitance benches
# ---------------------------------------------------------------------------

import itertools
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from ..arcs import THREE_STATE_TYPES, Arc, ArcError, parse_function, three_state_edge
from ..corners import Corner
from ..kit import Kit
from ..liberty.read import Cell, Header
from ..measure import MeasureError, crossings, measure_edge, settled
from ..rawfile import read_raw
from ..simulate import run_deck
from ..table import Table
from .bench import CharacteriseError, PointResult, UnsettledError, net, output_edge, subckt_lines, subckt_ports
from .settings import CAPACITANCE_SETTLE, START, TAIL, time_step

# ---------------------------------------------------------------------------
# Fixture settings
# ---------------------------------------------------------------------------

DISABLE_RATIO    = 1.0      # disable resistor over the driver's own resistance
ENABLE_RATIO     = 100.0    # enable resistor over the driver's own resistance
CURRENT_FRACTION = 0.1      # the driver is off once its current falls to this share
RELEASE          = math.log(10.0)   # disable window in R C: Z's own discharge falls to 10%
RELEASED_SHARE   = 0.5      # Z must cover this share of the way to the resistor's rail
FIXTURE_MATCH    = 0.02     # driver and resistor currents before the disable edge

RAILS = ("VPWR", "VGND")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ThreeStateError(CharacteriseError):
    pass


def is_three_state(arc: Arc) -> bool:
    return arc.timing_type in THREE_STATE_TYPES


# ---------------------------------------------------------------------------
# Output stack of the cell
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:     str    # instance in the cell's subcircuit
    drain:    str
    source:   str
    model:    str
    polarity: int    # +1 n-channel, -1 p-channel
    rail:     str    # the supply port that one of drain and source sits on

    @property
    def vector(self) -> str:
        """ngspice path of the transistor, which the kit's model subcircuit names M and the model."""
        return f"@m.xdut.{self.name.lower()}.m{self.model.lower()}"

    @property
    def saved(self) -> list[str]:
        return [f"{self.vector}[id]", f"{self.vector}[vds]"]


def subckt_body(netlist: Path, cell: str) -> list[str]:
    try:
        return subckt_lines(netlist, cell)[1]
    except CharacteriseError as error:
        raise ThreeStateError(str(error)) from None


def output_stack(netlist: Path, cell: str, output: str) -> list[Device]:
    """Transistors of the output's channel-connected stack that sit on a supply rail.

    Their channel current is what the stack draws from the supplies, and holds
    no displacement current of the output or of the stack's inner nodes.
    """
    transistors = []
    for line in subckt_body(netlist, cell):
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            continue
        if kind != "X" or len(words) < 6:
            raise ThreeStateError(f"{netlist}: {cell}: line '{line[:60]}' is not a transistor or capacitor")
        model = words[5]
        if "pfet" in model:
            polarity = -1
        elif "nfet" in model:
            polarity = 1
        else:
            raise ThreeStateError(f"{netlist}: {cell}: {words[0]} of model {model} is not a transistor")
        transistors.append((words[0], words[1], words[3], model, polarity))

    nets, members = {output}, set()
    grown = True
    while grown:
        grown = False
        for name, drain, source, _, _ in transistors:
            if name not in members and (drain in nets or source in nets):
                members.add(name)
                nets |= {net for net in (drain, source) if net not in RAILS}
                grown = True

    devices = []
    for name, drain, source, model, polarity in transistors:
        if name not in members:
            continue
        rails = [net for net in (drain, source) if net in RAILS]
        if len(rails) == 2:
            raise ThreeStateError(f"{netlist}: {cell}: {name} connects both rails")
        if rails:
            devices.append(Device(name, drain, source, model, polarity, rails[0]))
    for rail, polarity in (("VPWR", -1), ("VGND", 1)):
        if not any(device.rail == rail and device.polarity == polarity for device in devices):
            raise ThreeStateError(f"{netlist}: {cell}: output {output} has no stack transistor on {rail}")
    return devices


def drive_current(plot, devices: list[Device], driven_high: bool, label: str) -> np.ndarray:
    """Channel current that the output stack draws from the driving rail, toward the driven level.

    Only the driving rail's transistors count. The other rail's enable
    transistors recharge their inner node after the enable pin's edge couples
    into it, and that current never reaches the output, whose data transistor on
    that side is off. ngspice gives each transistor's channel current as a
    magnitude ([id]) and its drain-source voltage with the device's polarity
    applied ([vds]), so the current into the listed drain is
    polarity x id x sign(vds).
    """
    rail = "VPWR" if driven_high else "VGND"
    total = 0.0
    for device in devices:
        if device.rail != rail:
            continue
        try:
            current = np.real(plot[f"i({device.vector}[id])"])
            voltage = np.real(plot[f"v({device.vector}[vds])"])
        except KeyError as error:
            raise MeasureError(f"{label}: vector {error} missing") from None
        into_drain = device.polarity * current * np.sign(voltage)
        total = total + (into_drain if device.drain == device.rail else -into_drain)
    return total if driven_high else -total


# ---------------------------------------------------------------------------
# Fixture of each state and point
# ---------------------------------------------------------------------------

def expected_tables(cell: Cell, arc: Arc) -> dict[str, Table]:
    """Shipped enable tables of a three-state arc's pin pair, for both its enable and disable arcs.

    They size the windows and the fixture resistors, so the enable and disable
    benches of one pin pair are the same deck.
    """
    if not is_three_state(arc):
        raise ThreeStateError(f"{cell.name}: {arc.timing_type} arc is not a three-state arc")
    for timing in cell.timings:
        if (timing.output_pin == arc.output_pin and timing.related_pin == arc.related_pin
                and timing.timing_type == "three_state_enable" and timing.when == arc.when):
            return {kind: timing.table(kind) for kind in TABLE_KINDS}
    raise ThreeStateError(f"{cell.name}: no three_state_enable group {arc.related_pin} -> {arc.output_pin}")


def driver_ohms(table: Table, header: Header) -> float:
    """Driver resistance from the delay slope over the two largest loads at the smallest slew."""
    if table.dimensions != 2 or len(table.index_2) < 2:
        raise ThreeStateError("the driver resistance needs a delay table over slew and load")
    slope = (table.values[0, -1] - table.values[0, -2]) / (table.index_2[-1] - table.index_2[-2])
    ohms = slope * header.time_unit / header.capacitance_unit
    if not (math.isfinite(ohms) and ohms > 0):
        raise ThreeStateError(f"delay does not grow with load (slope {slope:g}), so the driver has no resistance")
    return ohms


def enabling_input(arc: Arc) -> str:
    """Edge of the related pin that drives the output."""
    edge = three_state_edge(arc)
    if arc.timing_type == "three_state_enable":
        return edge
    return "fall" if edge == "rise" else "rise"


def driven_high(arc: Arc, state_index: int) -> bool:
    """Whether a state drives the output high, from the output edge of the enabling edge."""
    return output_edge(arc.side_states[state_index], enabling_input(arc)) == "rise"


@dataclass
class Fixture:
    high:            np.ndarray   # [state], driven level is the supply
    disable_ohms:    np.ndarray   # [state]
    enable_ohms:     np.ndarray   # [state]
    deck_loads:      np.ndarray   # [sweep, load], F, the index less the output's own capacitance
    total_loads:     np.ndarray   # [load], F, the index value
    disable_windows: np.ndarray   # [state, slew, load], s
    disable_steps:   np.ndarray   # [state, slew, load], s
    first:           str          # edge of the related pin in the first transient
    second:          str


def fixture(bench) -> Fixture:
    """Resistors, loads, windows and steps of a three-state bench.

    The disable resistor equals the driver's own resistance, taken from the
    shipped enable table, so the current before the release is of the driver's
    own size and the enable pin's coupling into the stack stays small beside it.
    The enable resistor is a hundred times larger, so the driven output settles
    within 1% of its rail against it.
    """
    plan, header = bench.plan, bench.header
    arc = plan.arc
    if not is_three_state(arc):
        raise ThreeStateError(f"{plan.cell} {plan.name}: {arc.timing_type} arc is not a three-state arc")
    nstates = len(arc.side_states)
    if bench.shape[0] != nstates:
        raise ThreeStateError(f"{plan.cell} {plan.name}: bench has {bench.shape[0]} states, the arc {nstates}")

    high = np.array([driven_high(arc, s) for s in range(nstates)])
    ohms = {kind: driver_ohms(plan.expected[kind], header) for kind in ("cell_rise", "cell_fall")}
    driver = np.array([ohms["cell_rise"] if up else ohms["cell_fall"] for up in high])

    total = np.asarray(plan.loads, dtype=float) * header.capacitance_unit
    deck = bench.deck_loads()

    # Disable first, enable second
    second = enabling_input(arc)
    first = "fall" if second == "rise" else "rise"

    # The release window covers the output's own discharge through the resistor
    disable_ohms = DISABLE_RATIO * driver
    ramps = dict(zip(("rise", "fall"), bench.ramps()))[first]
    release = RELEASE * disable_ohms[:, None, None] * total[None, None, :]
    windows = np.maximum(bench.windows, release)
    steps = np.minimum(bench.steps, np.array([time_step(ramp) for ramp in ramps])[None, :, None])
    return Fixture(high, disable_ohms, ENABLE_RATIO * driver, deck, total, windows, steps, first, second)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def saved_vectors(bench, devices: list[Device]) -> str:
    arc = bench.plan.arc
    names = [f"v({net(arc.related_pin)})", f"v({net(arc.output_pin)})",
             "i(vtherm)", "i(vin)"]
    for device in devices:
        names += device.saved
    return " ".join(names)


def disables(arc: Arc) -> bool:
    return arc.timing_type == "three_state_disable"


def render_three_state(bench) -> Path:
    """Deck of a three-state arc, one transient a point from the DC solution.

    A disable transient starts with the output driven against the small
    resistor, an enable transient with the output released against the large
    one.
    """
    plan, header = bench.plan, bench.header
    arc = plan.arc
    fixed = fixture(bench)
    devices = output_stack(bench.netlist, plan.cell, arc.output_pin)
    ports = subckt_ports(bench.netlist, plan.cell)
    rise, fall = bench.ramps()
    nstates, nslews, nloads = bench.shape

    held = sorted({pin for state in arc.side_states for pin in state.assignment})
    order = [(s, i, j) for _ in range(bench.sweeps) for s in range(nstates) for j in range(nloads) for i in range(nslews)]
    if disables(arc):
        windows, steps, ohms, edge = fixed.disable_windows, fixed.disable_steps, fixed.disable_ohms, fixed.first
    else:
        windows, steps, ohms, edge = bench.windows, bench.steps, fixed.enable_ohms, fixed.second

    ramps = rise if edge == "rise" else fall
    stops = [decks.stop_time(decks.printed(START) + decks.printed(ramps[i]), START + ramps[i] + windows[s, i, j] + TAIL,
                             decks.printed(steps[s, i, j])) if bench.wanted[s, i, j] else 0.0
             for s, i, j in order]
    vectors = [
        ("temps", list(bench.temperatures)), ("supplies", list(bench.swept)), ("loads", fixed.deck_loads.ravel()),
        ("rises", rise), ("falls", fall), ("steps", [steps[s, i, j] for s, i, j in order]), ("stops", stops),
        ("wanted", [1 if bench.wanted[s, i, j] else 0 for s, i, j in order]),
        ("pulls", [0 if up else 1 for up in fixed.high]),
        ("pull_ohms", ohms),
    ]
    vectors += [(f"state_{pin.lower()}", [state.assignment[pin] for state in arc.side_states]) for pin in held]
    side_alters = "\n".join(
        f"      let level = state_{pin.lower()}[ist] * vnow\n      alter vside_{pin.lower()} dc = $&level"
        for pin in held)

    # Pulse levels and ramps of the related pin
    levels = {"rise": ("0", "$&vnow", "rise", "fall"), "fall": ("$&vnow", "0", "fall", "rise")}[edge]
    action = "disable" if disables(arc) else "enable"
    values = dict(
        title=f"scaling-audit three-state {action} bench {plan.cell} {arc.related_pin} to {arc.output_pin} "
              f"{bench.corner.name}",
        model_library=bench.model, section=bench.corner.process, netlist=bench.netlist,
        vdd=decks.spice_number(bench.corner.vdd), related_net=net(arc.related_pin),
        side_sources="\n".join(f"vside_{pin.lower()} {net(pin)} 0 0" for pin in held),
        ports=" ".join(net(port) for port in ports), cell=plan.cell,
        output_net=net(arc.output_pin),
        vectors="\n".join(decks.vector_lines(name, data) for name, data in vectors),
        side_alters=side_alters,
        start=decks.spice_number(START), ntemps=len(bench.temperatures), nsupplies=len(bench.swept),
        nstates=nstates, nloads=nloads, nslews=nslews,
        saved=saved_vectors(bench, devices),
        edge_from=levels[0], edge_to=levels[1], edge_ramp=levels[2], edge_other=levels[3],
    )
    return decks.write_deck(bench.folder, "three_state", values)


# ---------------------------------------------------------------------------
# Measurement of one point
# ---------------------------------------------------------------------------

def _waves(plot, arc: Arc, label: str):
    try:
        return (np.real(plot["time"]), np.real(plot[f"v({net(arc.related_pin)})"]),
                np.real(plot[f"v({net(arc.output_pin)})"]), np.real(plot["i(vtherm)"]),
                np.real(plot["i(vin)"]))
    except KeyError as error:
        raise MeasureError(f"{label}: vector {error} missing") from None


def _stop(time: np.ndarray, ramp: float, window: float, label: str) -> float:
    stop = START + ramp + window
    if time[-1] < stop:
        raise MeasureError(f"{label}: transient ends at {time[-1]:.4g} s before {stop:.4g} s")
    return stop


def _charge(time, current, start, stop, rising: bool) -> float:
    inside = (time >= start) & (time <= stop)
    charge = -np.trapezoid(current[inside], time[inside])
    return charge if rising else -charge


def release_time(time, current, start: float, stop: float, label: str) -> tuple[float, float]:
    """Time after which the driver current stays below its share of the value at start."""
    before = float(np.interp(start, time, current))
    if not before > 0:
        raise MeasureError(f"{label}: driver carries {before:.4g} A toward its level before the edge")
    level = CURRENT_FRACTION * before
    at_stop = float(np.interp(stop, time, current))
    if at_stop >= level:
        raise UnsettledError(f"{label}: driver current is still {at_stop / before:.1%} of its value "
                                          f"before the edge at {stop:.4g} s")
    falls = [t for t, edge in crossings(time, current, level) if start <= t <= stop and edge == "fall"]
    if not falls:
        raise MeasureError(f"{label}: driver current never falls through {level:.4g} A")
    return falls[-1], before


def check_fixture(driver: float, resistor: float, label: str) -> None:
    """Before the edge the stack's current is the resistor's; a stack transistor left out breaks that."""
    if not resistor > 0:
        raise MeasureError(f"{label}: resistor carries {resistor:.4g} A before the edge")
    if abs(driver - resistor) > FIXTURE_MATCH * resistor:
        raise MeasureError(f"{label}: stack current {driver:.4g} A before the edge is not the resistor's "
                           f"{resistor:.4g} A")


def check_released(before: float, after: float, far: float, label: str) -> None:
    """The released output must have moved its share of the way to the resistor's rail."""
    if abs(after - far) > (1.0 - RELEASED_SHARE) * abs(before - far):
        raise UnsettledError(f"{label}: output at {after:.3f} V has not been released toward "
                                          f"{far:.3f} V from {before:.3f} V")


def measure_three_state(raw: Path, bench, state_index: int, slew_index: int, load_index: int,
                        vdd: float):
    """Value of one point, in the slot of its related pin edge (rise, fall); the other slot is NaN.

    For TE_B the disable is slot 0 and the enable slot 1. The disable delay
    runs from the related pin's threshold to the time after which the stack's
    channel current stays below a tenth of its value before the edge, and its
    transition is zero. The charge is into the related pin, positive for both
    edges.
    """
    plan, header = bench.plan, bench.header
    arc = plan.arc
    thresholds = header.thresholds
    state = arc.side_states[state_index]
    fixed = fixture(bench)
    high = bool(fixed.high[state_index])
    rail, far = (vdd, 0.0) if high else (0.0, vdd)
    rise, fall = bench.ramps()
    ramps = {"rise": rise[slew_index], "fall": fall[slew_index]}
    start = START

    plots = read_raw(raw)
    if len(plots) != 1:
        raise MeasureError(f"{raw.name}: {len(plots)} plots, one transient was written")
    plot = plots[0]
    action = "disable" if disables(arc) else "enable"
    label = f"{raw.name} {action}"
    time, v_in, v_out, i_therm, i_in = _waves(plot, arc, label)
    decks.check_temperature(float(i_therm[0]), bench.corner.temp)

    if disables(arc):
        # The driver holds Z against the resistor and the related pin releases it
        devices = output_stack(bench.netlist, plan.cell, arc.output_pin)
        stop = _stop(time, ramps[fixed.first], fixed.disable_windows[state_index, slew_index, load_index], label)
        current = drive_current(plot, devices, high, label)
        before_level = float(np.interp(start, time, v_out))
        t_off, before = release_time(time, current, start, stop, label)
        check_fixture(before, abs(before_level - far) / fixed.disable_ohms[state_index], label)
        check_released(before_level, float(np.interp(stop, time, v_out)), far, label)
        level = getattr(thresholds, f"input_{fixed.first}") * vdd
        passes = [(t, edge) for t, edge in crossings(time, v_in, level) if start <= t <= stop]
        if [edge for _, edge in passes] != [fixed.first]:
            raise MeasureError(f"{label}: input crosses {level:.4g} V as {[edge for _, edge in passes]}, "
                               f"one {fixed.first} was expected")
        # A released output has no transition, which Liberty writes as a scalar zero
        value = (t_off - passes[0][0], 0.0, _charge(time, i_in, start, stop, fixed.first == "rise"))
        edge_name = fixed.first
    else:
        # The resistor holds Z at the far rail and the related pin drives it
        stop = _stop(time, ramps[fixed.second], bench.windows[state_index, slew_index, load_index], label)
        if not settled(time, v_out, far, vdd, start):
            raise MeasureError(f"{label}: output is at {np.interp(start, time, v_out):.3f} V before the edge, "
                               f"not at {far:.3f} V")
        if not settled(time, v_out, rail, vdd, stop):
            raise UnsettledError(f"{label}: output not within 1% of {rail:.3f} V at {stop:.4g} s")
        out_edge = output_edge(state, fixed.second)
        edge = measure_edge(time, v_in, v_out, vdd, thresholds, fixed.second, out_edge, start, stop)
        value = (edge.delay, edge.slew, _charge(time, i_in, start, stop, fixed.second == "rise"))
        edge_name = fixed.second

    empty = (math.nan, math.nan, math.nan)
    rising, falling = (value, empty) if edge_name == "rise" else (empty, value)
    return PointResult((rising[0], falling[0]), (rising[1], falling[1]), (rising[2], falling[2]))


# ---------------------------------------------------------------------------
# Capacitance of the released output
# ---------------------------------------------------------------------------

def released_states(cell: Cell, output: str) -> list[dict[str, int]]:
    """Input states with the output released: every level of the function's inputs, enable pins releasing."""
    pin = cell.pins[output]
    try:
        function = parse_function(pin.function)
        three_state = parse_function(pin.three_state)
    except (ArcError, TypeError) as error:
        raise ThreeStateError(f"{cell.name} pin {output}: {error}") from None
    releasing = [dict(zip(three_state.inputs, values))
                 for values in itertools.product((0, 1), repeat=len(three_state.inputs))]
    releasing = [assignment for assignment in releasing if three_state.evaluate(assignment)]
    if not releasing:
        raise ThreeStateError(f"{cell.name} pin {output}: three_state '{pin.three_state}' never releases")
    return [{**dict(zip(function.inputs, values)), **assignment} for assignment in releasing
            for values in itertools.product((0, 1), repeat=len(function.inputs))]


def pick_capacitance(found: dict[str, tuple[float, float]]) -> float:
    """Largest mean of rise and fall capacitance over the states."""
    if not found:
        raise ThreeStateError("no state was measured")
    for label, values in found.items():
        if len(values) != 2 or not all(isinstance(value, float) and math.isfinite(value) and value > 0
                                       for value in values):
            raise ThreeStateError(f"state {label}: charge over swing {values} is not a positive capacitance")
    return max((rise + fall) / 2.0 for rise, fall in found.values())


def middle_slew(cell: Cell, output: str) -> float:
    for timing in cell.timings:
        table = timing.tables.get("cell_rise")
        if timing.output_pin == output and table is not None and table.dimensions == 2:
            return float(table.index_1[len(table.index_1) // 2])
    raise ThreeStateError(f"{cell.name}: pin {output} has no delay table to take the middle slew from")


def z_capacitance(kit: Kit, corner: Corner, header: Header, cell: Cell, netlist: Path, folder: Path) -> float:
    """Capacitance of the three-state output with the driver off, in library units.

    Charge over swing on a ramp of the middle table slew, the largest mean of
    rise and fall over the states of the function's inputs.
    """
    outputs = [name for name, pin in cell.pins.items() if pin.three_state is not None]
    if len(outputs) != 1:
        raise ThreeStateError(f"{cell.name}: {len(outputs)} three-state outputs, one is measured")
    output = outputs[0]
    states = released_states(cell, output)
    inputs = sorted(name for name, pin in cell.pins.items() if pin.direction == "input")
    stray = {pin for state in states for pin in state} - set(inputs)
    if stray:
        raise ThreeStateError(f"{cell.name}: pins {sorted(stray)} of pin {output}'s functions are not inputs")

    thresholds = header.thresholds
    ramp = middle_slew(cell, output) * header.time_unit * thresholds.derate / \
        (thresholds.slew_upper_rise - thresholds.slew_lower_rise)
    rise_at = START
    fall_at = rise_at + ramp + CAPACITANCE_SETTLE
    end = fall_at + ramp + CAPACITANCE_SETTLE
    step = time_step(ramp)
    stop = decks.stop_time(fall_at + ramp, end, step)
    number = decks.spice_number
    saved = f"v({net(output)}) i(vout) i(vtherm)"

    runs = []
    for index, state in enumerate(states):
        runs += [f"alter vpin_{pin.lower()} dc = {number(state.get(pin, 0) * corner.vdd)}" for pin in inputs]
        runs += [
            f"alter @vout[pwl] = [ 0 0 {number(rise_at)} 0 {number(rise_at + ramp)} {number(corner.vdd)} "
            f"{number(fall_at)} {number(corner.vdd)} {number(fall_at + ramp)} 0 ]",
            f"echo point {index}",
            f"save {saved}",
            f"tran {number(step)} {number(stop)} 0 {number(step)}",
            f"write point_{index} {saved}",
            "setplot const",
            "destroy all",
        ]
    values = dict(
        title=f"scaling-audit output capacitance bench {cell.name} {output} {corner.name}",
        model_library=kit.model_library(), section=corner.process, netlist=netlist,
        vdd=number(corner.vdd), temp=number(corner.temp),
        sources="\n".join(f"vpin_{pin.lower()} {net(pin)} 0 0" for pin in inputs),
        output_net=net(output),
        ports=" ".join(net(port) for port in subckt_ports(netlist, cell.name)),
        cell=cell.name, runs="\n".join(runs),
    )
    deck = decks.write_deck(folder, "output_capacitance", values)
    run = run_deck(deck, list(range(len(states))))

    found = {}
    scale = corner.vdd * header.capacitance_unit
    for index, state in enumerate(states):
        label = " ".join(f"{pin}={value}" for pin, value in sorted(state.items()))
        reason = run.failure(index)
        if reason:
            raise ThreeStateError(f"{cell.name} pin {output} capacitance, {label}: {reason}")
        plots = read_raw(run.points[index])
        if len(plots) != 1:
            raise ThreeStateError(f"{cell.name} pin {output} capacitance, {label}: {len(plots)} plots, one was written")
        plot = plots[0]
        try:
            time = np.real(plot["time"])
            current = np.real(plot["i(vout)"])
            decks.check_temperature(float(np.real(plot["i(vtherm)"])[0]), corner.temp)
        except KeyError as error:
            raise ThreeStateError(f"{cell.name} pin {output} capacitance, {label}: vector {error} missing") from None
        if time[-1] < stop * (1 - 1e-9):
            raise ThreeStateError(f"{cell.name} pin {output} capacitance, {label}: transient ends at {time[-1]:.4g} s")
        rising = (time >= rise_at) & (time <= fall_at)
        falling = (time >= fall_at) & (time <= end)
        found[label] = (float(-np.trapezoid(current[rising], time[rising]) / scale),
                        float(np.trapezoid(current[falling], time[falling]) / scale))
    capacitance = pick_capacitance(found)
    shutil.rmtree(folder, ignore_errors=True)
    return capacitance
