# ---------------------------------------------------------------------------
# arcs.py    timing arcs and their sensitising side states
# ---------------------------------------------------------------------------

import itertools
import math
import numbers
import re
from dataclasses import dataclass

from scaling_audit.liberty.read import Cell


class ArcError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Boolean functions
# ---------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple

    @property
    def inputs(self) -> tuple[str, ...]:
        names = set()
        _collect(self.tree, names)
        return tuple(sorted(names))

    def evaluate(self, assignment: dict[str, int]) -> int:
        return _evaluate(self.tree, assignment, self.text)


def _collect(node: tuple, names: set):
    if node[0] == "pin":
        names.add(node[1])
    for child in node[1:]:
        if isinstance(child, tuple):
            _collect(child, names)


def _evaluate(node: tuple, assignment: dict[str, int], text: str) -> int:
    kind = node[0]
    if kind == "const":
        return node[1]
    if kind == "pin":
        if node[1] not in assignment:
            raise ArcError(f"function '{text}' needs a value for {node[1]}")
        return assignment[node[1]]
    if kind == "not":
        return 1 - _evaluate(node[1], assignment, text)
    left = _evaluate(node[1], assignment, text)
    right = _evaluate(node[2], assignment, text)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def _tokens(text: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    stripped = text.rstrip()
    while position < len(stripped):
        match = _TOKEN.match(stripped, position)
        if not match:
            raise ArcError(f"function '{text}': unexpected '{stripped[position:].strip()[:10]}'")
        name, constant, operator = match.groups()
        if name is not None:
            tokens.append(("pin", name))
        elif constant is not None:
            tokens.append(("const", constant))
        else:
            tokens.append(("op", operator))
        position = match.end()
    return tokens


class _Parser:
    # Precedence from the Liberty function syntax: inversion, then XOR, then
    # AND (including juxtaposition), then OR.

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, what: str):
        raise ArcError(f"function '{self.text}': {what}")

    def parse(self) -> tuple:
        if not self.tokens:
            self.fail("empty")
        tree = self.alternation()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()[1]}'")
        return tree

    def alternation(self) -> tuple:
        tree = self.conjunction()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self) -> tuple:
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif token is None or not (token[0] in ("pin", "const") or token in (("op", "("), ("op", "!"))):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self) -> tuple:
        tree = self.inversion()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self) -> tuple:
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.inversion())
        tree = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self) -> tuple:
        token = self.take()
        if token is None:
            self.fail("ends early")
        if token[0] == "pin":
            return ("pin", token[1])
        if token[0] == "const":
            return ("const", int(token[1]))
        if token == ("op", "("):
            tree = self.alternation()
            if self.take() != ("op", ")"):
                self.fail("missing ')'")
            return tree
        self.fail(f"unexpected '{token[1]}'")


def parse_function(text: str) -> Function:
    if not isinstance(text, str):
        raise ArcError(f"function is not text: {text!r}")
    return Function(text, _Parser(text).parse())


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    assignment: dict[str, int]
    sense:      str
    toggled:    str | None = None    # data pin toggled before a clock edge; None for combinational arcs

    @property
    def key(self) -> tuple[tuple[str, int], ...]:
        return tuple(sorted(self.assignment.items()))

    @property
    def label(self) -> str:
        text = " ".join(f"{pin}={value}" for pin, value in self.key) or "-"
        return text if self.toggled is None else f"{self.toggled} toggled, {text}"

    def __hash__(self):
        return hash((self.key, self.sense, self.toggled))


@dataclass(frozen=True)
class Arc:
    cell:         str
    related_pin:  str
    output_pin:   str
    timing_sense: str
    timing_type:  str
    side_states:  tuple[SideState, ...]
    when:         str | None = None


SENSES = {"positive_unate": ("positive",), "negative_unate": ("negative",), "non_unate": ("positive", "negative")}


def timing_when(timing, where: str):
    """Parsed when condition of a timing group, or None where it has none."""
    if timing.when is None:
        return None
    try:
        return parse_function(timing.when)
    except ArcError as error:
        raise ArcError(f"{where}: {error}") from None


def side_states(function: Function, related_pin: str, when: Function | None = None) -> list[SideState]:
    """Assignments of the other inputs under which the output follows related_pin."""
    if related_pin not in function.inputs:
        raise ArcError(f"function '{function.text}' does not depend on {related_pin}")
    others = [pin for pin in function.inputs if pin != related_pin]
    if when is not None:
        if related_pin in when.inputs:
            raise ArcError(f"when '{when.text}' names the related pin {related_pin}")
        stray = set(when.inputs) - set(others)
        if stray:
            raise ArcError(f"when '{when.text}' names {sorted(stray)}, which the function does not use")

    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        assignment = dict(zip(others, values))
        if when is not None and not when.evaluate(assignment):
            continue
        low = function.evaluate({**assignment, related_pin: 0})
        high = function.evaluate({**assignment, related_pin: 1})
        if low != high:
            states.append(SideState(assignment, "positive" if high else "negative"))
    return sorted(states, key=lambda state: state.key)


