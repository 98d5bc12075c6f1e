import csv
from decimal import Decimal
from pathlib import Path

import pytest

from buoytrip.views.sdf import (
    Design, Instance, SdfError, condition_value, fold, interconnect_value, parse, unconditional, write,
    write_records,
)

CASE = Path(__file__).parent / "cases" / "sdf" / "chain.sdf"
NS = 1e-9

INV = {("A", "Y", None): "negative_unate"}
BUF = {("A", "X", None): "positive_unate"}
XOR = {
    ("A", "X", None): "non_unate",
    ("A", "X", "B == 1'b1"): "negative_unate",
    ("A", "X", "B == 1'b0"): "positive_unate",
    ("B", "X", None): "non_unate",
    ("B", "X", "A == 1'b1"): "negative_unate",
    ("B", "X", "A == 1'b0"): "positive_unate",
}


def design(loop_out=None):
    instances = {
        "u1": Instance("u1", "inv", INV, {}),
        "u2": Instance("u2", "inv", INV, {}),
        "u3": Instance("u3", "xor2", XOR, {"B": 1}),
        "u4": Instance("u4", "buf", BUF, {}),
    }
    return Design("case", instances, frozenset({"in"}), frozenset({"out"}), loop_out)


def nets(u1_u2=None, u2_u3=None, u3_u4=None):
    zero = (0.0, 0.0, 0.0)
    return {
        ("u1/Y", "u2/A"): u1_u2 or {"rise": zero, "fall": zero},
        ("u2/Y", "u3/A"): u2_u3 or {"rise": zero, "fall": zero},
        ("u3/X", "u4/A"): u3_u4 or {"rise": zero, "fall": zero},
    }


def ns(*values):
    return tuple(value * NS for value in values)


def entry_values(tree, instance, source, output, edge):
    entry = unconditional(tree, instance, source, output, edge)
    return [[float(value) for value in triple.values] for triple in entry.triples("test")]


def cond_values(tree, instance, condition):
    for cell in tree[1:]:
        if isinstance(cell, list) and cell[0] == "CELL" and ["INSTANCE", instance] in cell:
            delay = [item for item in cell if isinstance(item, list) and item[0] == "DELAY"][0]
            for item in delay[1][1:]:
                if item[0] == "COND" and " ".join(item[1:-1]) == condition:
                    return [[float(part) for part in triple[0].split(":")] for triple in item[-1][3:]]
    raise AssertionError(f"no COND {condition} in {instance}")


def test_hand_calculation_of_one_fold():
    # u2 is an inverter: the rising net edge ends in its falling output entry, the falling one in its rising entry
    folded = fold(CASE.read_text(), design(), nets(u1_u2={"rise": ns(-0.030, -0.035, -0.040),
                                                          "fall": ns(-0.010, -0.015, -0.020)}))
    rise, fall = entry_values(folded.tree, "u2", "A", "Y", None)
    assert fall == [0.150 - 0.030, 0.160 - 0.035, 0.170 - 0.040]
    assert rise == [0.200 - 0.010, 0.210 - 0.015, 0.220 - 0.020]
    zero = interconnect_value(folded.tree, "u1/Y", "u2/A", "rise")
    assert [float(value) for value in zero.values] == [0.0, 0.0, 0.0]
    assert [float(value) for value in interconnect_value(folded.tree, "u1/Y", "u2/A", "fall").values] == [0.0, 0.0, 0.0]
    assert folded.nets[("u1/Y", "u2/A")] == {"rise": [Decimal("-0.030000"), Decimal("-0.035000"), Decimal("-0.040000")],
                                             "fall": [Decimal("-0.010000"), Decimal("-0.015000"), Decimal("-0.020000")]}
    assert len(folded.folds) == 6
    assert {(record.edge, record.element, record.amount, record.after) for record in folded.folds
            if record.element == "max"} == {("rise", "max", Decimal("-0.040000"), Decimal("0.130000")),
                                             ("fall", "max", Decimal("-0.020000"), Decimal("0.200000"))}


