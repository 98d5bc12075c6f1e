import itertools
import re

import pytest

from buoytrip.characterize.logic import LogicError, TruthTable, analyse, arcs, directions, function_string


def table_of(inputs, **outputs):
    rows = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, vector))
        rows[vector] = {name: int(bool(rule(values))) for name, rule in outputs.items()}
    return TruthTable(list(inputs), list(outputs), rows)


def evaluate(function, values):
    # small evaluator for the liberty subset that function_string writes
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01()!&|]", function)
    assert "".join(tokens) == function.replace(" ", "")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def expression():
        value = term()
        while peek() == "|":
            take()
            value = term() | value
        return value

    def term():
        value = factor()
        while peek() == "&":
            take()
            value = factor() & value
        return value

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = expression()
            assert take() == ")"
            return value
        if token in ("0", "1"):
            return int(token)
        return values[token]

    result = expression()
    assert position == len(tokens)
    return result


def assert_function_round_trip(table):
    for output in table.outputs:
        function = function_string(table, output)
        for vector, values in table.rows.items():
            assert evaluate(function, dict(zip(table.inputs, vector))) == values[output], (output, function, vector)


def arc(found, related_pin, pin):
    matches = [item for item in found if item.related_pin == related_pin and item.pin == pin]
    assert len(matches) == 1
    return matches[0]


def states(item):
    return [(state.values, state.sense) for state in item.states]


INV = table_of(["A"], Y=lambda v: not v["A"])
BUF = table_of(["A"], X=lambda v: v["A"])
NAND2 = table_of(["A", "B"], Y=lambda v: not (v["A"] and v["B"]))
XOR2 = table_of(["A", "B"], X=lambda v: v["A"] ^ v["B"])
XNOR2 = table_of(["A", "B"], Y=lambda v: not (v["A"] ^ v["B"]))
A21OI = table_of(["A1", "A2", "B1"], Y=lambda v: not ((v["A1"] and v["A2"]) or v["B1"]))
MUX2 = table_of(["A0", "A1", "S"], X=lambda v: v["A1"] if v["S"] else v["A0"])
CONB = table_of(["A"], HI=lambda v: 1, LO=lambda v: 0)
HA = table_of(["A", "B"], COUT=lambda v: v["A"] and v["B"], SUM=lambda v: v["A"] ^ v["B"])


# functions

@pytest.mark.parametrize("table", [INV, BUF, NAND2, XOR2, XNOR2, A21OI, MUX2, CONB, HA])
def test_function_round_trip(table):
    assert_function_round_trip(table)


def test_function_strings():
    assert function_string(INV, "Y") == "(!A)"
    assert function_string(BUF, "X") == "(A)"
    assert function_string(NAND2, "Y") == "(!A) | (!B)"
    assert function_string(XOR2, "X") == "(A&!B) | (!A&B)"
    assert function_string(A21OI, "Y") == "(!A1&!B1) | (!A2&!B1)"
    assert function_string(CONB, "HI") == "1"
    assert function_string(CONB, "LO") == "0"


def test_function_unknown_output():
    with pytest.raises(LogicError, match="Z"):
        function_string(INV, "Z")


# arcs

def test_inv_arc():
    found = arcs(INV)
    assert len(found) == 1
    assert (found[0].related_pin, found[0].pin, found[0].timing_sense) == ("A", "Y", "negative_unate")
    assert states(found[0]) == [({}, "negative_unate")]


def test_buf_arc():
    found = arcs(BUF)
    assert len(found) == 1
    assert found[0].timing_sense == "positive_unate"
    assert states(found[0]) == [({}, "positive_unate")]


def test_nand2_arcs():
    found = arcs(NAND2)
    assert len(found) == 2
    assert arc(found, "A", "Y").timing_sense == "negative_unate"
    assert states(arc(found, "A", "Y")) == [({"B": 1}, "negative_unate")]
    assert states(arc(found, "B", "Y")) == [({"A": 1}, "negative_unate")]