# Timing types of constraint groups, which are not characterised yet
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width",
                    "minimum_period", "skew_rising", "skew_falling", "non_seq_setup_rising",
                    "non_seq_hold_rising")
EDGE_TYPES = ("rising_edge", "falling_edge")
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")


def clocked_states(next_state: Function) -> list[SideState]:
    """Side states of a clock-to-output arc, each with the data pin that is toggled.

    Every input on which next_state depends positively in all states is a data
    pin and is toggled in turn, with the other inputs held in each assignment
    under which the captured value follows it. An input seen in both senses
    (a scan enable) is only ever held.
    """
    data = []
    for pin in next_state.inputs:
        senses = {state.sense for state in side_states(next_state, pin)}
        if senses == {"positive"}:
            data.append(pin)
    if not data:
        raise ArcError(f"next_state '{next_state.text}' has no data input")
    states = []
    for pin in data:
        for state in side_states(next_state, pin):
            states.append(SideState(state.assignment, "positive", pin))
    return states


def _clocked_arc(cell: Cell, timing, function: Function) -> Arc:
    where = f"{cell.name}: timing {timing.related_pin} -> {timing.output_pin}"
    if not cell.ff:
        raise ArcError(f"{where}: {timing.timing_type} arc on a cell without an ff group")
    names = [name.strip() for name in cell.ff.get("names", "").split(",")]
    if len(names) != 2 or function.text.strip("() ") not in names:
        raise ArcError(f"{where}: output function '{function.text}' is not the state {names}")
    clock = cell.ff.get("clocked_on", "").strip()
    if timing.related_pin != clock or (timing.timing_type == "rising_edge") != (not clock.startswith("!")):
        raise ArcError(f"{where}: {timing.timing_type} from {timing.related_pin} does not match clocked_on '{clock}'")
    states = clocked_states(parse_function(cell.ff["next_state"]))
    if function.text.strip("() ") == names[1]:
        states = [SideState(state.assignment, "negative", state.toggled) for state in states]
    return Arc(cell.name, timing.related_pin, timing.output_pin, timing.timing_sense or "non_unate",
               timing.timing_type, tuple(states), timing.when)


# ---------------------------------------------------------------------------
# Three-state outputs
# ---------------------------------------------------------------------------

def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def enabling_states(three_state: Function) -> list[dict[str, int]]:
    """Assignments of the three_state inputs under which the output is driven."""
    pins = three_state.inputs
    found = []
    for values in itertools.product((0, 1), repeat=len(pins)):
        assignment = dict(zip(pins, values))
        if not three_state.evaluate(assignment):
            found.append(assignment)
    if not found:
        raise ArcError(f"three_state '{three_state.text}' never drives the output")
    return found


def enabling_edge(three_state: Function, related_pin: str) -> tuple[str, list[dict[str, int]]]:
    """Edge of related_pin that drives the output, and the other enable pins' states that allow it.

    The opposite edge releases the output. A pin that enables on one edge in
    some states and on the other in others is refused.
    """
    if related_pin not in three_state.inputs:
        raise ArcError(f"three_state '{three_state.text}' does not depend on {related_pin}")
    others = [pin for pin in three_state.inputs if pin != related_pin]
    edges, held = set(), []
    for values in itertools.product((0, 1), repeat=len(others)):
        assignment = dict(zip(others, values))
        low = three_state.evaluate({**assignment, related_pin: 0})
        high = three_state.evaluate({**assignment, related_pin: 1})
        if low != high:
            edges.add("fall" if high else "rise")
            held.append(assignment)
    if len(edges) != 1:
        raise ArcError(f"three_state '{three_state.text}': {related_pin} enables on both edges")
    return edges.pop(), held


