import csv
import json
import statistics
from pathlib import Path

import pytest

from buoytrip.liberty.header import read_header
from buoytrip.liberty.writer import Arc, Cell, Pin, PgPin, write_cell, write_footer, write_header, write_library
from buoytrip.views import datasheet
from buoytrip.views.datasheet import DatasheetError, Source

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__test_1"
CORNER = "tt_025C_1v80"
# the last slew has more digits than Liberty's 7, as a refined grid's geometric means have
SLEWS = [0.01, 0.1, 0.31622776601683794]
LOADS = [0.001, 0.01, 0.1]
OFF = [(0.0316, 0.01), (0.1, 0.00316), (0.2, 0.0316)]
# (ngspice ps, error ps, allowance ps): the third is -263 % of a delay near zero but a quarter of its 2 ps
# allowance, the fifth only 4 % but 0.8 of its allowance, so the worst by allowance is the fifth
OFFGRID = [(10.0, 0.05, 2.0), (10.0, -0.15, 2.0), (0.19, -0.5, 2.0), (20.0, -0.05, 2.0), (100.0, 4.0, 5.0)]
MADE = {"commit": "0123456789ab", "command": "python3 -m buoytrip datasheet"}


def delay_s(state, edge, slew, load):
    # a table whose corners all differ, and whose two states cross: state 1 is slower at large loads only
    base = 20e-12 + 0.3e-9 * slew + 2e-9 * load + 1e-9 * slew * load
    if edge == "fall":
        base *= 0.8
    return base + (5e-12 - 100e-12 * load if state == 0 else 0.0)


def slew_s(state, edge, slew, load):
    return 10e-12 + 0.1e-9 * slew + 4e-9 * load + state * 1e-12 + (2e-12 if edge == "rise" else 0.0)


