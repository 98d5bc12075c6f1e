import gzip
from pathlib import Path

import pytest

from buoytrip.liberty import writer as liberty
from buoytrip.liberty.header import read_header, read_kit_header
from buoytrip.liberty.reader import LibertyError, parse, parse_cell, read_text
from buoytrip.liberty.writer import Arc, Cell, Pin, PgPin

CASES = Path(__file__).parent / "cases"
SYNTAX = CASES / "liberty" / "syntax.lib"
SMALL = CASES / "headers" / "small.lib"


def floats(text):
    return [float(item) for item in text.split(",")]


# reader

def test_syntax_sample():
    library = parse(read_text(SYNTAX), str(SYNTAX))
    assert library.kind == "library" and library.args == ["syntax_check"]
    assert library.attributes["delay_model"] == "table_lookup"
    assert library.attributes["revision"] == "80.00000000"
    assert library.attributes["comment"] == 'a "quoted" word'
    assert library.attributes["long_value"] == "first half second half"
    assert ("define", ["my_note", "cell", "string"]) in library.complex
    assert library.complex_all("capacitive_load_unit") == [["1.0", "pf"]]

    quoted = library.find("cell", "quoted_cell")
    bare = library.find("cell", "bare_cell")
    assert quoted.attributes["area"] == "1.2"
    assert bare.attributes == {"area": "2", "my_note": "plain"}
    assert [cell.name for cell in library.find_all("cell")] == ["quoted_cell", "bare_cell"]
    assert library.find("cell", "absent") is None

    pin = quoted.find("pin", "Y")
    assert pin.attributes["function"] == "!(A & B)"
    table = pin.find("timing").find("cell_rise")
    assert table.args == ["grid_2x3"]
    assert table.line == 24
    values = table.complex_all("values")[0]
    assert [floats(row) for row in values] == [[1, 2, 3], [4, 5, -6.5e-3]]
    assert floats(table.complex_all("index_2")[0][0]) == [0.001, 0.01, 0.1]


def test_stop_at_first_cell():
    library = parse(read_text(SYNTAX), str(SYNTAX), stop_at_first_cell=True)
    assert library.find_all("cell") == []
    assert library.find("lu_table_template", "grid_2x3") is not None


def test_stop_at_first_cell_ignores_commented_cell():
    text = 'library (x) {\n  /* cell (early) { } */\n  a : 1;\n  cell (late) { }\n  b : 2;\n}\n'
    library = parse(text, stop_at_first_cell=True)
    assert library.attributes == {"a": "1"}


def test_parse_cell():
    cell = parse_cell(read_text(SYNTAX), "bare_cell", str(SYNTAX))
    assert cell.kind == "cell" and cell.line == 33
    with pytest.raises(LibertyError, match="no cell missing_cell"):
        parse_cell(read_text(SYNTAX), "missing_cell", str(SYNTAX))


def test_read_gzip(tmp_path):
    packed = tmp_path / "syntax.lib.gz"
    with gzip.open(packed, "wt") as stream:
        stream.write(SYNTAX.read_text())
    assert read_text(packed) == SYNTAX.read_text()


def test_read_missing():
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        read_text(CASES / "liberty" / "absent.lib")


@pytest.mark.parametrize(
    "text, line",
    [
        ("library (x) {\n  a : 1;\n  b : ;\n}\n", 3),
        ("library (x) {\n  a : 1;\n  cell (y {\n  }\n}\n", 3),
        ("library (x) {\n  cell (y) {\n    a : 1;\n", 4),
        ("library (x) {\n  a : 1;\n}\n}\n", 4),
        ("library (x) {\n  a 1;\n}\n", 2),
        ("library (x) {\n\n  s : \"open;\n}\n", 3),
        ("cell (x) {\n}\n", 1),
        ("", 1),
    ],
)
def test_syntax_errors(text, line):
    with pytest.raises(LibertyError, match=rf"^bad.lib:{line}: "):
        parse(text, "bad.lib")


def test_kit_libraries_parse_header():
    for kit, corner in (("hd", "tt_025C_1v80"), ("hdll", "tt_025C_1v80"), ("sg13g2", "typ_1p20V_25C")):
        assert read_kit_header(kit, corner).library


# writer