def three_state_states(function: Function, three_state: Function, related_pin: str,
                       when: Function | None = None) -> list[SideState]:
    """Side states of an enable or disable arc, one for each driven level.

    The related pin drives the output on its enabling edge and releases it on
    the other. Each state's sense is set so that the related pin's edge maps to
    the output edge of the Liberty three-state convention: Z to 1 and 0 to Z are
    rises, Z to 0 and 1 to Z are falls. A state that drives the output high so
    rises on the enabling edge, and falls on the releasing edge.
    """
    edge, held = enabling_edge(three_state, related_pin)
    if related_pin in function.inputs:
        raise ArcError(f"function '{function.text}' depends on the enable pin {related_pin}")
    shared = set(function.inputs) & set(three_state.inputs)
    if shared:
        raise ArcError(f"function '{function.text}' and three_state '{three_state.text}' "
                       f"share {sorted(shared)}")
    if when is not None:
        stray = set(when.inputs) - set(function.inputs) - set(three_state.inputs)
        if related_pin in when.inputs or stray:
            raise ArcError(f"when '{when.text}' names pins outside the arc's side inputs")

    states = []
    for enables in held:
        for values in itertools.product((0, 1), repeat=len(function.inputs)):
            assignment = {**dict(zip(function.inputs, values)), **enables}
            if when is not None and not when.evaluate(assignment):
                continue
            driven_high = function.evaluate(assignment) == 1
            sense = "positive" if (edge == "rise") == driven_high else "negative"
            states.append(SideState(assignment, sense))
    if not states:
        raise ArcError(f"three_state '{three_state.text}': no side state for {related_pin}")
    return sorted(states, key=lambda state: state.key)


def three_state_edge(arc: Arc) -> str:
    """Edge of the related pin that an enable or disable arc describes."""
    if arc.timing_type not in THREE_STATE_TYPES:
        raise ArcError(f"{arc.cell}: {arc.timing_type} arc is not a three-state arc")
    if arc.timing_sense == "positive_unate":
        return "rise"
    if arc.timing_sense == "negative_unate":
        return "fall"
    raise ArcError(f"{arc.cell}: {arc.timing_type} arc with timing_sense {arc.timing_sense} is not handled")


def _three_state_arc(cell: Cell, timing, function: Function, three_state: Function | None) -> Arc:
    where = f"{cell.name}: timing {timing.related_pin} -> {timing.output_pin}"
    if three_state is None:
        raise ArcError(f"{where}: {timing.timing_type} arc on an output without three_state")
    if timing.timing_sense not in ("positive_unate", "negative_unate"):
        raise ArcError(f"{where}: {timing.timing_type} with timing_sense '{timing.timing_sense}' is not handled")
    if len(timing.related_pin.split()) != 1:
        raise ArcError(f"{where}: a three-state group must name one related pin")
    when = timing_when(timing, where)
    try:
        edge, _ = enabling_edge(three_state, timing.related_pin)
        states = three_state_states(function, three_state, timing.related_pin, when)
    except ArcError as error:
        raise ArcError(f"{where}: {error}") from None

    # Enabling on a fall is negative_unate, and the release on the rise is positive_unate
    enable = timing.timing_type == "three_state_enable"
    wanted = edge if enable else _other(edge)
    arc = Arc(cell.name, timing.related_pin, timing.output_pin, timing.timing_sense, timing.timing_type,
              tuple(states), timing.when)
    if three_state_edge(arc) != wanted:
        action = "drives" if enable else "releases"
        raise ArcError(f"{where}: {timing.timing_type} is {timing.timing_sense}, but three_state "
                       f"'{three_state.text}' {action} the output on a {wanted} of {timing.related_pin}")
    return arc