def synthetic(tmp_path, unlike_kit=None):
    """a build folder with one two-state cell, its measurements, off-grid runs, and sign-off's two files"""
    build = tmp_path / "build"
    cells = build / "cells" / "sky130_fd_sc_hd" / CORNER
    cells.mkdir(parents=True)
    header = read_header(SAMPLE)
    states = [{"B": 0}, {"B": 1}]

    def tables(group):
        values = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            edge = "rise" if "rise" in name else "fall"
            function = delay_s if name.startswith("cell") else slew_s
            picks = [group] if group is not None else [0, 1]
            values[name] = [[max(function(s, edge, x, y) for s in picks) / 1e-9 for y in LOADS] for x in SLEWS]
        return values

    arcs = [Arc("Y", "A", "negative_unate" if group is not None else "negative_unate", "combinational",
                SLEWS, LOADS, tables(group), when=None if group is None else ("B" if group else "!B"),
                sdf_cond=None if group is None else f"B == 1'b{group}") for group in (0, 1, None)]
    pins = [Pin("A", "input", capacitance=0.0021, rise_capacitance=0.002, fall_capacitance=0.0022,
                related_power_pin="VPWR", related_ground_pin="VGND"),
            Pin("B", "input", capacitance=0.0023, rise_capacitance=0.0023, fall_capacitance=0.0023,
                related_power_pin="VPWR", related_ground_pin="VGND"),
            Pin("Y", "output", function="!A", related_power_pin="VPWR", related_ground_pin="VGND")]
    cell = Cell(CELL, 3.75, [PgPin("VGND", "primary_ground", "VGND"), PgPin("VPWR", "primary_power", "VPWR")], pins, arcs)
    library = build / "liberty" / f"buoytrip_sky130_fd_sc_hd__{CORNER}.lib"
    library.parent.mkdir(parents=True)
    write_library(write_header(header, [(3, 3)], library.stem) + write_cell(cell) + write_footer(), library)

    with open(cells / f"{CELL}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["related_pin", "pin", "state", "sense", "slew", "load", "delay_in_rise_s", "delay_in_fall_s",
                         "transition_in_rise_s", "transition_in_fall_s", "charge_in_rise_c", "charge_in_fall_c",
                         "length_factor", "on_grid", "worst_cell_rise", "worst_cell_fall", "worst_rise_transition",
                         "worst_fall_transition", "slew_20_80_in_rise_s", "slew_20_80_in_fall_s",
                         "slew_10_90_in_rise_s", "slew_10_90_in_fall_s"])
        points = [(x, y) for x in SLEWS for y in LOADS] + OFF
        for index, state in enumerate(states):
            for x, y in points:
                # negative sense: the input's rise gives the output's fall
                worst = [int(max(range(2), key=lambda s: f(s, edge, x, y)) == index)
                         for f, edge in ((delay_s, "rise"), (delay_s, "fall"), (slew_s, "rise"), (slew_s, "fall"))]
                narrow_rise, narrow_fall = slew_s(index, "rise", x, y), slew_s(index, "fall", x, y)
                writer.writerow(["A", "Y", f"B={state['B']}", "negative", x, y,
                                 delay_s(index, "fall", x, y), delay_s(index, "rise", x, y),
                                 narrow_fall, narrow_rise, 0.0, 0.0, 1, int((x, y) not in OFF), *worst,
                                 narrow_fall, narrow_rise, 1.5 * narrow_fall, 1.4 * narrow_rise])
    with open(cells / f"{CELL}.offgrid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["related_pin", "pin", "when", "table", "slew", "load", "off_grid_in", "table_s", "spice_s",
                         "error_s", "error_pct", "allowance_s", "passes"])
        for spice_ps, error_ps, allowance_ps in OFFGRID:
            writer.writerow(["A", "Y", "-", "cell_rise", 0.1, 0.00316, "load", (spice_ps + error_ps) * 1e-12,
                             spice_ps * 1e-12, error_ps * 1e-12, 100 * error_ps / spice_ps, allowance_ps * 1e-12, True])
    (cells / f"{CELL}.json").write_text(json.dumps({"cell": CELL, "made_by": MADE}))

    report = build / "signoff" / "hd"
    (report / "models").mkdir(parents=True)
    reference = [("20", "22"), ("10", "9"), ("30", "30.3"), ("5", "5.5")]
    with open(report / "models" / f"reference.{CORNER}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])
        for own, kit in reference:
            writer.writerow([CELL, "A->Y", "combinational", "cell_rise", "0 0", own, kit])
    median = statistics.median(abs(float(own) - float(kit)) / float(kit) * 100 for own, kit in reference)
    (report / "report.json").write_text(json.dumps({"figures": {f"kit_median_error_{CORNER}_plain_pct": median}}))

    config = tmp_path / "config.toml"
    lines = ['[[corner]]', f'name = "{CORNER}"']
    if unlike_kit:
        lines.append(f'unlike_kit = "{unlike_kit}"')
    config.write_text("\n".join(lines) + "\n")
    return Source("sky130_fd_sc_hd", "sky130_fd_sc_hd", CORNER, library, cells, config, report / "report.json",
                  report / "models" / f"reference.{CORNER}.csv", build / "datasheets" / library.stem)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    where = synthetic(tmp_path_factory.mktemp("datasheet"))
    rows = datasheet.library_datasheets(where, MADE)
    return where, rows


def grid_slew(series):
    """the grid slew, in ns, of a series label that gives it in ps to four digits"""
    value = float(series.split()[1]) / 1000
    return min(SLEWS, key=lambda slew: abs(slew - value))


def edit_line(path, number, old, new):
    """replace old by new in line number (0 is the header) of a CSV that the case wrote"""
    lines = path.read_text().splitlines()
    assert old in lines[number]
    lines[number] = lines[number].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def page_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_one_pdf_and_a_png_and_csv_per_page(drawn):
    where, rows = drawn
    # cover, three timing groups, one slew page, histograms
    assert rows[0]["pages"] == 6
    assert (where.out / f"{CELL}.pdf").stat().st_size > 0
    for number in range(1, 7):
        assert (where.out / f"{CELL}.p{number:02d}.png").stat().st_size > 0
        assert (where.out / f"{CELL}.p{number:02d}.csv").is_file()
    assert (where.out / "summary.csv").is_file()


def test_plotted_series_equal_the_table_values(drawn):
    where, _ = drawn
    # page 2 is group !B, page 3 group B, page 4 the group without a condition
    for page, group in ((2, 0), (3, 1), (4, None)):
        found = page_rows(where.out / f"{CELL}.p{page:02d}.csv")
        picks = [group] if group is not None else [0, 1]
        for edge in ("rise", "fall"):
            table = [row for row in found if row["panel"] == f"cell_{edge} against load" and row["kind"] == "table"]
            assert len(table) == 9
            for row in table:
                slew = grid_slew(row["series"])
                load = float(row["x"]) / 1000
                assert float(row["y"]) == pytest.approx(max(delay_s(s, edge, slew, load) for s in picks) / 1e-12, rel=1e-6)
            along = [row for row in found if row["panel"] == f"cell_{edge} against slew" and row["kind"] == "table"]
            assert len(along) == 9
            for row in along:
                load = float(row["series"].split()[1]) / 1000
                slew = min(SLEWS, key=lambda value: abs(value - float(row["x"]) / 1000))
                assert float(row["y"]) == pytest.approx(max(delay_s(s, edge, slew, load) for s in picks) / 1e-12, rel=1e-6)


def test_measured_points_are_marked_on_and_off_the_grid(drawn):
    where, _ = drawn
    found = page_rows(where.out / f"{CELL}.p04.csv")
    on = [row for row in found if row["panel"] == "cell_rise against load" and row["kind"] == "measured"]
    off = [row for row in found if row["panel"] == "cell_rise against load" and row["kind"] == "offgrid"]
    assert len(on) == 9
    # (0.1, 0.00316) lies off the grid in load only, on the curve of slew 0.1
    assert [(row["series"], float(row["x"])) for row in off] == [("slew 100 ps", pytest.approx(3.16))]
    assert float(off[0]["y"]) == pytest.approx(max(delay_s(s, "rise", 0.1, 0.00316) for s in (0, 1)) / 1e-12, rel=1e-6)
    along = [row for row in found if row["panel"] == "cell_fall against slew" and row["kind"] == "offgrid"]
    assert [(row["series"], float(row["x"])) for row in along] == [("load 10 fF", pytest.approx(31.6))]


def test_slew_page_shows_both_definitions_and_their_ratio(drawn):
    where, rows = drawn
    found = page_rows(where.out / f"{CELL}.p05.csv")
    ratio = [float(row["y"]) for row in found if row["panel"] == "output rise, ratio 10-90 / 20-80"]
    fall = [float(row["y"]) for row in found if row["panel"] == "output fall, ratio 10-90 / 20-80"]
    narrow = [row for row in found if row["panel"] == "output rise, 20-80 %"]
    assert len(ratio) == len(narrow) == 9
    assert ratio == pytest.approx([1.4] * 9)
    assert fall == pytest.approx([1.5] * 9)
    # state B=1 sets rise_transition everywhere (1 ps more), so the plotted 20-80 % is its own
    for row in narrow:
        slew, load = grid_slew(row["series"]), float(row["x"]) / 1000
        assert float(row["y"]) == pytest.approx(slew_s(1, "rise", slew, load) / 1e-12, rel=1e-6)
    assert rows[0]["ratio_least"] == pytest.approx(1.4) and rows[0]["ratio_greatest"] == pytest.approx(1.5)


def test_histogram_counts_equal_the_points_given(drawn):
    where, rows = drawn
    found = page_rows(where.out / f"{CELL}.p06.csv")
    for panel, count in (("against the kit's tables", 4), ("against the off-grid runs", 5)):
        points = [row for row in found if row["panel"] == panel and row["kind"] == "point"]
        figure = {row["series"]: row["y"] for row in found if row["panel"] == panel and row["kind"] == "figure"}
        assert len(points) == count == int(figure["count"])
    assert rows[0]["kit_entries"] == 4 and rows[0]["offgrid_entries"] == 5
    # by hand: kit errors -9.09, +11.1, -0.99, -9.09 %; off-grid shares 0.025, -0.075, -0.25, -0.025, 0.8
    assert rows[0]["kit_median_pct"] == pytest.approx(9.0909, rel=1e-4)
    assert rows[0]["kit_worst_pct"] == pytest.approx(100 / 9, rel=1e-4)
    assert rows[0]["offgrid_median_share"] == pytest.approx(0.075)
    assert rows[0]["offgrid_worst_share"] == pytest.approx(0.8)
    assert rows[0]["offgrid_worst_ps"] == pytest.approx(4.0)
    assert rows[0]["offgrid_worst_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_offgrid_worst_is_the_largest_share_in_both_orders(order):
    found = [datasheet.OffgridError(e * 1e-12, 100 * e / s, a * 1e-12) for s, e, a in OFFGRID][::order]
    count, median, worst = datasheet.offgrid_figures(found)
    assert (count, worst.error_pct) == (5, pytest.approx(4.0))
    assert median == pytest.approx(0.075)


def test_cover_names_pins_thresholds_and_provenance(drawn):
    where, _ = drawn
    found = {row["series"]: row["y"] for row in page_rows(where.out / f"{CELL}.p01.csv")}
    assert found["function Y"] == "!A"
    assert float(found["pin A (input) rise_capacitance"]) == pytest.approx(2.0)
    assert float(found["output_threshold_pct_rise"]) == 50.0
    assert found["characterised at commit"] == MADE["commit"]
    assert found["datasheet by"] == MADE["command"]


@pytest.mark.parametrize("errors, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0),
                                           ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_worst_error_in_both_orders(errors, worst):
    assert datasheet.figures(errors)[2] == worst


def test_worst_group_point_in_both_state_orders(drawn):
    where, _ = drawn
    header, cells = datasheet.read_library(where.library)
    measured = datasheet.read_measured(where.cells / f"{CELL}.csv")
    timing = next(t for t in cells[0].timings if t.when is None)
    forward = datasheet.group_points(measured, timing)
    backward = datasheet.group_points(list(reversed(measured)), timing)
    assert forward == backward
    # at the largest load state 0 is faster (5 ps - 10 ps), at the smallest slower
    assert forward[(SLEWS[-1], 0.1)]["rise"] == pytest.approx(delay_s(1, "rise", SLEWS[-1], 0.1))
    assert forward[(0.01, 0.001)]["rise"] == pytest.approx(delay_s(0, "rise", 0.01, 0.001))


def test_points_at_the_long_slew_are_on_the_grid(drawn):
    # the CSV's 0.31622776601683794 is Liberty's 0.3162278: its points are marked measured, not off the grid
    where, _ = drawn
    found = page_rows(where.out / f"{CELL}.p04.csv")
    last = [row for row in found if row["panel"] == "cell_rise against slew" and row["kind"] == "measured"
            and float(row["x"]) > 300]
    assert len(last) == 3


def test_unlike_kit_leaves_the_kit_histogram_out_with_its_reason(tmp_path):
    where = synthetic(tmp_path, unlike_kit="the variant moves the trip points")
    where.reference.unlink()
    rows = datasheet.library_datasheets(where, MADE, draw_pages=False)
    assert rows[0]["kit_entries"] == ""


def test_report_median_must_match_the_reference_table(tmp_path):
    where = synthetic(tmp_path)
    where.report.write_text(json.dumps({"figures": {f"kit_median_error_{CORNER}_plain_pct": 5.0}}))
    with pytest.raises(DatasheetError, match="reference.tt_025C_1v80.csv: median"):
        datasheet.library_datasheets(where, MADE, draw_pages=False)


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_report_median_agrees_within_a_thousandth(tmp_path, factor, passes):
    where = synthetic(tmp_path)
    figures = json.loads(where.report.read_text())["figures"]
    key = f"kit_median_error_{CORNER}_plain_pct"
    where.report.write_text(json.dumps({"figures": {key: figures[key] * factor}}))
    if passes:
        datasheet.library_datasheets(where, MADE, draw_pages=False)
    else:
        with pytest.raises(DatasheetError, match="median"):
            datasheet.library_datasheets(where, MADE, draw_pages=False)


def drop_table(where):
    text = where.library.read_text()
    start = text.index("fall_transition (")
    where.library.write_text(text[:start] + text[text.index("}", start) + 1:])


def shift_first_point(where):
    # group !B, output rise (the input's fall column) at the first grid point, moved by 1e-4 of itself
    path = where.cells / f"{CELL}.csv"
    rows = list(csv.reader(path.open()))
    rows[1][7] = repr(float(rows[1][7]) * 1.0001)
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)


def drop_line(path, number):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:number] + lines[number + 1:]) + "\n")


