# ---------------------------------------------------------------------------
# test_arcs.py    Liberty functions, side states and worst state
# ---------------------------------------------------------------------------

import itertools
import math

import pytest

from scaling_audit.arcs import (ArcError, build_arcs, edge_count, parse_function, side_states,
                                three_state_edge, worst_over_states)
from scaling_audit.benches.bench import output_edge
from scaling_audit.cells import CELLS
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import Cell, Pin, Timing, read_library


@pytest.fixture(scope="module")
def typical():
    kit = open_kit()
    _, cells = read_library(kit, "tt_025C_1v80", CELLS)
    return {name.removeprefix(kit.library + "__"): cell for name, cell in cells.items()}


def truth(text: str, pins: str) -> list[int]:
    function = parse_function(text)
    return [function.evaluate(dict(zip(pins, values))) for values in itertools.product((0, 1), repeat=len(pins))]


def small_cell(function: str, timings: list[tuple[str, str | None]], inputs=("A", "B")) -> Cell:
    pins = {name: Pin(name, "input", None, None, None, None, None, None, None, False) for name in inputs}
    pins["Y"] = Pin("Y", "output", function, None, None, None, None, None, None, False)
    groups = [Timing("small", "Y", related, sense, "combinational", None, {}) for related, sense in timings]
    return Cell("small", 1.0, None, pins, groups)


# ---------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------

def test_and_spellings():
    for text in ("A&B", "A*B", "A B", "(A)(B)", "A&(B)"):
        assert truth(text, "AB") == [0, 0, 0, 1], text


def test_or_xor_and_constants():
    assert truth("A|B", "AB") == [0, 1, 1, 1]
    assert truth("A+B", "AB") == [0, 1, 1, 1]
    assert truth("A^B", "AB") == [0, 1, 1, 0]
    assert truth("A&1", "A") == [0, 1]
    assert truth("A|0", "A") == [0, 1]
    assert truth("1", "") == [1]


def test_inversions():
    assert truth("!A", "A") == [1, 0]
    assert truth("A'", "A") == [1, 0]
    assert truth("A''", "A") == [0, 1]
    assert truth("!(A&B)", "AB") == [1, 1, 1, 0]
    assert truth("(A B)'", "AB") == [1, 1, 1, 0]


def test_precedence():
    # Inversion, then XOR, then AND, then OR
    assert truth("A|B&C", "ABC") == truth("A|(B&C)", "ABC")
    assert truth("A^B&C", "ABC") == truth("(A^B)&C", "ABC")
    assert truth("!A B", "AB") == truth("(!A)&B", "AB")
    assert truth("A B|C", "ABC") == truth("(A&B)|C", "ABC")


def test_shipped_spelling():
    function = parse_function("(!A0&!S) | (!A1&S)")
    assert function.inputs == ("A0", "A1", "S")
    assert function.evaluate({"A0": 0, "A1": 1, "S": 0}) == 1
    assert function.evaluate({"A0": 0, "A1": 1, "S": 1}) == 0


@pytest.mark.parametrize("text", ["", "  ", "A &", "& A", "(A", "A)", "A $ B", "2A", "A!", "A | | B", "()"])
def test_garbled_function(text):
    with pytest.raises(ArcError, match="function"):
        parse_function(text)


def test_missing_input_value():
    with pytest.raises(ArcError, match="needs a value for B"):
        parse_function("A&B").evaluate({"A": 1})


# ---------------------------------------------------------------------------
# Side states of the shipped cells
# ---------------------------------------------------------------------------

def test_inverter(typical):
    (arc,) = build_arcs(typical["inv_1"])
    assert (arc.related_pin, arc.output_pin, arc.timing_sense) == ("A", "Y", "negative_unate")
    assert [(state.assignment, state.sense) for state in arc.side_states] == [({}, "negative")]


def test_nand_input_a(typical):
    arcs = {arc.related_pin: arc for arc in build_arcs(typical["nand2_1"])}
    assert [(state.assignment, state.sense) for state in arcs["A"].side_states] == [({"B": 1}, "negative")]
    assert [(state.assignment, state.sense) for state in arcs["B"].side_states] == [({"A": 1}, "negative")]


def test_mux_states(typical):
    cell = typical["mux2i_1"]
    states = {}
    for arc in build_arcs(cell):
        states.setdefault(arc.related_pin, []).extend((state.assignment, state.sense) for state in arc.side_states)

    # Y = !A0 !S + !A1 S read from the file, so A0 passes when S=0 and A1 when S=1
    assert states["A0"] == [({"A1": 0, "S": 0}, "negative"), ({"A1": 1, "S": 0}, "negative")]
    assert states["A1"] == [({"A0": 0, "S": 1}, "negative"), ({"A0": 1, "S": 1}, "negative")]
    assert sorted(states["S"], key=lambda item: item[1]) == [
        ({"A0": 0, "A1": 1}, "negative"),
        ({"A0": 1, "A1": 0}, "positive"),
    ]


def test_edge_counts(typical):
    counts = {name: edge_count(build_arcs(cell)) for name, cell in typical.items()}
    assert counts == {"inv_1": 2, "nand2_1": 4, "clkbuf_8": 2, "mux2i_1": 12, "dfxtp_1": 2, "ebufn_4": 6}


