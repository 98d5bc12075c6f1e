import io
from pathlib import Path

import pytest

from buoytrip.capacitance import (
    EFFECTIVE_FACTOR,
    TOLERANCE_PCT,
    CapacitanceError,
    CurrentDrive,
    EffectiveLoad,
    compare,
    effective_check,
    effective_value,
    within_factor,
    written_capacitance,
)
from buoytrip.libparse import LibertyError

ROOT = Path(__file__).resolve().parent.parent
HD_SAMPLE = ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib"
SG13G2_SAMPLE = ROOT / "liberty" / "buoytrip_sg13g2_stdcell__typ_1p20V_25C.lib"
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


@pytest.fixture(scope="module")
def a21oi_drive(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance_a21oi")
    drive = CurrentDrive("sky130_fd_sc_hd", "tt_025C_1v80", "a21oi_2", folder / "build", folder / "cache", log=io.StringIO())
    return drive.measure("B1")


def test_swap_on_the_widest_split_of_the_built_pins(a21oi_drive):
    # a21oi_2 B1 has the widest rise and fall split of the built pins, 15.6 %, short of twice the bound
    rise, fall, _ = written_capacitance(HD_SAMPLE, "sky130_fd_sc_hd__a21oi_2", "B1")
    assert (rise - fall) / fall > 1.5 * TOLERANCE_PCT / 100
    assert compare((rise, fall), a21oi_drive, TOLERANCE_PCT)[1]
    rows, passes = compare((fall, rise), a21oi_drive, TOLERANCE_PCT)
    assert not passes
    assert [row.passes(TOLERANCE_PCT) for row in rows] == [False, False]


def test_failed_drive_measurement_fails(buf8_drive, monkeypatch):
    drive, _ = buf8_drive
    monkeypatch.setattr(drive.job.runner, "run", lambda deck, name, **keywords: "rise3_t1 = 1e-10\n")
    with pytest.raises(CapacitanceError, match="rise: measurement rise3_t2 failed"):
        drive.measure("A")


def test_drive_of_an_input_without_arc_fails(buf8_drive):
    drive, _ = buf8_drive
    with pytest.raises(CapacitanceError, match="no arc from X"):
        drive.render("X")


SWEEP = [1.0, 2.0, 3.0, 4.0]
DELAYS = [10.0, 14.0, 20.0, 21.0]


@pytest.mark.parametrize("delay, expected", [(12.0, 1.5), (17.0, 2.5), (20.5, 3.5), (21.0, 4.0), (10.0, 1.0)])
def test_effective_value_between_sweep_points(delay, expected):
    # hand values: linear between the two capacitors around the delay, the last interval included
    assert effective_value(delay, SWEEP, DELAYS) == pytest.approx(expected)


@pytest.mark.parametrize("delay", [9.999, 21.001, None, float("nan")])
def test_effective_value_outside_the_sweep_fails(delay):
    with pytest.raises(CapacitanceError):
        effective_value(delay, SWEEP, DELAYS)


@pytest.mark.parametrize("capacitors, delays", [
    ([1.0, 2.0, 3.0], [10.0, 9.0, 20.0]),
    ([1.0, 3.0, 2.0], [10.0, 14.0, 20.0]),
    ([1.0, 2.0], [10.0]),
    ([1.0], [10.0]),
])
def test_effective_value_needs_a_rising_sweep(capacitors, delays):
    with pytest.raises(CapacitanceError):
        effective_value(12.0, capacitors, delays)


@pytest.mark.parametrize("written, effective, passes", [
    (1.3499, 1.0, True), (1.3501, 1.0, False), (1.0, 1.3499, True), (1.0, 1.3501, False),
])
def test_effective_factor_just_inside_and_just_past(written, effective, passes):
    assert within_factor(written, effective, EFFECTIVE_FACTOR)[1] is passes


@pytest.mark.parametrize("value", [None, "abc", 0.0, -1.0, float("nan")])
def test_effective_factor_garbled_value_fails(value):
    with pytest.raises(CapacitanceError):
        within_factor(value, 1.0, EFFECTIVE_FACTOR)
    with pytest.raises(CapacitanceError):
        within_factor(1.0, value, EFFECTIVE_FACTOR)


class KnownCapacitor(EffectiveLoad):
    # a linear capacitor in place of the pin must come back as itself
    value_f = 2.5e-15

    def load_lines(self, pin):
        return f"cknown node 0 {self.value_f}"


@pytest.fixture(scope="module")
def sg13g2_load(tmp_path_factory):
    folder = tmp_path_factory.mktemp("effective")
    return folder, KnownCapacitor("sg13g2_stdcell", "typ_1p20V_25C", "buf_1", "buf_1", folder / "build", folder / "cache",
                                  log=io.StringIO())


def test_known_capacitor_is_found_again(sg13g2_load):
    _, load = sg13g2_load
    rise, fall = load.measure("A", 0.002)
    assert rise == pytest.approx(0.0025, rel=0.005)
    assert fall == pytest.approx(0.0025, rel=0.005)


def test_sample_buf_1_pin_against_its_effective_load(sg13g2_load):
    folder, _ = sg13g2_load
    cell, driver, rows, passes = effective_check(
        "sg13g2_stdcell", "typ_1p20V_25C", "buf_1", "A", "buf_1", SG13G2_SAMPLE, folder / "build", folder / "cache",
        log=io.StringIO(),
    )
    assert (cell, driver, passes) == ("sg13g2_buf_1", "sg13g2_buf_1", True)
    assert [row[0] for row in rows] == ["rise", "fall"]
    # a doubled pin is past the factor on both edges
    assert not any(within_factor(2 * row[1], row[2], EFFECTIVE_FACTOR)[1] for row in rows)


def test_driver_that_is_not_a_buffer_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="not a buffer"):
        EffectiveLoad("sg13g2_stdcell", "typ_1p20V_25C", "buf_1", "inv_4", tmp_path / "build", tmp_path / "cache",
                      log=io.StringIO())


def test_missing_effective_measurement_fails(sg13g2_load, monkeypatch):
    _, load = sg13g2_load
    monkeypatch.setattr(load.runner, "run", lambda deck, name, **keywords: "c0_rise = 1e-11\nc0_fall = 1e-11\nc0_high = 1.2\n")
    with pytest.raises(CapacitanceError, match="measurement c0_low failed"):
        load.delays("A", [], "pin")


def test_unsettled_effective_run_fails(sg13g2_load, monkeypatch):
    _, load = sg13g2_load
    monkeypatch.setattr(load.runner, "run",
                        lambda deck, name, **keywords: "c0_rise = 1e-11\nc0_fall = 1e-11\nc0_high = 1.1\nc0_low = 0\n")
    with pytest.raises(CapacitanceError, match="does not settle"):
        load.delays("A", [], "pin")