def make_cell():
    index_1 = [0.0123456789, 0.05, 0.3, 1.5]
    index_2 = [0.000512345678, 0.0041, 0.029]
    tables = {}
    for offset, key in enumerate(liberty.TABLES):
        tables[key] = [
            [(1 + offset) * 1.234567891e-3 * (row + 1) + 0.017 * column + 1e-7 * row * column
             for column in range(len(index_2))]
            for row in range(len(index_1))
        ]
    return Cell(
        name="buoytrip_made_up_nand2",
        area=3.7536,
        pg_pins=[PgPin("VDD", "primary_power", "VDD"), PgPin("VSS", "primary_ground", "VSS")],
        pins=[
            Pin("A", "input", capacitance=0.0023456781, rise_capacitance=0.00241, fall_capacitance=0.0022,
                related_power_pin="VDD", related_ground_pin="VSS"),
            Pin("B", "input", capacitance=0.0024, related_power_pin="VDD", related_ground_pin="VSS"),
            Pin("Y", "output", function="!(A&B)", related_power_pin="VDD", related_ground_pin="VSS"),
        ],
        arcs=[
            Arc("Y", "A", "negative_unate", "combinational", index_1, index_2, tables),
            Arc("Y", "B", "negative_unate", "combinational", index_1, index_2,
                {key: [[value * 1.5 for value in row] for row in rows] for key, rows in tables.items()}),
        ],
    )


def write_library(cell, header=None, **options):
    header = header or read_header(SMALL)
    sizes = {(len(arc.index_1), len(arc.index_2)) for arc in cell.arcs}
    return (liberty.write_header(header, sizes, "buoytrip_round_trip", **options)
            + liberty.write_cell(cell) + liberty.write_footer())


def close(read, written):
    return read == pytest.approx(written, rel=5e-7, abs=0)


def test_round_trip():
    cell = make_cell()
    library = parse(write_library(cell), "round_trip.lib")
    header = read_header(SMALL)

    assert library.args == ["buoytrip_round_trip"]
    assert library.attributes["delay_model"] == "table_lookup"
    assert library.attributes["time_unit"] == "1ps"
    assert library.complex_all("capacitive_load_unit") == [["1", "ff"]]
    for name in liberty.THRESHOLD_ORDER:
        assert library.attributes[name] == header.text_attributes[name]
    conditions = library.find("operating_conditions", library.attributes["default_operating_conditions"])
    assert float(conditions.attributes["voltage"]) == header.oc_voltage
    assert {args[0]: float(args[1]) for args in library.complex_all("voltage_map")} == header.voltage_map
    template = library.find("lu_table_template", "buoytrip_delay_4x3")
    assert template.complex_all("index_1") == [["1, 2, 3, 4"]]
    assert template.complex_all("index_2") == [["1, 2, 3"]]

    read = library.find("cell", cell.name)
    assert close(float(read.attributes["area"]), cell.area)
    assert [pg.name for pg in read.find_all("pg_pin")] == ["VDD", "VSS"]
    assert read.find("pg_pin", "VSS").attributes == {"pg_type": "primary_ground", "voltage_name": "VSS"}

    for pin in cell.pins:
        group = read.find("pin", pin.name)
        assert group.attributes["direction"] == pin.direction
        assert group.attributes.get("function") == pin.function
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if getattr(pin, key) is None:
                assert key not in group.attributes
            else:
                assert close(float(group.attributes[key]), getattr(pin, key))
        assert group.attributes["related_power_pin"] == "VDD"

    timings = read.find("pin", "Y").find_all("timing")
    assert len(timings) == len(cell.arcs)
    for arc, timing in zip(cell.arcs, timings):
        assert timing.attributes["related_pin"] == arc.related_pin
        assert timing.attributes["timing_sense"] == arc.timing_sense
        assert timing.attributes["timing_type"] == arc.timing_type
        for key in liberty.TABLES:
            table = timing.find(key)
            assert table.args == ["buoytrip_delay_4x3"]
            assert close(floats(table.complex_all("index_1")[0][0]), arc.index_1)
            assert close(floats(table.complex_all("index_2")[0][0]), arc.index_2)
            rows = [floats(row) for row in table.complex_all("values")[0]]
            assert len(rows) == len(arc.index_1)
            for row, expected in zip(rows, arc.tables[key]):
                assert close(row, expected)


