"""The shift of one delay per arc from a plain library to its extracted one, by hand."""

import pytest

from buoytrip.views.shift import ShiftError, main, shifts


def table(kind, index_1, index_2, rows):
    values = ", ".join(f'"{", ".join(map(str, row))}"' for row in rows)
    return (f'{kind} (t) {{ index_1 ("{", ".join(map(str, index_1))}"); index_2 ("{", ".join(map(str, index_2))}"); '
            f'values ({values}); }}\n')


def library(tables, cell="c1", extra="", time_unit="1ns", when_tables=""):
    return (f'library (l) {{ time_unit : "{time_unit}"; capacitive_load_unit (1, pf);\n'
            f'cell ({cell}) {{ pin (A) {{ direction : input; }} pin (Y) {{ direction : output;\n'
            f'timing () {{ related_pin : "A"; {tables} }}\n{when_tables}}} }}\n{extra}}}\n')


PLAIN = library(table("cell_rise", (0.01, 0.02, 0.04), (0.001, 0.002, 0.004), ((1, 2, 4), (3, 5, 9), (6, 10, 18)))
                + table("cell_fall", (0.01, 0.02, 0.04), (0.001, 0.002, 0.004), ((2, 3, 5), (4, 6, 10), (7, 11, 19))))
# the extracted grid lacks the point (0.02 ns, 0.002 pF): it is off the grid in both axes and in the last interval
EXTRACTED = library(table("cell_rise", (0.01, 0.04), (0.001, 0.004), ((2, 6), (8, 20)))
                    + table("cell_fall", (0.01, 0.04), (0.001, 0.004), ((3, 7), (9, 21))))


def write(tmp_path, plain=PLAIN, extracted=EXTRACTED):
    (tmp_path / "p.lib").write_text(plain)
    (tmp_path / "e.lib").write_text(extracted)
    return tmp_path / "p.lib", tmp_path / "e.lib"


def test_shift_by_hand(tmp_path):
    found = {item.table: item for item in shifts(*write(tmp_path))}
    rise, fall = found["cell_rise"], found["cell_fall"]
    assert (rise.slew_ns, rise.load_pf, rise.arc) == (0.02, 0.002, "A->Y")
    # plain: the table entry at the second slew and load; extracted: a third of each axis into a 2 x 2 table,
    # rise 2 + (8 - 2) / 3 + (6 - 2) / 3 + (20 - 8 - 6 + 2) / 9 = 6.2222 ns
    assert rise.plain_ns == pytest.approx(5.0)
    assert rise.extracted_ns == pytest.approx(2 + 6 / 3 + 4 / 3 + 8 / 9)
    assert rise.shift_pct == pytest.approx((56 / 9 - 5) / 5 * 100)
    assert fall.plain_ns == pytest.approx(6.0)
    assert fall.extracted_ns == pytest.approx(3 + 6 / 3 + 4 / 3 + 8 / 9)


def test_extracted_slower_and_faster_give_both_signs(tmp_path):
    faster = library(table("cell_rise", (0.01, 0.04), (0.001, 0.004), ((0.5, 1), (1, 2)))
                     + table("cell_fall", (0.01, 0.04), (0.001, 0.004), ((3, 7), (9, 21))))
    found = {item.table: item.shift_pct for item in shifts(*write(tmp_path, extracted=faster))}
    assert found["cell_rise"] < 0 < found["cell_fall"]


def test_groups_with_when_are_not_the_arc(tmp_path):
    conditional = ('timing () { related_pin : "A"; when : "B"; '
                   + table("cell_rise", (0.01, 0.02), (0.001, 0.002), ((99, 99), (99, 99))) + "}\n")
    plain = library(table("cell_rise", (0.01, 0.02, 0.04), (0.001, 0.002, 0.004), ((1, 2, 4), (3, 5, 9), (6, 10, 18)))
                    + table("cell_fall", (0.01, 0.02, 0.04), (0.001, 0.002, 0.004), ((2, 3, 5), (4, 6, 10), (7, 11, 19))),
                    when_tables=conditional)
    assert {item.table: item.plain_ns for item in shifts(*write(tmp_path, plain=plain))}["cell_rise"] == 5.0


@pytest.mark.parametrize("plain, extracted, words", [
    (PLAIN, EXTRACTED.replace("cell (c1)", "cell (c2)"), "has cells that .* lacks: c2"),
    (PLAIN, library(table("cell_rise", (0.01, 0.04), (0.001, 0.004), ((2, 6), (8, 20)))), "the tables of .* differ"),
    (PLAIN, EXTRACTED.replace('"8, 20"', '"8, x20"'), "values is not a list of numbers"),
    (PLAIN, EXTRACTED.replace('"8, 20"', '"8"'), "values do not fit 2 x 2"),
    (PLAIN, EXTRACTED.replace('"0.01, 0.04"', '"0.01, 0.005"', 1), "not strictly increasing"),
    (PLAIN, EXTRACTED.replace('"1ns"', '"1ps"'), "not in ns and pF"),
    (PLAIN, "library (l) { time_unit : \"1ns\"; capacitive_load_unit (1, pf); }\n", "holds no cell"),
    (PLAIN, "library (l) {", "not valid Liberty"),
    (library(table("cell_rise", (0.01,), (0.001, 0.002, 0.004), ((1, 2, 4),))
             + table("cell_fall", (0.01,), (0.001, 0.002, 0.004), ((2, 3, 5),))), EXTRACTED, "fewer than two slews"),
])
def test_missing_or_garbled_input_fails(tmp_path, plain, extracted, words):
    with pytest.raises(ShiftError, match=words):
        shifts(*write(tmp_path, plain, extracted))


def test_missing_library_fails(tmp_path, capsys):
    assert main(["--plain", str(tmp_path / "none.lib"), "--extracted", str(tmp_path / "none.lib")]) == 1
    assert "shift FAILS: library" in capsys.readouterr().out


def test_command_writes_the_table(tmp_path, capsys):
    plain, extracted = write(tmp_path)
    assert main(["--plain", str(plain), "--extracted", str(extracted), "--out", str(tmp_path / "s.csv")]) == 0
    lines = (tmp_path / "s.csv").read_text().splitlines()
    assert lines[0] == "cell,arc,table,slew_ns,load_pf,plain_ps,extracted_ps,shift_pct"
    assert lines[2] == "c1,A->Y,cell_rise,0.02,0.002,5000.00,6222.22,+24.4"
