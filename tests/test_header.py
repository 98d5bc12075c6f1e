import re
from pathlib import Path

import pytest

from buoytrip import kits
from buoytrip.liberty.header import (
    HeaderError,
    LefError,
    kit_axes,
    read_table,
    lef_area,
    read_header,
    read_kit_header,
)
from buoytrip.liberty.reader import LibertyError

SMALL = Path(__file__).parent / "cases" / "headers" / "small.lib"

EDGES = ("rise", "fall")
THRESHOLDS = [
    f"{kind}_pct_{edge}"
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
    for edge in EDGES
]


def variant(tmp_path, text):
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def set_attribute(text, name, value):
    changed, count = re.subn(rf"^(\s*{name}\s*:).*$", rf"\g<1> {value};", text, flags=re.M)
    assert count == 1, name
    return changed


# kit headers

def test_hd_header():
    header = read_kit_header("sky130_fd_sc_hd", "tt_025C_1v80")
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert getattr(header, name) == 50.0
    for edge in EDGES:
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.time_unit == "1ns"
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.cap_scale == pytest.approx(1e-12)
    assert header.nom_voltage == 1.8
    assert header.operating_conditions == "tt_025C_1v80"
    assert header.oc_temperature == 25.0
    assert header.voltage_map["VPWR"] == 1.8
    assert header.voltage_map["VGND"] == 0.0
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"


def test_hdll_header_from_gzip():
    header = read_kit_header("hdll", "tt_025C_1v80")
    assert header.source.endswith(".lib.gz")
    assert header.slew_derate_from_library == 0.75
    assert header.slew_lower_threshold_pct_rise == 20.0
    assert header.slew_upper_threshold_pct_fall == 80.0
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")


def test_sg13g2_header():
    header = read_kit_header("sg13g2_stdcell", "typ_1p20V_25C")
    assert header.slew_derate_from_library == 1.0
    assert header.nom_voltage == 1.2
    assert header.oc_voltage == 1.2
    assert header.voltage_map == {}
    assert header.input_threshold_pct_rise == 50.0
    assert header.slew_upper_threshold_pct_rise == 80.0


def test_unknown_kit():
    with pytest.raises(kits.KitError):
        read_kit_header("nokit", "tt_025C_1v80")


def test_unknown_corner():
    with pytest.raises(kits.KitError):
        read_kit_header("sky130_fd_sc_hd", "ss_100C_1v60")


# made-up header

def test_small_header():
    header = read_header(SMALL)
    assert header.library == "buoytrip_small"
    assert header.output_threshold_pct_rise == 45.0
    assert header.output_threshold_pct_fall == 55.0
    assert header.slew_lower_threshold_pct_rise == 10.0
    assert header.slew_lower_threshold_pct_fall == 30.0
    assert header.slew_upper_threshold_pct_rise == 90.0
    assert header.slew_upper_threshold_pct_fall == 70.0
    assert header.slew_derate_from_library == 0.6
    assert header.time_scale == pytest.approx(1e-12)
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.cap_scale == pytest.approx(1e-15)
    assert header.nom_temperature == 40.0
    assert (header.oc_voltage, header.oc_process, header.oc_temperature) == (1.1, 1.0, 40.0)
    assert header.voltage_map == {"VDD": 1.1, "VSS": 0.0}
    assert header.text_attributes["slew_upper_threshold_pct_rise"] == "90.0"


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="nothing.lib"):
        read_header(SMALL.with_name("nothing.lib"))


REMOVABLE = THRESHOLDS + [
    "slew_derate_from_library",
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
    "default_operating_conditions",
    "voltage",
    "process",
    "temperature",
]


@pytest.mark.parametrize("name", REMOVABLE)
def test_missing_attribute(tmp_path, name):
    text, count = re.subn(rf"^\s*{name}\s*[:(].*\n", "", SMALL.read_text(), flags=re.M)
    assert count == 1
    path = variant(tmp_path, text)
    with pytest.raises(HeaderError, match=name) as caught:
        read_header(path)
    assert str(path) in str(caught.value)


