from itertools import product

import pytest

from epoch_trim.logic import Function, LogicError, arcs_by_code, code_text, evaluate, parse, split_code

CELEM = "(A & B) | (Y & (A | B))"


def by_when(function, pin):
    return {group.when: group for group in function.groups(pin)}


# PARSING

# Tables list the output for the inputs counted up from all low, the first input most significant
@pytest.mark.parametrize("text, inputs, table", [
    ("A | B & C", "ABC", [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A ^ B & C", "ABC", [0, 0, 0, 1, 1, 1, 1, 0]),
    ("A | B ^ C", "ABC", [0, 1, 1, 0, 1, 1, 1, 1]),
    ("!A & B", "AB", [0, 1, 0, 0]),
    ("(A | B) & C", "ABC", [0, 0, 0, 1, 0, 1, 0, 1]),
    ("!(A & B) | 0", "AB", [1, 1, 1, 0]),
])
def test_operators_bind_in_order(text, inputs, table):
    tree = parse(text)

    found = [evaluate(tree, dict(zip(inputs, vector))) for vector in product((0, 1), repeat=len(inputs))]

    assert found == table


@pytest.mark.parametrize("text", ["", "   ", "A + B", "(A & B", "A & B)", "A &", "A | !", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        Function("Y", text, ["A", "B"])


def test_name_that_is_no_input_fails():
    with pytest.raises(LogicError, match="C is not an input"):
        Function("Y", "A & C", ["A", "B"])


# COMBINATIONAL GROUPS

def test_buffer_has_one_group_rise_first():
    (group,) = Function("Y", "A", ["A"]).groups("A")

    assert group.when == ""
    assert group.sense == "positive_unate"
    assert [edge.rising for edge in group.edges] == [True, False]
    assert [edge.output_edge for edge in group.edges] == ["rise", "fall"]


def test_inverter_is_negative_unate():
    (group,) = Function("Y", "!A", ["A"]).groups("A")

    assert group.when == ""
    assert group.sense == "negative_unate"
    assert [edge.output_edge for edge in group.edges] == ["fall", "rise"]


def test_majority_splits_by_the_other_inputs():
    groups = Function("Y", "A&B | A&C | B&C", ["A", "B", "C"]).groups("A")

    assert [group.when for group in groups] == ["!B&C", "B&!C"]
    assert {group.sense for group in groups} == {"positive_unate"}


def test_xor_has_one_group_of_each_sense():
    groups = by_when(Function("Y", "A ^ B", ["A", "B"]), "A")

    assert set(groups) == {"!B", "B"}
    assert groups["!B"].sense == "positive_unate"
    assert groups["B"].sense == "negative_unate"


# STATE HOLDING

def test_celem_groups_split_rise_and_fall():
    celem = Function("Y", CELEM, ["A", "B"])
    groups = by_when(celem, "A")

    assert celem.sequential
    assert set(groups) == {"B", "!B"}
    assert [(edge.rising, edge.output_edge) for edge in groups["B"].edges] == [(True, "rise")]
    assert [(edge.rising, edge.output_edge) for edge in groups["!B"].edges] == [(False, "fall")]
    assert {group.sense for group in groups.values()} == {"positive_unate"}


def test_celem_sequence_holds_before_the_falling_edge():
    celem = Function("Y", CELEM, ["A", "B"])
    steps = celem.sequence(by_when(celem, "A")["!B"])

    # one input change a step
    vector, state = celem.start()
    assert (vector, state) == ((0, 0), 0)
    for step, _ in steps:
        changed = [spot for spot in range(2) if step.vector[spot] != vector[spot]]
        assert changed == [celem.inputs.index(step.pin)]
        assert step.rising == bool(step.vector[changed[0]])
        assert step.state == celem.settle(step.vector, state)
        assert celem.next(step.vector, step.state) == step.state
        vector, state = step.vector, step.state

    # only the last step is measured
    *setup, (last, measured) = steps
    assert all(edge is None for _, edge in setup)
    assert (setup[-1][0].vector, setup[-1][0].state) == ((1, 0), 1)
    assert measured.pin == "A" and not measured.rising
    assert (last.vector, last.state) == ((0, 0), 0)


def test_celem_lists_six_resting_states():
    states = Function("Y", CELEM, ["A", "B"]).states()

    assert [when for _, _, when in states] == [
        "!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B&Y"]


@pytest.mark.parametrize("text", ["!Y", "A ^ Y"])
def test_toggling_output_fails(text):
    function = Function("Y", text, ["A"])

    with pytest.raises(LogicError, match="does not settle"):
        function.groups("A")


# With B high a rising A would raise Y from 0 and lower it from 1, so Y never settles
def test_input_that_both_raises_and_lowers_fails():
    function = Function("Y", "(A & B) ^ Y", ["A", "B"])

    with pytest.raises(LogicError, match="does not settle"):
        function.groups("A")


# Every function of A, B and Y either fails or gives each output edge from one input edge
def test_no_group_mixes_input_edges():
    rows = list(product((0, 1), repeat=3))
    for table in range(1 << len(rows)):
        terms = ["&".join(name if value else f"!{name}" for name, value in zip("ABY", row))
                 for spot, row in enumerate(rows) if table >> spot & 1]
        function = Function("Y", " | ".join(f"({term})" for term in terms) or "0", ["A", "B"])
        try:
            groups = function.groups("A")
        except LogicError:
            continue
        for group in groups:
            assert len({edge.rising for edge in group.edges}) == len(group.edges)
            assert len({edge.output_edge for edge in group.edges}) == len(group.edges)


# WALK

def test_walk_takes_fewest_steps():
    celem = Function("Y", CELEM, ["A", "B"])

    assert celem.walk(((1, 0), 1), ((1, 0), 1)) == []
    assert len(celem.walk(celem.start(), ((0, 1), 0))) == 1
    assert len(celem.walk(celem.start(), ((1, 0), 1))) == 3


@pytest.mark.parametrize("inputs, pins", [(["A", "B"], ["A", "B"]), (["B", "A"], ["B", "A"])])
def test_walk_breaks_ties_by_input_order(inputs, pins):
    function = Function("Y", "A & B", inputs)

    steps = function.walk(((0, 0), 0), ((1, 1), 1))

    assert [step.pin for step in steps] == pins
    assert [step.state for step in steps] == [0, 1]


@pytest.mark.parametrize("inputs, pins", [(["A", "B"], ["A", "B", "B"]), (["B", "A"], ["B", "A", "B"])])
def test_celem_walk_follows_input_order(inputs, pins):
    celem = Function("Y", CELEM, inputs)
    high_a = tuple(int(name == "A") for name in inputs)

    steps = celem.walk(celem.start(), (high_a, 1))

    assert [step.pin for step in steps] == pins


def test_walk_to_unreachable_node_fails():
    celem = Function("Y", CELEM, ["A", "B"])

    with pytest.raises(LogicError, match="cannot be reached"):
        celem.walk(celem.start(), ((0, 0), 1))


# SELECT PINS

PDLY = ("Y", "A", ["A", "S0", "S1"])


def test_select_cell_has_a_group_for_each_code():
    function = Function(*PDLY, select=("S1", "S0"))

    groups = function.groups("A")

    assert [group.when for group in groups] == ["!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"]
    assert {group.sense for group in groups} == {"positive_unate"}
    # the select pins keep the code's levels on both edges
    assert [[edge.before for edge in group.edges] for group in groups] == [
        [(0, 0, 0), (1, 0, 0)], [(0, 1, 0), (1, 1, 0)], [(0, 0, 1), (1, 0, 1)], [(0, 1, 1), (1, 1, 1)]]
    assert function.groups("S0") == [] and function.groups("S1") == []


def test_select_order_sets_the_high_bit():
    groups = Function(*PDLY, select=("S0", "S1")).groups("A")

    assert [group.when for group in groups] == ["!S0&!S1", "!S0&S1", "S0&!S1", "S0&S1"]


def test_without_select_the_same_function_has_one_group():
    (group,) = Function(*PDLY[:2], ["A"]).groups("A")

    assert group.when == ""


def test_select_sequence_holds_the_code():
    function = Function(*PDLY, select=("S1", "S0"))
    group = function.groups("A")[2]

    steps = function.sequence(group, (group.edges[0].before, group.edges[0].state))

    assert [(step.pin, step.vector) for step, _ in steps] == [("A", (1, 0, 1)), ("A", (0, 0, 1))]
    assert all(edge is not None for _, edge in steps)


def test_select_states_name_the_code_last():
    states = Function(*PDLY, select=("S1", "S0")).states()

    assert [when for _, _, when in states] == [
        "!A&!S1&!S0", "!A&!S1&S0", "!A&S1&!S0", "!A&S1&S0", "A&!S1&!S0", "A&!S1&S0", "A&S1&!S0", "A&S1&S0"]


# Other inputs split a code's groups as they split a plain cell's
def test_select_beside_a_second_input():
    function = Function("Y", "A & B", ["A", "B", "S"], select=("S",))

    groups = function.groups("A")

    assert [group.when for group in groups] == ["B&!S", "B&S"]
    assert [group.when for group in function.groups("B")] == ["A&!S", "A&S"]


@pytest.mark.parametrize("text, select, phrase", [
    ("A", ("S1", "S2"), "select pin S2 is not an input"),
    ("A", ("Y",), "select pin Y is not an input"),
    ("A & S0", ("S1", "S0"), "select pin S0 is read by the function"),
    ("A", ("S1", "S1"), "a select pin is named twice"),
])
def test_garbled_select_fails(text, select, phrase):
    with pytest.raises(LogicError, match=phrase):
        Function("Y", text, ["A", "S0", "S1"], select=select)


@pytest.mark.parametrize("code, when", [(0, "!S1&!S0"), (1, "!S1&S0"), (2, "S1&!S0"), (3, "S1&S0")])
def test_codes_read_back_from_the_when(code, when):
    assert code_text(code, ("S1", "S0")) == when
    assert split_code(when, ("S1", "S0")) == (code, "")
    assert split_code(f"B&{when}", ("S1", "S0")) == (code, "B")


@pytest.mark.parametrize("when, phrase", [
    ("!S1", "gives no level of select pin S0"),
    ("", "gives no level of select pin S1, S0"),
    ("S1&S0&!S0", "gives select pin S0 twice"),
])
def test_when_without_a_code_fails(when, phrase):
    with pytest.raises(LogicError, match=phrase):
        split_code(when, ("S1", "S0"))


def test_a_missing_code_fails():
    arcs = [{"related": "A", "when": code_text(code, ("S1", "S0"))} for code in (0, 1, 3)]

    with pytest.raises(LogicError, match=r"no timing group of A for code 2 \(S1&!S0\)"):
        arcs_by_code(arcs, ("S1", "S0"))
    with pytest.raises(LogicError, match="no timing groups"):
        arcs_by_code([], ("S1", "S0"))
    assert list(arcs_by_code(arcs + [{"related": "A", "when": "S1&!S0"}], ("S1", "S0"))) == [0, 1, 2, 3]