def test_states_sorted():
    function = parse_function("A^B^C")
    keys = [state.key for state in side_states(function, "B")]
    assert keys == [(("A", 0), ("C", 0)), (("A", 0), ("C", 1)), (("A", 1), ("C", 0)), (("A", 1), ("C", 1))]


# ---------------------------------------------------------------------------
# Sense checks
# ---------------------------------------------------------------------------

def test_sense_matches():
    arcs = build_arcs(small_cell("A&B", [("A", "positive_unate"), ("B", "positive_unate")]))
    assert [len(arc.side_states) for arc in arcs] == [1, 1]


def test_sense_contradicts_function():
    with pytest.raises(ArcError, match="timing_sense negative_unate but function 'A&B' has no negative"):
        build_arcs(small_cell("A&B", [("A", "negative_unate"), ("B", "positive_unate")]))


def test_unate_group_on_binate_input():
    # S of a mux needs both senses, and one unate group covers only one
    mux = "(!A0&!S) | (!A1&S)"
    inputs = ("A0", "A1", "S")
    unate = [("A0", "negative_unate"), ("A1", "negative_unate")]
    with pytest.raises(ArcError, match="has positive side state A0=1 A1=0 that no timing group"):
        build_arcs(small_cell(mux, unate + [("S", "negative_unate")], inputs))

    (arc,) = [arc for arc in build_arcs(small_cell(mux, unate + [("S", "non_unate")], inputs)) if arc.related_pin == "S"]
    assert [state.sense for state in arc.side_states] == ["negative", "positive"]


def test_sense_missing_or_unknown():
    with pytest.raises(ArcError, match="timing_sense 'None'"):
        build_arcs(small_cell("!A", [("A", None)], ("A",)))
    with pytest.raises(ArcError, match="timing_sense 'negative'"):
        build_arcs(small_cell("!A", [("A", "negative")], ("A",)))


def test_input_without_timing_group():
    with pytest.raises(ArcError, match="timing B -> Y: .* no timing group"):
        build_arcs(small_cell("!(A&B)", [("A", "negative_unate")]))


def test_related_pin_outside_function():
    with pytest.raises(ArcError, match="does not depend on B"):
        build_arcs(small_cell("!A", [("A", "negative_unate"), ("B", "negative_unate")]))


def test_duplicate_group():
    with pytest.raises(ArcError, match="claimed by two timing groups"):
        build_arcs(small_cell("!A", [("A", "negative_unate"), ("A", "negative_unate")], ("A",)))


def test_garbled_cell_function():
    with pytest.raises(ArcError, match=r"small: pin Y: function '\(A &'"):
        build_arcs(small_cell("(A &", [("A", "positive_unate")], ("A",)))


def test_clock_arc_on_a_combinational_output_refused():
    cell = small_cell("!A", [("A", "negative_unate")], ("A",))
    rising = Timing("small", "Y", "A", "non_unate", "rising_edge", None, {})
    with pytest.raises(ArcError, match="no state"):
        build_arcs(Cell(cell.name, cell.area, None, cell.pins, [rising]))


def test_unknown_timing_type_refused():
    cell = small_cell("!A", [("A", "negative_unate")], ("A",))
    odd = Timing("small", "Y", "A", "non_unate", "three_state_wobble", None, {})
    with pytest.raises(ArcError, match="not handled"):
        build_arcs(Cell(cell.name, cell.area, None, cell.pins, [odd]))


def flip_flop(next_state, output="IQ", clocked_on="CLK", inputs=("CLK", "D")):
    pins = {name: Pin(name, "input", None, 0.002, None, None, None, None, None, name == "CLK") for name in inputs}
    pins["Q"] = Pin("Q", "output", output, None, None, None, None, None, None, False)
    timings = [Timing("ff", "Q", "CLK", "non_unate", "rising_edge", None, {}),
               Timing("ff", "D", "CLK", None, "setup_rising", None, {})]
    return Cell("ff", 1.0, None, pins, timings, {"names": "IQ, IQ_N", "clocked_on": clocked_on,
                                                  "next_state": next_state})


def test_plain_flip_flop_toggles_d():
    arcs = build_arcs(flip_flop("D"))
    assert len(arcs) == 1
    (state,) = arcs[0].side_states
    assert state.toggled == "D" and state.assignment == {} and state.sense == "positive"


def test_scan_flip_flop_holds_the_enable():
    arcs = build_arcs(flip_flop("(D&!SCE) | (SCD&SCE)", inputs=("CLK", "D", "SCD", "SCE")))
    states = arcs[0].side_states
    assert [(state.toggled, state.assignment) for state in states] == [
        ("D", {"SCD": 0, "SCE": 0}), ("D", {"SCD": 1, "SCE": 0}),
        ("SCD", {"D": 0, "SCE": 1}), ("SCD", {"D": 1, "SCE": 1})]
    assert edge_count(arcs) == 8


def test_inverted_state_output_is_negative():
    arcs = build_arcs(flip_flop("D", output="IQ_N"))
    assert arcs[0].side_states[0].sense == "negative"