@pytest.mark.parametrize("rise_amount, fall_amount", [(-0.050, -0.020), (-0.020, -0.050)])
def test_unequal_amounts_in_both_orders(rise_amount, fall_amount):
    folded = fold(CASE.read_text(), design(), nets(u1_u2={"rise": ns(rise_amount, rise_amount, rise_amount),
                                                          "fall": ns(fall_amount, fall_amount, fall_amount)}))
    rise, fall = entry_values(folded.tree, "u2", "A", "Y", None)
    assert fall == pytest.approx([0.150 + rise_amount, 0.160 + rise_amount, 0.170 + rise_amount], abs=1e-12)
    assert rise == pytest.approx([0.200 + fall_amount, 0.210 + fall_amount, 0.220 + fall_amount], abs=1e-12)


def test_positive_unate_load_takes_the_same_edge():
    folded = fold(CASE.read_text(), design(), nets(u3_u4={"rise": ns(-0.005, -0.005, -0.005),
                                                          "fall": ns(-0.011, -0.011, -0.011)}))
    rise, fall = entry_values(folded.tree, "u4", "A", "X", None)
    assert rise == pytest.approx([0.055, 0.056, 0.057], abs=1e-12)
    assert fall == pytest.approx([0.059, 0.060, 0.061], abs=1e-12)


@pytest.mark.parametrize("rise_amount, fall_amount", [(-0.020, -0.050), (-0.050, -0.020)])
def test_non_unate_split_takes_each_amount_on_its_own_edge(rise_amount, fall_amount):
    folded = fold(CASE.read_text(), design(), nets(u2_u3={"rise": ns(rise_amount, rise_amount, rise_amount),
                                                          "fall": ns(fall_amount, fall_amount, fall_amount)}))
    # B is tied to 1, so COND B == 1'b1 becomes the unconditional entry, split by input edge
    held = ([0.100, 0.101, 0.102], [0.090, 0.091, 0.092])
    posedge = entry_values(folded.tree, "u3", "A", "X", "rise")
    negedge = entry_values(folded.tree, "u3", "A", "X", "fall")
    assert sum(posedge, []) == pytest.approx([value + rise_amount for triple in held for value in triple], abs=1e-12)
    assert sum(negedge, []) == pytest.approx([value + fall_amount for triple in held for value in triple], abs=1e-12)

    # the held state's own entry is negative unate: a rising input sets the falling output
    rise, fall = cond_values(folded.tree, "u3", "B == 1'b1")
    assert rise == pytest.approx([value + fall_amount for value in held[0]], abs=1e-12)
    assert fall == pytest.approx([value + rise_amount for value in held[1]], abs=1e-12)

    # the state that the tie rules out is neither resolved nor folded
    assert cond_values(folded.tree, "u3", "B == 1'b0") == [[0.110, 0.111, 0.112], [0.115, 0.116, 0.117]]
    assert {record.entry for record in folded.resolutions} == {"COND B == 1'b1 IOPATH A X into IOPATH A X"}
    assert len(folded.resolutions) == 6


def test_resolution_without_a_negative_net():
    folded = fold(CASE.read_text(), design(), nets())
    assert entry_values(folded.tree, "u3", "A", "X", "rise") == [[0.100, 0.101, 0.102], [0.090, 0.091, 0.092]]
    assert entry_values(folded.tree, "u3", "B", "X", "fall") == [[0.0] * 3, [0.0] * 3]
    assert not folded.folds
    text = folded.text()
    assert "(IOPATH (posedge A) X (0.100000:0.101000:0.102000) (0.090000:0.091000:0.092000))" in text
    assert "(VOLTAGE 1.200:1.200:1.200)" in text
    assert "(TEMPERATURE 25.000:25.000:25.000)" in text
    assert "(PROCESS \"1.000:1.000:1.000\")" in text
    assert write(parse(text)) == text


def test_positive_net_is_kept():
    folded = fold(CASE.read_text(), design(), nets(u1_u2={"rise": ns(0.004, 0.005, 0.006), "fall": ns(0, 0, 0)}))
    assert [float(value) for value in interconnect_value(folded.tree, "u1/Y", "u2/A", "rise").values] == [0.004, 0.005, 0.006]
    assert entry_values(folded.tree, "u2", "A", "Y", None) == [[0.200, 0.210, 0.220], [0.150, 0.160, 0.170]]


def test_negative_larger_than_the_entry_fails():
    with pytest.raises(SdfError, match="larger than the fall max entry 0.170000"):
        fold(CASE.read_text(), design(), nets(u1_u2={"rise": ns(-0.150, -0.160, -0.170000001 - 0.0000005),
                                                     "fall": ns(0, 0, 0)}))