def test_missing_operating_conditions_group(tmp_path):
    text, count = re.subn(
        r"^\s*operating_conditions\s*\(.*?\}\n", "", SMALL.read_text(), flags=re.M | re.S
    )
    assert count == 1
    path = variant(tmp_path, text)
    with pytest.raises(HeaderError, match="operating_conditions") as caught:
        read_header(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize(
    "name, value",
    [
        ("input_threshold_pct_rise", "fifty"),
        ("slew_derate_from_library", "1.0.0"),
        ("nom_voltage", "high"),
        ("time_unit", '"1parsec"'),
        ("time_unit", '"ns"'),
        ("time_unit", '"0ns"'),
        ("voltage_unit", '"1kV"'),
        ("temperature", "warm"),
    ],
)
def test_garbled_value(tmp_path, name, value):
    path = variant(tmp_path, set_attribute(SMALL.read_text(), name, value))
    with pytest.raises(HeaderError, match=name):
        read_header(path)


def test_garbled_capacitive_unit(tmp_path):
    text = SMALL.read_text().replace("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, farad)")
    with pytest.raises(HeaderError, match="capacitive_load_unit"):
        read_header(variant(tmp_path, text))


def test_garbled_voltage_map(tmp_path):
    text = SMALL.read_text().replace("voltage_map (VDD, 1.1)", "voltage_map (VDD, one)")
    with pytest.raises(HeaderError, match="VDD"):
        read_header(variant(tmp_path, text))


def test_syntax_error_is_header_error(tmp_path):
    text = SMALL.read_text().replace("nom_process : 1;", "nom_process : 1; )")
    with pytest.raises(HeaderError, match=r"variant.lib:\d+"):
        read_header(variant(tmp_path, text))


def limit_cases():
    for name in THRESHOLDS:
        yield name, "100.5", False
        yield name, "-0.5", False
        # a lower slew threshold of 100 or an upper one of 0 fails the ordering check instead
        if not name.startswith("slew_upper"):
            yield name, "0", True
        if not name.startswith("slew_lower"):
            yield name, "100", True


@pytest.mark.parametrize("name, value, good", list(limit_cases()))
def test_threshold_limits(tmp_path, name, value, good):
    path = variant(tmp_path, set_attribute(SMALL.read_text(), name, value))
    if good:
        assert getattr(read_header(path), name) == float(value)
    else:
        with pytest.raises(HeaderError, match=name):
            read_header(path)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("lower, upper", [("60", "60"), ("61", "60"), ("60", "59.99")])
def test_slew_order_rejected(tmp_path, edge, lower, upper):
    text = set_attribute(SMALL.read_text(), f"slew_lower_threshold_pct_{edge}", lower)
    text = set_attribute(text, f"slew_upper_threshold_pct_{edge}", upper)
    with pytest.raises(HeaderError, match=f"slew_lower_threshold_pct_{edge}"):
        read_header(variant(tmp_path, text))


@pytest.mark.parametrize("edge", EDGES)
def test_slew_order_just_below(tmp_path, edge):
    text = set_attribute(SMALL.read_text(), f"slew_lower_threshold_pct_{edge}", "59.99")
    text = set_attribute(text, f"slew_upper_threshold_pct_{edge}", "60")
    header = read_header(variant(tmp_path, text))
    assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 59.99


@pytest.mark.parametrize("value, good", [("0", False), ("-0.5", False), ("0.001", True)])
def test_derate_limit(tmp_path, value, good):
    path = variant(tmp_path, set_attribute(SMALL.read_text(), "slew_derate_from_library", value))
    if good:
        assert read_header(path).slew_derate_from_library == 0.001
    else:
        with pytest.raises(HeaderError, match="slew_derate_from_library"):
            read_header(path)


# kit axes and area

HD_BUF_8 = "sky130_fd_sc_hd__buf_8"


def test_kit_axes_hd_buf_8():
    kit = kits.get_kit("sky130_fd_sc_hd")
    axes = kit_axes(kit.liberty_path("tt_025C_1v80"), HD_BUF_8)
    assert list(axes) == [("X", "A")]
    slews, loads = axes[("X", "A")]
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(5.0)
    assert loads[0] == pytest.approx(0.0005) and loads[-1] == pytest.approx(5.0)
    assert slews == sorted(slews) and loads == sorted(loads)


def test_kit_axes_from_gzip():
    kit = kits.get_kit("sky130_fd_sc_hdll")
    axes = kit_axes(kit.liberty_path("tt_025C_1v80"), "sky130_fd_sc_hdll__nand2_1")
    assert set(axes) == {("Y", "A"), ("Y", "B")}


def test_kit_axes_missing_cell():
    kit = kits.get_kit("sky130_fd_sc_hd")
    with pytest.raises(LibertyError, match="buf_99"):
        kit_axes(kit.liberty_path("tt_025C_1v80"), "sky130_fd_sc_hd__buf_99")


def test_kit_axes_cell_fall_only(tmp_path):
    text = """library (axes) {
  cell (half) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02, 0.03"); values ("1, 2, 3", "4, 5, 6"); }
      }
    }
  }
}
"""
    path = variant(tmp_path, text)
    assert kit_axes(path, "half") == {("Y", "A"): ([0.1, 0.2], [0.01, 0.02, 0.03])}
    with pytest.raises(LibertyError, match="index_2"):
        kit_axes(variant(tmp_path, text.replace('index_2 ("0.01, 0.02, 0.03");', "")), "half")
    with pytest.raises(LibertyError, match="index_1"):
        kit_axes(variant(tmp_path, text.replace("0.1, 0.2", "0.1, fast")), "half")


def test_lef_area_hd_buf_8():
    lef = kits.get_kit("sky130_fd_sc_hd").lef_path()
    text = lef.read_text()
    macro = text[text.index(f"MACRO {HD_BUF_8}\n"):]
    width, height = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro).groups()
    assert lef_area(lef, HD_BUF_8) == pytest.approx(float(width) * float(height))


def test_lef_area_errors(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO one\n  SIZE 1.5 BY 2.0 ;\nEND one\nMACRO two\n  SIZE 1.5 BY tall ;\nEND two\n"
                   "MACRO three\n  CLASS CORE ;\nEND three\n")
    assert lef_area(lef, "one") == pytest.approx(3.0)
    with pytest.raises(LefError, match="two"):
        lef_area(lef, "two")
    with pytest.raises(LefError, match="three"):
        lef_area(lef, "three")
    with pytest.raises(LefError, match="four"):
        lef_area(lef, "four")
    with pytest.raises(FileNotFoundError):
        lef_area(tmp_path / "none.lef", "one")


@pytest.mark.parametrize("values, message", [
    ('values ("1, 2, 3", "4, 5, 6");', None),
    ('values ("1, 2, 3");', "values do not fit 2 x 3"),
    ('values ("1, 2", "4, 5, 6");', "values do not fit 2 x 3"),
    ('values ("1, 2, x", "4, 5, 6");', "not a list of numbers"),
    ("", "needs exactly one values"),
])
def test_read_table(values, message):
    from buoytrip.liberty.reader import parse

    text = f'library (t) {{ cell_fall (t) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02, 0.03"); {values} }} }}'
    table = parse(text, "t").find("cell_fall")
    if message is None:
        assert read_table(table, "t") == ([0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]])
    else:
        with pytest.raises(LibertyError, match=message):
            read_table(table, "t")