def build_arcs(cell: Cell) -> list[Arc]:
    """Delay arcs of a cell, each with the side states its timing_sense admits.

    Constraint groups (setup, hold, pulse width) carry no delay arc and are left
    to the constraint characterisation.
    """
    inputs = {name for name, pin in cell.pins.items() if pin.direction in ("input", "inout")}
    internal = set()
    if cell.ff:
        internal = {name.strip() for name in cell.ff.get("names", "").split(",")}
    functions = {}
    for name, pin in cell.pins.items():
        if pin.function is None or pin.direction not in ("output", "inout"):
            continue
        try:
            function = parse_function(pin.function)
        except ArcError as error:
            raise ArcError(f"{cell.name}: pin {name}: {error}") from None
        unknown = set(function.inputs) - inputs - internal
        if unknown:
            raise ArcError(f"{cell.name}: pin {name}: function '{pin.function}' uses {sorted(unknown)}, "
                           "which are not input pins")
        functions[name] = function
    clocked = {name for name, function in functions.items() if set(function.inputs) & internal}

    # Three-state outputs and the enable pin states that drive them
    enables = {}
    for name, pin in cell.pins.items():
        if pin.three_state is None:
            continue
        if name not in functions:
            raise ArcError(f"{cell.name}: pin {name}: three_state without a function")
        try:
            three_state = parse_function(pin.three_state)
            unknown = set(three_state.inputs) - inputs
            if unknown:
                raise ArcError(f"uses {sorted(unknown)}, which are not input pins")
            enables[name] = (three_state, enabling_states(three_state))
        except ArcError as error:
            raise ArcError(f"{cell.name}: pin {name}: three_state: {error}") from None
        if name in clocked:
            raise ArcError(f"{cell.name}: pin {name}: three-state state outputs are not handled")

    arcs = []
    covered = {}
    for timing in cell.timings:
        where = f"{cell.name}: timing {timing.related_pin} -> {timing.output_pin}"
        timing_type = timing.timing_type or "combinational"
        if timing_type in CONSTRAINT_TYPES:
            continue
        if timing.output_pin not in functions:
            raise ArcError(f"{where}: output pin has no function")
        function = functions[timing.output_pin]
        if timing_type in EDGE_TYPES:
            if timing.output_pin not in clocked:
                raise ArcError(f"{where}: {timing_type} arc on an output that is no state")
            arcs.append(_clocked_arc(cell, timing, function))
            continue
        if timing_type in THREE_STATE_TYPES:
            three_state = enables.get(timing.output_pin, (None, None))[0]
            arcs.append(_three_state_arc(cell, timing, function, three_state))
            continue
        if timing_type != "combinational":
            raise ArcError(f"{where}: timing_type {timing_type} is not handled")
        if timing.output_pin in clocked:
            raise ArcError(f"{where}: combinational arc on an output that is a state")
        if timing.timing_sense not in SENSES:
            raise ArcError(f"{where}: timing_sense '{timing.timing_sense}' is not one of {sorted(SENSES)}")
        allowed = SENSES[timing.timing_sense]
        when = timing_when(timing, where)

        for related in timing.related_pin.split():
            at = f"{cell.name}: timing {related} -> {timing.output_pin}"
            try:
                states = side_states(function, related, when)
            except ArcError as error:
                raise ArcError(f"{at}: {error}") from None
            kept = [state for state in states if state.sense in allowed]
            if not kept:
                raise ArcError(f"{at}: timing_sense {timing.timing_sense} but function "
                               f"'{function.text}' has no {' or '.join(allowed)} side state")
            seen = covered.setdefault((timing.output_pin, related, timing.when), set())
            for state in kept:
                if state.key in seen:
                    raise ArcError(f"{at}: side state {state.label} is claimed by two timing groups")
                seen.add(state.key)

            # A three-state output follows its function only while an enable state holds
            if timing.output_pin in enables:
                kept = [SideState({**state.assignment, **enabled}, state.sense)
                        for state in kept for enabled in enables[timing.output_pin][1]]
            arcs.append(Arc(cell.name, related, timing.output_pin, timing.timing_sense,
                            timing_type, tuple(sorted(kept, key=lambda state: state.key)), timing.when))

    # Every sensitising state of every combinational function input needs a timing group
    for output, function in sorted(functions.items()):
        if output in clocked:
            continue
        for related in function.inputs:
            seen = set()
            for (pin, source, _), keys in covered.items():
                if (pin, source) == (output, related):
                    seen |= keys
            missing = [state for state in side_states(function, related) if state.key not in seen]
            if missing:
                raise ArcError(f"{cell.name}: timing {related} -> {output}: function '{function.text}' "
                               f"has {missing[0].sense} side state {missing[0].label} "
                               "that no timing group's timing_sense admits")
    for output in sorted(clocked):
        if not any(arc.output_pin == output for arc in arcs):
            raise ArcError(f"{cell.name}: state output {output} has no clock arc")

    # Every enable pin of a three-state output needs an enable and a disable group
    for output, (three_state, _) in sorted(enables.items()):
        for pin in three_state.inputs:
            for kind in THREE_STATE_TYPES:
                if not any(arc.output_pin == output and arc.related_pin == pin and arc.timing_type == kind
                           for arc in arcs):
                    raise ArcError(f"{cell.name}: timing {pin} -> {output}: no {kind} group")
    return arcs


def edge_count(arcs: list[Arc]) -> int:
    """Side-state edges to characterise, counted per output edge.

    A state of a combinational or clock arc gives a rise and a fall; a state of
    an enable or disable arc gives the one output edge of its related pin's edge.
    """
    return sum((1 if arc.timing_type in THREE_STATE_TYPES else 2) * len(arc.side_states) for arc in arcs)


# ---------------------------------------------------------------------------
# Worst state
# ---------------------------------------------------------------------------

def worst_over_states(values: dict, expected=None) -> tuple[float, object]:
    """Largest value and its state; ties go to the state whose repr sorts first."""
    if not values:
        raise ArcError("no values to pick the worst state from")
    if expected is not None:
        missing = [key for key in expected if key not in values]
        extra = [key for key in values if key not in set(expected)]
        if missing or extra:
            raise ArcError(f"states missing {missing} or unexpected {extra}")

    worst = None
    for key in sorted(values, key=repr):
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ArcError(f"state {key!r} has no finite value: {value!r}")
        if worst is None or value > worst[0]:
            worst = (float(value), key)
    return worst
