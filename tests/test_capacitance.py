import io
from pathlib import Path

import pytest

from buoytrip.capacitance import TOLERANCE_PCT, CapacitanceError, CurrentDrive, compare, written_capacitance
from buoytrip.libparse import LibertyError

ROOT = Path(__file__).resolve().parent.parent
HD_SAMPLE = ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_inside_and_just_past(sign):
    second = (2.0, 3.0)
    inside = (2.0 * (1 + sign * 0.0999), 3.0)
    past = (2.0, 3.0 * (1 + sign * 0.1001))
    assert compare(inside, second, TOLERANCE_PCT)[1]
    rows, passes = compare(past, second, TOLERANCE_PCT)
    assert not passes
    assert [row.passes(TOLERANCE_PCT) for row in rows] == [True, False]
    assert rows[1].error_pct == pytest.approx(sign * 10.01)


def test_doubled_capacitance_fails():
    assert not compare((4.0, 6.0), (2.0, 3.0), TOLERANCE_PCT)[1]
    assert not compare((1.0, 1.5), (2.0, 3.0), TOLERANCE_PCT)[1]


@pytest.mark.parametrize("second", [(1.0, 1.3), (1.3, 1.0)])
def test_swapped_rise_and_fall_fail_on_a_wide_split(second):
    # a 30 % split is three times the bound, so a swap moves each edge past it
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


@pytest.fixture(scope="module")
def buf8_drive(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance")
    drive = CurrentDrive("sky130_fd_sc_hd", "tt_025C_1v80", "buf_8", folder / "build", folder / "cache", log=io.StringIO())
    return drive, drive.measure("A")


def test_committed_sample_agrees_with_the_current_drive(buf8_drive):
    _, second = buf8_drive
    rise, fall, _ = written_capacitance(HD_SAMPLE, BUF, "A")
    rows, passes = compare((rise, fall), second, TOLERANCE_PCT)
    assert passes, rows
    assert not compare((2 * rise, 2 * fall), second, TOLERANCE_PCT)[1]


@pytest.mark.xfail(strict=True, reason="buf_8 A splits by 4.9 %, inside the 10 % bound; listed in signoff/pending")
def test_swap_on_the_widest_split_of_the_built_pins(buf8_drive):
    # buf_8 A has the widest rise and fall split of the pins built so far
    _, second = buf8_drive
    rise, fall, _ = written_capacitance(HD_SAMPLE, BUF, "A")
    assert not compare((fall, rise), second, TOLERANCE_PCT)[1]


def test_failed_drive_measurement_fails(buf8_drive, monkeypatch):
    drive, _ = buf8_drive
    monkeypatch.setattr(drive.job.runner, "run", lambda deck, name, **keywords: "rise3_t1 = 1e-10\n")
    with pytest.raises(CapacitanceError, match="rise: measurement rise3_t2 failed"):
        drive.measure("A")


def test_drive_of_an_input_without_arc_fails(buf8_drive):
    drive, _ = buf8_drive
    with pytest.raises(CapacitanceError, match="no arc from X"):
        drive.render("X")