def test_xor2_non_unate_positive_first():
    item = arc(arcs(XOR2), "A", "X")
    assert item.timing_sense == "non_unate"
    assert states(item) == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]


def test_xnor2_non_unate_negative_first():
    item = arc(arcs(XNOR2), "A", "Y")
    assert item.timing_sense == "non_unate"
    assert states(item) == [({"B": 0}, "negative_unate"), ({"B": 1}, "positive_unate")]


def test_a21oi_arcs():
    found = arcs(A21OI)
    assert len(found) == 3
    b1 = arc(found, "B1", "Y")
    assert b1.timing_sense == "negative_unate"
    assert states(b1) == [
        ({"A1": 0, "A2": 0}, "negative_unate"),
        ({"A1": 0, "A2": 1}, "negative_unate"),
        ({"A1": 1, "A2": 0}, "negative_unate"),
    ]
    assert states(arc(found, "A1", "Y")) == [({"A2": 1, "B1": 0}, "negative_unate")]
    assert b1.states[1].when() == "!A1&A2"


def test_mux2_arcs():
    found = arcs(MUX2)
    select = arc(found, "S", "X")
    assert select.timing_sense == "non_unate"
    assert states(select) == [({"A0": 0, "A1": 1}, "positive_unate"), ({"A0": 1, "A1": 0}, "negative_unate")]
    assert states(arc(found, "A0", "X")) == [
        ({"A1": 0, "S": 0}, "positive_unate"),
        ({"A1": 1, "S": 0}, "positive_unate"),
    ]
    assert arc(found, "A0", "X").timing_sense == "positive_unate"
    assert all(state.values["S"] == 1 for state in arc(found, "A1", "X").states)


def test_constant_outputs_have_no_arcs():
    assert arcs(CONB) == []


def test_arcs_per_output():
    found = arcs(HA)
    assert [(item.related_pin, item.pin, item.timing_sense) for item in found] == [
        ("A", "COUT", "positive_unate"), ("B", "COUT", "positive_unate"),
        ("A", "SUM", "non_unate"), ("B", "SUM", "non_unate"),
    ]


# analyse and table checks

def test_analyse():
    result = analyse(MUX2)
    assert set(result.functions) == {"X"}
    assert len(result.arcs) == 3


def unclassified_table():
    table = table_of(["A", "B"], Y=lambda v: not (v["A"] and v["B"]))
    table.rows[(1, 0)]["Y"] = None
    return table


def test_unclassified_output_raises_with_vector():
    with pytest.raises(LogicError, match="A=1 B=0"):
        analyse(unclassified_table())
    with pytest.raises(LogicError, match="A=1 B=0"):
        arcs(unclassified_table())
    with pytest.raises(LogicError, match="A=1 B=0"):
        function_string(unclassified_table(), "Y")


def test_missing_row_raises():
    table = table_of(["A", "B"], Y=lambda v: v["A"])
    del table.rows[(0, 1)]
    with pytest.raises(LogicError, match="A=0 B=1"):
        analyse(table)


@pytest.mark.parametrize("rows", [
    {(0,): {"Y": 1}, (1,): {"Y": 2}},
    {(0,): {"Y": 1}, (1,): {}},
    {(0,): {"Y": 1}, (1,): {"Y": 0}, (2,): {"Y": 0}},
    {(0,): {"Y": 1}, (1, 0): {"Y": 0}},
])
def test_garbled_rows_raise(rows):
    with pytest.raises(LogicError):
        analyse(TruthTable(["A"], ["Y"], rows))


def test_empty_table_raises():
    with pytest.raises(LogicError):
        analyse(TruthTable([], ["Y"], {(): {"Y": 1}}))


# directions

def test_directions():
    assert directions(["Y", "A", "B"], NAND2) == {"Y": "output", "A": "input", "B": "input"}


def test_directions_unknown_port():
    with pytest.raises(LogicError, match="C"):
        directions(["A", "B", "C", "Y"], NAND2)


def test_directions_missing_port():
    with pytest.raises(LogicError, match="B"):
        directions(["A", "Y"], NAND2)
