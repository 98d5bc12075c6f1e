import io
import re
from pathlib import Path

import pytest

from buoytrip.characterize import capacitance
from buoytrip.characterize.capacitance import (
    SPLIT_PCT,
    TOLERANCE_PCT,
    CapacitanceError,
    CurrentDrive,
    Split,
    compare,
    library_splits,
    split_findings,
    written_capacitance,
)
from buoytrip.cli import main
from buoytrip.liberty.reader import LibertyError

ROOT = Path(__file__).resolve().parent.parent
HD_SAMPLE = ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_inside_and_just_past(sign):
    second = (2.0, 3.0)
    inside = (2.0 * (1 + sign * 0.999 * TOLERANCE_PCT / 100.0), 3.0)
    past = (2.0, 3.0 * (1 + sign * 1.001 * TOLERANCE_PCT / 100.0))
    assert compare(inside, second, TOLERANCE_PCT)[1]
    rows, passes = compare(past, second, TOLERANCE_PCT)
    assert not passes
    assert [row.passes(TOLERANCE_PCT) for row in rows] == [True, False]
    assert rows[1].error_pct == pytest.approx(sign * 1.001 * TOLERANCE_PCT)


def test_doubled_capacitance_fails():
    assert not compare((4.0, 6.0), (2.0, 3.0), TOLERANCE_PCT)[1]
    assert not compare((1.0, 1.5), (2.0, 3.0), TOLERANCE_PCT)[1]


@pytest.mark.parametrize("second", [(1.0, 1.3), (1.3, 1.0)])
def test_swapped_rise_and_fall_fail_on_a_wide_split(second):
    # a 30 % split is far past the bound, so a swap moves each edge past it
    assert compare(second, second, TOLERANCE_PCT)[1]
    assert not compare((second[1], second[0]), second, TOLERANCE_PCT)[1]


@pytest.mark.parametrize("value", [None, "abc", 0.0, -1.0, float("nan"), float("inf")])
def test_missing_or_garbled_value_fails(value):
    with pytest.raises(CapacitanceError):
        compare((value, 1.0), (1.0, 1.0), TOLERANCE_PCT)
    with pytest.raises(CapacitanceError):
        compare((1.0, 1.0), (1.0, value), TOLERANCE_PCT)


def test_written_values_are_read_by_pin(tmp_path):
    rise, fall, mean = written_capacitance(HD_SAMPLE, BUF, "A")
    assert mean == pytest.approx(0.5 * (rise + fall), rel=1e-6)
    with pytest.raises(CapacitanceError, match="no pin"):
        written_capacitance(HD_SAMPLE, BUF, "Q")
    with pytest.raises(CapacitanceError, match="no cell"):
        written_capacitance(HD_SAMPLE, "nokit__inv_1", "A")
    without = tmp_path / "without.lib"
    without.write_text(HD_SAMPLE.read_text().replace("rise_capacitance", "rise_cap_removed"))
    with pytest.raises(CapacitanceError, match="no rise_capacitance"):
        written_capacitance(without, BUF, "A")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(HD_SAMPLE.read_text()[:2000])
    with pytest.raises(LibertyError):
        written_capacitance(garbled, BUF, "A")
    with pytest.raises(FileNotFoundError):
        written_capacitance(tmp_path / "absent.lib", BUF, "A")


LIBRARY = """library (split) {
  cell (sky130_fd_sc_hd__nand2_1) {
    pin (A) {
      direction : input;
%s
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
"""


def split_library(folder, rise, fall, name="split.lib", **changes):
    values = {"capacitance": 0.5 * (rise + fall), "rise_capacitance": rise, "fall_capacitance": fall, **changes}
    path = folder / name
    path.write_text(LIBRARY % "\n".join(f"      {key} : {value};" for key, value in values.items() if value is not None))
    return path


def edges(split_pct, rise_above):
    # a mean of 2 with rise and fall half the split either side of it
    high, low = 2.0 * (1 + split_pct / 200), 2.0 * (1 - split_pct / 200)
    return (high, low) if rise_above else (low, high)


@pytest.mark.parametrize("rise_above", [True, False])
def test_split_just_inside_and_just_past(tmp_path, rise_above):
    rows, passes = library_splits(split_library(tmp_path, *edges(0.4999, rise_above)))
    assert passes
    assert [(row.pin, row.split_pct) for row in rows] == [("A", pytest.approx(0.4999)), ("B", 0.0)]
    rows, passes = library_splits(split_library(tmp_path, *edges(0.5001, rise_above)))
    assert not passes
    assert [row.passes(SPLIT_PCT) for row in rows] == [False, True]


@pytest.mark.parametrize("changes, message", [
    ({"rise_capacitance": "abc"}, "rise_capacitance is not a number"),
    ({"fall_capacitance": -2.0}, "fall_capacitance is not a positive capacitance"),
    ({"rise_capacitance": None}, "no rise_capacitance"),
    ({"fall_capacitance": None}, "no fall_capacitance"),
])
def test_garbled_or_missing_split_value_fails(tmp_path, changes, message):
    with pytest.raises(CapacitanceError, match=message):
        library_splits(split_library(tmp_path, 2.0, 2.0, **changes))


def test_library_without_input_capacitance_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="nand2_1 pin A has no rise_capacitance"):
        library_splits(split_library(tmp_path, 2.0, 2.0, capacitance=None, rise_capacitance=None, fall_capacitance=None))
    outputs = tmp_path / "outputs.lib"
    outputs.write_text("library (outputs) {\n  cell (sky130_fd_sc_hd__conb_1) {\n"
                       "    pin (HI) {\n      direction : output;\n      function : \"1\";\n    }\n  }\n}\n")
    with pytest.raises(CapacitanceError, match="no input pin"):
        library_splits(outputs)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((LIBRARY % "")[:60])
    with pytest.raises(LibertyError):
        library_splits(garbled)


def test_split_command_exits_on_an_unlisted_miss(tmp_path, capsys):
    empty = tmp_path / "pending"
    empty.write_text("# key  reason\n")
    good = split_library(tmp_path, *edges(0.4, True), name="good.lib")
    main(["capsplit", "--library", str(good), "--pending", str(empty)])
    assert capsys.readouterr().out.count("passes") == 2
    wide = split_library(tmp_path, *edges(0.6, False), name="wide.lib")
    with pytest.raises(SystemExit):
        main(["capsplit", "--library", str(good), str(wide), "--pending", str(empty)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("wide.lib sky130_fd_sc_hd__nand2_1 A") and lines[2].endswith("misses")
    assert lines[-1].startswith("capsplit FAILS: sky130_fd_sc_hd__nand2_1 A splits 0.600 %")
    with pytest.raises(SystemExit):
        main(["capsplit", "--library", str(tmp_path / "absent.lib"), "--pending", str(empty)])


def test_listed_miss_passes_and_a_stale_row_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("spec:capacitance:split:sky130_fd_sc_hd__nand2_1/A  a stacked node settles after the run\n")
    wide = split_library(tmp_path, *edges(0.6, True), name="wide.lib")
    main(["capsplit", "--library", str(wide), "--pending", str(pending)])
    assert capsys.readouterr().out.splitlines()[-1].startswith("every pin that misses the split is listed")
    good = split_library(tmp_path, *edges(0.4, False), name="good.lib")
    with pytest.raises(SystemExit):
        main(["capsplit", "--library", str(good), "--pending", str(pending)])
    assert "stands on the pending list, but no library given has a pin that misses" in capsys.readouterr().out


def test_split_findings_by_hand():
    rows = [Split("cell_a", "A", 2.0, 2.02, 2.01), Split("cell_a", "B", 2.0, 2.0, 2.0)]
    key = "spec:capacitance:split:cell_a/A"
    assert rows[0].split_pct == pytest.approx(100 * 0.02 / 2.01)
    assert split_findings(rows, {key}) == []
    assert split_findings(rows, set()) == [f"cell_a A splits 0.995 % and is not listed as {key}"]
    assert split_findings(rows, {key, "spec:capacitance:split:cell_a/B"}) == [
        "spec:capacitance:split:cell_a/B stands on the pending list, but no library given has a pin that misses"
    ]


@pytest.fixture(scope="module")
def buf8_drive(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance")
    drive = CurrentDrive("sky130_fd_sc_hd", "tt_025C_1v80", "buf_8", folder / "build", folder / "cache", log=io.StringIO())
    return drive, drive.measure("A")


@pytest.fixture(scope="module")
def buf8_log(buf8_drive):
    drive, _ = buf8_drive
    return drive.job.runner.run(drive.render("A"), "capacitance_a", read=drive.read_log)


def test_committed_sample_agrees_with_the_current_drive(buf8_drive):
    _, second = buf8_drive
    rise, fall, _ = written_capacitance(HD_SAMPLE, BUF, "A")
    rows, passes = compare((rise, fall), second, TOLERANCE_PCT)
    assert passes, rows
    assert not compare((2 * rise, 2 * fall), second, TOLERANCE_PCT)[1]


def test_drive_edges_agree_within_the_split(buf8_drive):
    _, (rise, fall) = buf8_drive
    assert 100 * abs(rise - fall) / (0.5 * (rise + fall)) <= SPLIT_PCT


def test_drive_charge_by_hand(buf8_drive, buf8_log):
    # C = I t / VDD from the echoed current and time of the last falling run, in pF
    _, (_, fall) = buf8_drive
    current = float(re.search(r"^fall1_i = (\S+)$", buf8_log, re.MULTILINE).group(1))
    duration = float(re.search(r"^fall1_t = (\S+)$", buf8_log, re.MULTILINE).group(1))
    assert duration >= 2e-9
    assert fall == pytest.approx(current * duration / 1.8 / 1e-12, rel=1e-12)


def test_drive_that_reaches_the_rail_before_the_output_settles_fails(buf8_drive, monkeypatch):
    drive, _ = buf8_drive
    monkeypatch.setattr(capacitance, "TARGET_S", 40e-12)
    with pytest.raises(CapacitanceError, match="rise: output X at .* V as the pin reaches its rail, not within 0.018 V"):
        drive.measure("A")


def test_failed_drive_measurement_fails(buf8_drive, monkeypatch):
    drive, _ = buf8_drive
    monkeypatch.setattr(drive.job.runner, "run", lambda deck, name, **keywords: "rise1_t = 1e-10\n")
    with pytest.raises(CapacitanceError, match="rise: measurement rise0_t is missing or failed"):
        drive.measure("A")


@pytest.mark.parametrize("line, replacement, message", [
    ("fall1_t", "", "fall: measurement fall1_t is missing or failed"),
    ("fall1_t", "fall1_t = 2.5e-09x", "fall: measurement fall1_t is missing or failed"),
    ("fall1_out", "fall1_out = -1E+30", "fall: measurement fall1_out is missing or failed"),
    ("rise0_t", "rise0_t = nan", "rise: measurement rise0_t is missing or failed"),
    ("rise1_i", "rise1_i = -4.4E-06", "rise: drive current rise1_i is not positive"),
    ("rise1_t", "rise1_t = 0", "rise: drive time rise1_t is not positive"),
])
def test_missing_or_garbled_drive_measurement_fails(buf8_drive, buf8_log, monkeypatch, line, replacement, message):
    drive, _ = buf8_drive
    edited = re.sub(rf"^{line} = .*$", replacement, buf8_log, flags=re.MULTILINE)
    assert edited != buf8_log
    monkeypatch.setattr(drive.job.runner, "run", lambda deck, name, **keywords: edited)
    with pytest.raises(CapacitanceError, match=message):
        drive.measure("A")


def test_drive_of_an_input_without_arc_fails(buf8_drive):
    drive, _ = buf8_drive
    with pytest.raises(CapacitanceError, match="no arc from X"):
        drive.render("X")