def test_small_values_keep_seven_digits():
    assert float(liberty.number(0.001234567)) == 0.001234567
    assert float(liberty.number(12.34567)) == 12.34567


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_rejected(value):
    cell = make_cell()
    cell.arcs[0].tables["cell_fall"][1][2] = value
    with pytest.raises(ValueError):
        liberty.write_cell(cell)


def test_bad_tables_rejected():
    cell = make_cell()
    del cell.arcs[1].tables["rise_transition"]
    with pytest.raises(ValueError, match="rise_transition"):
        liberty.write_cell(cell)

    cell = make_cell()
    cell.arcs[0].tables["cell_rise"].pop()
    with pytest.raises(ValueError, match="cell_rise"):
        liberty.write_cell(cell)

    cell = make_cell()
    cell.arcs[0].tables["fall_transition"][0].append(1.0)
    with pytest.raises(ValueError, match="fall_transition"):
        liberty.write_cell(cell)

    cell = make_cell()
    cell.arcs[0].related_pin = "C"
    with pytest.raises(ValueError, match="unknown pin C"):
        liberty.write_cell(cell)


def test_voltage_map_from_caller():
    header = read_kit_header("sg13g2", "typ_1p20V_25C")
    text = write_library(make_cell(), header, voltage_map={"VDD": 1.2, "VSS": 0.0})
    library = parse(text, "sg13g2.lib")
    assert library.complex_all("voltage_map") == [["VDD", "1.2"], ["VSS", "0"]]
    assert library.attributes["slew_derate_from_library"] == "1"

    with pytest.raises(ValueError, match="voltage_map"):
        write_library(make_cell(), header)


def test_voltage_map_conflict():
    with pytest.raises(ValueError, match="VDD"):
        write_library(make_cell(), voltage_map={"VDD": 1.2})
    text = write_library(make_cell(), voltage_map={"VDD": 1.1, "VNW": 1.1})
    names = [args[0] for args in parse(text).complex_all("voltage_map")]
    assert names == ["VDD", "VSS", "VNW"]


def test_header_keeps_kit_text():
    header = read_kit_header("hd", "tt_025C_1v80")
    text = liberty.write_header(header, [(7, 7)], "buoytrip_hd")
    assert "slew_upper_threshold_pct_rise : 80.00000000;" in text
    assert "capacitive_load_unit (1.0000000000, pf);" in text
    with pytest.raises(LibertyError, match="not closed"):
        parse(text, "open.lib")
    assert parse(text + liberty.write_footer()).find("lu_table_template", "buoytrip_delay_7x7")


# merge

def joined(header_path, paths):
    return header_path.read_text() + "".join(path.read_text() for path in paths) + liberty.write_footer()


def write_parts(tmp_path, cells):
    header_path = tmp_path / "header.lib"
    header_path.write_text(liberty.write_header(read_header(SMALL), [(4, 3)], "buoytrip_merged"))
    paths = []
    for number, cell in enumerate(cells):
        path = tmp_path / f"cell{number}.lib"
        path.write_text(liberty.write_cell(cell))
        paths.append(path)
    return header_path, paths


def test_merge(tmp_path):
    first = make_cell()
    second = make_cell()
    second.name = "buoytrip_made_up_nand2_b"
    header_path, paths = write_parts(tmp_path, [first, second])
    out = tmp_path / "merged.lib"
    liberty.write_library(joined(header_path, paths), out)
    library = parse(out.read_text(), str(out))
    assert [cell.name for cell in library.find_all("cell")] == [first.name, second.name]
    assert not (tmp_path / "merged.lib.partial").exists()


def test_merge_rejects_duplicate_cell(tmp_path):
    header_path, paths = write_parts(tmp_path, [make_cell(), make_cell()])
    out = tmp_path / "merged.lib"
    with pytest.raises(LibertyError, match="twice"):
        liberty.write_library(joined(header_path, paths), out)
    assert not out.exists()


def test_merge_rejects_undefined_template(tmp_path):
    cell = make_cell()
    for arc in cell.arcs:
        arc.index_2 = arc.index_2[:2]
        arc.tables = {key: [row[:2] for row in rows] for key, rows in arc.tables.items()}
    header_path, paths = write_parts(tmp_path, [cell])
    with pytest.raises(LibertyError, match="buoytrip_delay_4x2"):
        liberty.write_library(joined(header_path, paths), tmp_path / "merged.lib")