def test_clock_arc_against_clocked_on_refused():
    with pytest.raises(ArcError, match="clocked_on"):
        build_arcs(flip_flop("D", clocked_on="!CLK"))


# ---------------------------------------------------------------------------
# Three-state outputs
# ---------------------------------------------------------------------------

def three_state_cell(three_state="(TE_B)", enable="negative_unate", disable="positive_unate", groups=None,
                     enable_pin="TE_B"):
    def pin(name, direction, function=None, three=None):
        return Pin(name, direction, function, None, None, None, three, None, None, False)

    pins = {"A": pin("A", "input"), enable_pin: pin(enable_pin, "input"), "Z": pin("Z", "output", "(A)", three_state)}
    timings = [Timing("buffer", "Z", "A", "positive_unate", "combinational", None, {}),
               Timing("buffer", "Z", enable_pin, enable, "three_state_enable", None, {}),
               Timing("buffer", "Z", enable_pin, disable, "three_state_disable", None, {})]
    return Cell("buffer", 1.0, None, pins, timings if groups is None else timings[:groups])


def arcs_by_type(cell):
    return {arc.timing_type: arc for arc in build_arcs(cell)}


def test_ebufn_arcs_and_states():
    arcs = arcs_by_type(three_state_cell())
    assert [(state.assignment, state.sense) for state in arcs["combinational"].side_states] == [
        ({"TE_B": 0}, "positive")]
    for kind in ("three_state_enable", "three_state_disable"):
        assert [(state.assignment, state.sense) for state in arcs[kind].side_states] == [
            ({"A": 0}, "positive"), ({"A": 1}, "negative")]
    assert edge_count(list(arcs.values())) == 6


def test_ebufn_output_edges():
    # Z to 1 and 0 to Z are rises, Z to 0 and 1 to Z falls
    arcs = arcs_by_type(three_state_cell())
    low, high = arcs["three_state_enable"].side_states
    assert (output_edge(high, "fall"), output_edge(low, "fall")) == ("rise", "fall")
    assert (output_edge(high, "rise"), output_edge(low, "rise")) == ("fall", "rise")
    assert three_state_edge(arcs["three_state_enable"]) == "fall"
    assert three_state_edge(arcs["three_state_disable"]) == "rise"


def test_active_high_enable_flips_the_senses():
    arcs = arcs_by_type(three_state_cell("!EN", "positive_unate", "negative_unate", enable_pin="EN"))
    assert [(state.assignment, state.sense) for state in arcs["three_state_enable"].side_states] == [
        ({"A": 0}, "negative"), ({"A": 1}, "positive")]
    assert arcs["combinational"].side_states[0].assignment == {"EN": 1}


def test_enable_sense_against_three_state_refused():
    with pytest.raises(ArcError, match="drives the output on a fall of TE_B"):
        build_arcs(three_state_cell(enable="positive_unate"))
    with pytest.raises(ArcError, match="releases the output on a rise of TE_B"):
        build_arcs(three_state_cell(disable="negative_unate"))


def test_three_state_group_on_a_plain_output_refused():
    cell = three_state_cell()
    pins = dict(cell.pins)
    pins["Z"] = Pin("Z", "output", "(A)", None, None, None, None, None, None, False)
    with pytest.raises(ArcError, match="output without three_state"):
        build_arcs(Cell(cell.name, cell.area, None, pins, cell.timings))


def test_missing_disable_group_refused():
    with pytest.raises(ArcError, match="no three_state_disable group"):
        build_arcs(three_state_cell(groups=2))


def test_garbled_three_state_refused():
    with pytest.raises(ArcError, match="three_state"):
        build_arcs(three_state_cell("(TE_B &"))


def test_shipped_ebufn_edge_count():
    _, cells = read_library(open_kit(), "tt_025C_1v80", ["ebufn_4"])
    (cell,) = cells.values()
    assert edge_count(build_arcs(cell)) == 6


# ---------------------------------------------------------------------------
# Worst state
# ---------------------------------------------------------------------------

LOW = (("B", 0),)
HIGH = (("B", 1),)


def test_worst_larger_second():
    assert worst_over_states({LOW: 1.0, HIGH: 2.0}) == (2.0, HIGH)


def test_worst_larger_first():
    assert worst_over_states({LOW: 2.0, HIGH: 1.0}) == (2.0, LOW)
    assert worst_over_states({HIGH: 1.0, LOW: 2.0}) == (2.0, LOW)


def test_worst_negative_values():
    assert worst_over_states({LOW: -3.0, HIGH: -1.0}) == (-1.0, HIGH)


@pytest.mark.parametrize("bad", [math.nan, None, "1.0", math.inf])
def test_worst_bad_value(bad):
    with pytest.raises(ArcError, match="no finite value"):
        worst_over_states({LOW: 1.0, HIGH: bad})


def test_worst_missing_state():
    with pytest.raises(ArcError, match="missing"):
        worst_over_states({LOW: 1.0}, expected=[LOW, HIGH])
    with pytest.raises(ArcError, match="no values"):
        worst_over_states({})
