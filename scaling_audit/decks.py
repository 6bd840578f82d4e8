# ---------------------------------------------------------------------------
# decks.py    SPICE deck rendering from the templates in decks/
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

DECK_DIR = Path(__file__).resolve().parent.parent / "decks"
TOKEN = re.compile(r"\{\{(\w+)\}\}")


class DeckError(Exception):
    pass


def render(template: str, values: dict) -> str:
    """Fill every {{name}} of a template; a missing or unused value is an error."""
    used = set()

    def fill(match):
        name = match.group(1)
        if name not in values:
            raise DeckError(f"deck template needs '{name}', which was not given")
        used.add(name)
        return str(values[name])

    text = TOKEN.sub(fill, template)
    unused = set(values) - used
    if unused:
        raise DeckError(f"values not used by the template: {', '.join(sorted(unused))}")
    return text


def template(name: str) -> str:
    path = DECK_DIR / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"deck template missing: {path}")
    return path.read_text()


def spice_number(value: float) -> str:
    return f"{value:.12g}"


def vector_lines(name: str, values) -> str:
    """Control-block lines that build a vector, padded with a copy of its last value."""
    values = list(values)
    if not values:
        raise DeckError(f"vector {name} has no values")
    values.append(values[-1])
    lines = [f"let {name} = vector({len(values)}) * 0"]
    lines += [f"let {name}[{index}] = {spice_number(value)}" for index, value in enumerate(values) if value != 0]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Stop time
# ---------------------------------------------------------------------------

PRINTED_DIGITS = 6              # significant digits of a value that $& hands to ngspice
STOP_FRACTION  = 0.6180339887   # share of a maximum step past whole steps from the last breakpoint
STOP_CLEARANCE = 0.1            # largest shift of a stop by that rounding, in maximum steps
STEP_ROUNDING  = 1e-9           # share of a step that counts as round-off when the steps to an end are counted


def printed(value: float) -> float:
    """A value as a control block's $& substitution hands it to ngspice."""
    return float(f"{value:.{PRINTED_DIGITS}g}")


def stop_time(last: float, end: float, step: float) -> float:
    """Stop of a transient at or after end, STOP_FRACTION of a step off whole maximum steps past its last breakpoint.

    ngspice 45 ends a transient only on a step that lands within 100 ulps of
    the stop, and takes any rest as one more step. A rest of 6e-23 to 1e-19 s
    does not converge and ends in 'timestep too small'. Where the maximum
    step is fine enough that the truncation error never limits it, ngspice's
    steps are set by its breakpoints alone: past a breakpoint it steps a tenth
    of the step it had to cut there, doubles up to the maximum step and then
    takes whole steps. Its grid then lies 0.1 r (2^k - 1) of a step off whole
    steps past the breakpoint, r being the cut step over the maximum one:
    half a step where the breakpoint is met on a full step, and whole steps
    after a 16.67 ps ramp under a 20 ps limit (r = 2/3). The golden share of
    a step is reached by no such ratio of short decimals, so the stop keeps
    clear of the grid. The stop is handed to ngspice to six digits, which
    must not move it by more than STOP_CLEARANCE of a step, less than its
    distance from the half-step grid.
    """
    if not (math.isfinite(last) and math.isfinite(end) and math.isfinite(step) and step > 0):
        raise DeckError(f"no stop time from last breakpoint {last!r}, end {end!r} and step {step!r}")
    # An end that lies on a stop comes out a few ulps over it, which must not add a step
    count = max(0, math.ceil((end - last) / step - STOP_FRACTION - STEP_ROUNDING))
    exact = last + (count + STOP_FRACTION) * step
    stop = printed(exact)
    if abs(stop - exact) > STOP_CLEARANCE * step:
        raise DeckError(f"stop {exact:.9g} s printed to {PRINTED_DIGITS} digits moves by {abs(stop - exact):.3g} s, "
                        f"more than {STOP_CLEARANCE:g} of the {step:.3g} s maximum step")
    return stop


def stop_past(corners: list[float], end: float, step: float) -> float:
    """Stop at or after end, placed by stop_time from the last breakpoint of any source before it."""
    before = [corner for corner in corners if corner <= end]
    if not before:
        raise DeckError(f"no breakpoint before the end {end:.6g} s")
    last = max(before)
    stop = stop_time(last, end, step)
    while any(last < corner <= stop for corner in corners):
        last = max(corner for corner in corners if corner <= stop)
        stop = stop_time(last, end, step)
    return stop


# ---------------------------------------------------------------------------
# Thermometer
# ---------------------------------------------------------------------------

THERMOMETER_OHMS = 1000.0
THERMOMETER_TC1  = 0.001
THERMOMETER_TNOM = 27.0
THERMOMETER_TOLERANCE = 0.1


def thermometer_temperature(current: float) -> float:
    """Temperature of the 1 V thermometer from the current through its source."""
    if current == 0.0:
        raise DeckError("thermometer carries no current")
    resistance = 1.0 / abs(current)
    return THERMOMETER_TNOM + (resistance / THERMOMETER_OHMS - 1.0) / THERMOMETER_TC1


def check_temperature(current: float, wanted: float) -> float:
    measured = thermometer_temperature(current)
    if abs(measured - wanted) > THERMOMETER_TOLERANCE:
        raise DeckError(f"thermometer reads {measured:.2f} C, {wanted:.2f} C was asked for")
    return measured


# ---------------------------------------------------------------------------
# Deck text checks
# ---------------------------------------------------------------------------

def check_control(text: str) -> None:
    """Refuse a control block that resets after setting the temperature."""
    lines = [line.strip().lower() for line in text.splitlines()]
    temp_seen = False
    for line in lines:
        if line.startswith("option temp") or line.startswith(".option temp"):
            temp_seen = True
        elif re.match(r"^reset\b", line) and temp_seen:
            raise DeckError("deck issues reset after option temp, which restores the netlist temperature")
    model_loads = [line for line in lines if line.startswith(".lib ")]
    if len(model_loads) != 1:
        raise DeckError(f"deck must load the model library exactly once, found {len(model_loads)} .lib lines")


def write_deck(folder: Path, name: str, values: dict) -> Path:
    """Template NAME rendered with values, checked and written as folder/deck.sp."""
    text = render(template(name), values)
    check_control(text)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck
