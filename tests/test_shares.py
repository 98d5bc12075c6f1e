import csv
from pathlib import Path

import pytest

from buoytrip.characterize.cell import linear_shares, read_state, state_text
from buoytrip.characterize.session import CharacterizeError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "measurements" / "sky130_fd_sc_hd" / "tt_025C_1v80__variant_r30f70" / "sky130_fd_sc_hd__inv_1.csv"


def rows():
    with open(CASE, newline="") as handle:
        return list(csv.DictReader(handle))


def written(tmp_path, found):
    path = tmp_path / "cell.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(found[0]))
        writer.writeheader()
        writer.writerows(found)
    return path


def test_shares_of_the_case_by_hand():
    slews, loads, shares = linear_shares(CASE, "A", "Y", "rise")
    assert slews == [0.01, 0.1, 0.5] and loads == [0.001, 0.01, 0.1]
    # a rising output follows a falling input of the negative-unate arc: 20-80 % time over 10-90 % time
    assert shares[2][1] == pytest.approx(1.407e-10 / 2.1e-10, rel=1e-6)
    assert shares[0][2] == pytest.approx(0.684, rel=1e-6)
    # the falling output takes the rising input's columns, and the point off the grid is left out
    assert [value for row in linear_shares(CASE, "A", "Y", "fall")[2] for value in row] == pytest.approx([1.5] * 9, rel=1e-6)


def test_a_positive_arc_takes_the_same_edge(tmp_path):
    found = rows()
    for row in found:
        row["sense"] = "positive"
    _, _, shares = linear_shares(written(tmp_path, found), "A", "Y", "rise")
    assert shares[0][0] == pytest.approx(1.5, rel=1e-6)


def test_ties_pick_the_state_and_an_undecided_pair_fails(tmp_path):
    found = rows()
    other = [dict(row, state="B=0") for row in found]
    for row in found:
        row["state"] = "B=1"
    for row in other:
        row["slew_20_80_in_fall_s"] = str(0.5 * float(row["transition_in_fall_s"]))
    path = written(tmp_path, found + other)
    assert linear_shares(path, "A", "Y", "rise", (("B", 0),))[2][1][1] == pytest.approx(0.5, rel=1e-6)
    assert linear_shares(path, "A", "Y", "rise", (("B", 1),))[2][1][1] == pytest.approx(0.675, rel=1e-6)
    with pytest.raises(CharacterizeError, match="select no single state"):
        linear_shares(path, "A", "Y", "rise")


@pytest.mark.parametrize("column, value, message", [
    ("slew_20_80_in_fall_s", "", "garbled or missing"),
    ("slew_20_80_in_fall_s", "fast", "garbled or missing"),
    ("transition_in_fall_s", "0", "not both positive"),
    ("slew_20_80_in_fall_s", "-1e-11", "not both positive"),
    ("slew_20_80_in_fall_s", "nan", "not both positive"),
    ("sense", "non_unate", "sense"),
    ("state", "B=x", "is not NAME=0"),
    ("state", "", "is not NAME=0"),
])
def test_a_garbled_point_fails(tmp_path, column, value, message):
    found = rows()
    found[4][column] = value
    with pytest.raises(CharacterizeError, match=message):
        linear_shares(written(tmp_path, found), "A", "Y", "rise")


def test_a_missing_point_file_or_arc_fails(tmp_path):
    found = rows()
    with pytest.raises(CharacterizeError, match="not a full table"):
        linear_shares(written(tmp_path, found[:4] + found[5:]), "A", "Y", "rise")
    with pytest.raises(CharacterizeError, match="No such file"):
        linear_shares(tmp_path / "absent.csv", "A", "Y", "rise")
    with pytest.raises(CharacterizeError, match="no grid point of B to Y"):
        linear_shares(CASE, "B", "Y", "rise")
    with pytest.raises(CharacterizeError, match="rise or fall"):
        linear_shares(CASE, "A", "Y", "both")


def test_the_state_column_reads_back_as_written():
    assert read_state(state_text({"B": 1, "A": 0})) == (("A", 0), ("B", 1))
    assert state_text({}) == "-" and read_state("-") == ()