def short_row(where):
    path = where.cells / f"{CELL}.csv"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")


# each damage to one input of a library, and the message that must name the file
DAMAGES = {
    "missing measurements": (lambda w: (w.cells / f"{CELL}.csv").unlink(), f"{CELL}.csv: measurement file is missing"),
    "short measurement row": (short_row, rf"{CELL}.csv:3: 21 fields where the header has 22"),
    "garbled off-grid error": (lambda w: edit_line(w.cells / f"{CELL}.offgrid.csv", 3, "-263.15789", "-263.15789x"),
                               rf"{CELL}.offgrid.csv:4: error_pct is not a number"),
    "off-grid without allowance": (lambda w: edit_line(w.cells / f"{CELL}.offgrid.csv", 1, ",2e-12,", ",0,"),
                                   rf"{CELL}.offgrid.csv:2: allowance_s '0' is not positive"),
    "missing reference table": (lambda w: w.reference.unlink(), rf"reference.{CORNER}.csv: sign-off reference table is missing"),
    "reference without the cell": (lambda w: w.reference.write_text(w.reference.read_text().replace(CELL, "sky130_fd_sc_hd__other_1")),
                                   f"no entry of {CELL}"),
    "garbled report": (lambda w: w.report.write_text("{figures"), "report.json: sign-off report is not JSON"),
    "report without the median": (lambda w: w.report.write_text(json.dumps({"figures": {}})),
                                  f"report.json: sign-off report has no figure kit_median_error_{CORNER}_plain_pct"),
    "library without a table": (drop_table, "timing group has no fall_transition"),
    "missing configuration": (lambda w: w.config.unlink(), "no sign-off configuration .*config.toml"),
    "configuration not UTF-8": (lambda w: w.config.write_bytes("# Ångström\n".encode("latin-1")),
                                r"config.toml: 'utf-8' codec can't decode"),
    "summary without provenance": (lambda w: (w.cells / f"{CELL}.json").write_text(json.dumps({"cell": CELL})),
                                   f"{CELL}.json: cell summary does not say which commit"),
    "measured point not the table": (shift_first_point, r"A->Y \(!B\) cell_rise: measured .* where the table holds"),
    "missing grid point": (lambda w: drop_line(w.cells / f"{CELL}.csv", 1),
                           r"A->Y \(!B\) cell_rise: no measured point at grid slew 0.01, load 0.001"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_input_fails_naming_the_file(tmp_path, damage):
    where = synthetic(tmp_path)
    change, message = DAMAGES[damage]
    change(where)
    with pytest.raises(DatasheetError, match=message):
        datasheet.library_datasheets(where, MADE, draw_pages=False)


def test_command_fails_with_one_line_naming_the_file(tmp_path, capsys):
    status = datasheet.main(["nokit", "--build", str(tmp_path)])
    assert status == 1
    assert "datasheet FAILS: nokit: unknown kit 'nokit'" in capsys.readouterr().out


def test_command_names_a_missing_library(tmp_path, capsys):
    status = datasheet.main(["sky130_fd_sc_hd", "--build", str(tmp_path)])
    assert status == 1
    assert f"buoytrip_sky130_fd_sc_hd__{CORNER}.lib: library is missing" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["A=2", "A", "=1"])
def test_garbled_state_fails(text):
    with pytest.raises(DatasheetError, match="is not NAME=0|1"):
        datasheet.parse_state(text, "here")