def test_negative_equal_to_the_entry_folds_to_zero():
    folded = fold(CASE.read_text(), design(), nets(u1_u2={"rise": ns(-0.150, -0.160, -0.170), "fall": ns(0, 0, 0)}))
    assert entry_values(folded.tree, "u2", "A", "Y", None)[1] == [0.0, 0.0, 0.0]


def test_term_at_an_output_port_fails():
    text = CASE.read_text().replace("(INTERCONNECT u4/X out (0.000000:0.000000:0.000000))",
                                    "(INTERCONNECT u4/X out (-0.010000:-0.010000:-0.010000) (0.010000:0.010000:0.010000))")
    with pytest.raises(SdfError, match="at output port out, which no net has"):
        fold(text, design(), nets())


def test_wire_delay_at_an_output_port_stays():
    text = CASE.read_text().replace("(INTERCONNECT u4/X out (0.000000:0.000000:0.000000))",
                                    "(INTERCONNECT u4/X out (0.000900:0.000900:0.000900))")
    values = nets()
    values[("u4/X", "out")] = {"rise": ns(0.0009, 0.0009, 0.0009), "fall": ns(0.0, 0.0004, 0.0008)}
    folded = fold(text, design(), values)
    for edge, expected in (("rise", [0.0009] * 3), ("fall", [0.0, 0.0004, 0.0008])):
        assert [float(value) for value in interconnect_value(folded.tree, "u4/X", "out", edge).values] == expected
    assert entry_values(folded.tree, "u4", "A", "X", None) == [[0.060, 0.061, 0.062], [0.070, 0.071, 0.072]]
    assert not folded.folds


def test_negative_project_value_at_an_output_port_fails():
    values = nets()
    values[("u4/X", "out")] = {"rise": ns(0.0009, 0.0009, 0.0009), "fall": ns(0.0009, 0.0009, -0.000001)}
    with pytest.raises(SdfError, match="at output port out, which no net has"):
        fold(CASE.read_text(), design(), values)


def test_loop_out_folds_into_its_driver():
    text = CASE.read_text().replace("(INTERCONNECT u4/X out (0.000000:0.000000:0.000000))",
                                    "(INTERCONNECT u4/X out (-0.010000:-0.011000:-0.012000) (0.003000:0.003000:0.003000))")
    folded = fold(text, design(loop_out="out"), nets())
    # the net rises with u4's output, so the rising entry takes it; the positive fall value stays on the net
    rise, fall = entry_values(folded.tree, "u4", "A", "X", None)
    assert rise == pytest.approx([0.050, 0.050, 0.050], abs=1e-12)
    assert fall == [0.070, 0.071, 0.072]
    assert [float(value) for value in interconnect_value(folded.tree, "u4/X", "out", "rise").values] == [0.0, 0.0, 0.0]
    assert [float(value) for value in interconnect_value(folded.tree, "u4/X", "out", "fall").values] == [0.003] * 3
    assert {record.kind for record in folded.folds} == {"loop_out"}


def test_loop_out_with_a_second_load_fails():
    text = CASE.read_text().replace(
        "(INTERCONNECT u4/X out (0.000000:0.000000:0.000000))",
        "(INTERCONNECT u4/X out (-0.010000:-0.010000:-0.010000))\n    (INTERCONNECT u4/X u1/A (0.000000:0.000000:0.000000))")
    values = nets()
    values[("u4/X", "u1/A")] = {"rise": (0.0,) * 3, "fall": (0.0,) * 3}
    with pytest.raises(SdfError, match="not the only load"):
        fold(text, design(loop_out="out"), values)


def test_net_without_a_project_value_fails():
    values = nets()
    del values[("u2/Y", "u3/A")]
    with pytest.raises(SdfError, match="the project gives no value"):
        fold(CASE.read_text(), design(), values)


def test_value_for_a_net_the_sdf_lacks_fails():
    values = nets()
    values[("u9/Y", "u3/A")] = {"rise": (0.0,) * 3, "fall": (0.0,) * 3}
    with pytest.raises(SdfError, match="does not hold"):
        fold(CASE.read_text(), design(), values)


@pytest.mark.parametrize("old, new, message", [
    ("(IOPATH A Y (0.200000:0.210000:0.220000)", "(IOPATH A Y (0.200000::0.220000)", "not a full"),
    ("(IOPATH A Y (0.200000:0.210000:0.220000)", "(IOPATH A Y (0.2x0000:0.210000:0.220000)", "not a number"),
    ("(INSTANCE u4)", "(INSTANCE u9)", "not in the design"),
    ('(CELLTYPE "buf")', '(CELLTYPE "inv")', "is a"),
    ("(COND B == 1'b1", "(COND B === 1'b1", "not a conjunction"),
    ("(IOPATH B X (0.000000:0.000000:0.000000))", "(IOPATH C X (0.000000:0.000000:0.000000))", "has no arc C to X"),
    (" (TIMESCALE 1ns)\n", " (TIMESCALE 1ns)\n (", "unbalanced"),
    ("(VOLTAGE 1.200::1.200)", "(VOLTAGE 1.200:)", "not a min:typ:max"),
])
def test_garbled_sdf_fails(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(SdfError, match=message):
        fold(text.replace(old, new, 1), design(), nets())


def test_missing_sdf_text_fails():
    with pytest.raises(SdfError):
        fold("", design(), nets())


@pytest.mark.parametrize("condition, ties, expected", [
    ("B == 1'b1", {"B": 1}, True),
    ("B == 1'b1", {"B": 0}, False),
    ("B == 1'b1", {}, None),
    ("A1 == 1'b1 && A2 == 1'b0", {"A2": 1}, False),
    ("A1 == 1'b1 && A2 == 1'b0", {"A2": 0}, None),
    ("A1 == 1'b1 && A2 == 1'b0", {"A1": 1, "A2": 0}, True),
])
def test_condition_decided_by_ties(condition, ties, expected):
    assert condition_value(condition, ties, "test") is expected


def test_fold_list(tmp_path):
    folded = fold(CASE.read_text(), design(), nets(u1_u2={"rise": ns(-0.030, -0.035, -0.040),
                                                          "fall": ns(-0.010, -0.015, -0.020)}))
    write_records(folded.records, tmp_path / "folds.csv")
    rows = list(csv.DictReader(open(tmp_path / "folds.csv")))
    folds = [row for row in rows if row["kind"] == "fold"]
    assert len(folds) == 6 and len(rows) == 12
    row = [row for row in folds if row["edge"] == "rise" and row["element"] == "typ"][0]
    assert (row["instance"], row["pin"], row["amount_ns"], row["entry"], row["before_ns"], row["after_ns"]) == (
        "u2", "u2/A", "-0.035000", "IOPATH A Y fall", "0.160000", "0.125000")


def test_loop_out_skips_the_entries_of_a_tied_input():
    # OpenSTA writes zero for the arcs of the tied B, which a fold would drive below zero
    text = CASE.read_text().replace("(INTERCONNECT u3/X u4/A (0.000000:0.000000:0.000000))",
                                    "(INTERCONNECT u3/X out (-0.010000:-0.010000:-0.010000) (-0.020000:-0.020000:-0.020000))")
    text = text.replace("    (INTERCONNECT u4/X out (0.000000:0.000000:0.000000))\n", "")
    values = nets()
    del values[("u3/X", "u4/A")]
    folded = fold(text, design(loop_out="out"), values)
    assert sum(entry_values(folded.tree, "u3", "A", "X", "rise"), []) == pytest.approx([0.090, 0.091, 0.092, 0.070, 0.071, 0.072])
    assert entry_values(folded.tree, "u3", "B", "X", "rise") == [[0.0] * 3, [0.0] * 3]
    assert cond_values(folded.tree, "u3", "B == 1'b0") == [[0.110, 0.111, 0.112], [0.115, 0.116, 0.117]]
    assert {record.entry for record in folded.folds} == {
        "IOPATH (posedge A) X rise", "IOPATH (posedge A) X fall", "IOPATH (negedge A) X rise",
        "IOPATH (negedge A) X fall", "COND B == 1'b1 IOPATH A X rise", "COND B == 1'b1 IOPATH A X fall"}


def test_loop_out_of_an_unknown_driver_fails():
    text = CASE.read_text().replace("(INTERCONNECT u4/X out (0.000000:0.000000:0.000000))",
                                    "(INTERCONNECT u9/X out (-0.010000:-0.010000:-0.010000))")
    with pytest.raises(SdfError, match="u9 is not in the design"):
        fold(text, design(loop_out="out"), nets())
