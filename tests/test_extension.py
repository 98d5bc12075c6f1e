import dataclasses
from pathlib import Path

import pytest

from buoytrip.paths.extension import ExtensionError, crossing, driver_view, extend, in_linear_region, net_term
from buoytrip.liberty.header import HeaderError, read_header, read_kit_header

ROOT = Path(__file__).resolve().parent.parent
HEADERS = ROOT / "tests" / "cases" / "headers"
NS = 1e-9
# a straight edge spends 60 of its 80 points between 10 % and 90 % between 20 % and 80 %
STRAIGHT = 60 / 80


@pytest.fixture(scope="module")
def hdll_variant():
    return read_header(HEADERS / "hdll_r70f30.lib")


@pytest.fixture(scope="module")
def hd_variant():
    return read_header(HEADERS / "hd_r30f70.lib")


@pytest.fixture(scope="module")
def small():
    return read_header(HEADERS / "small.lib")


def test_review_s2_hdll_variant_rising_into_fifty_percent(hdll_variant, hd_variant):
    # derate 0.75, 70 % rising into 50 %: (50 - 70) / 60 x 0.40 x 0.75 = -0.100 ns
    result = net_term(hdll_variant, hd_variant, "rise", 0.40)
    assert result.term_s == pytest.approx(-0.100 * NS, abs=1e-15)
    assert result.opensta_term_s == pytest.approx(-0.4 / 3 * NS, abs=1e-15)
    # OpenSTA's term less the project's is (1 - derate) x (q - p) / (upper - lower) x S on a rising edge
    assert result.opensta_term_s - result.term_s == pytest.approx((1 - 0.75) * (50 - 70) / 60 * 0.40 * NS, abs=1e-15)
    # the hd variant rises between 10 % and 90 % with derate 1.0: 0.40 x 0.75 x 80 / (60 x 1.0)
    assert result.load_slew == pytest.approx(0.40, abs=1e-12)


def test_falling_edge_by_hand(hdll_variant, hd_variant):
    # 30 % falling into 45 %: the load is reached first, (30 - 45) / 60 x 0.25 x 0.75
    result = net_term(hdll_variant, hd_variant, "fall", 0.25)
    assert result.term_s == pytest.approx(-15 / 60 * 0.25 * 0.75 * NS, abs=1e-15)
    assert result.opensta_term_s == pytest.approx(-15 / 60 * 0.25 * NS, abs=1e-15)
    # on a falling edge the difference takes (p - q)
    assert result.opensta_term_s - result.term_s == pytest.approx((1 - 0.75) * (30 - 45) / 60 * 0.25 * NS, abs=1e-15)
    # the hd variant falls between 70 % and 30 %: 0.25 x 0.75 x 40 / (60 x 1.0)
    assert result.load_slew == pytest.approx(0.125, abs=1e-12)


def test_driver_trip_point_first_gives_a_positive_term(hd_variant, hdll_variant):
    # hd variant rises to 30 % before the hdll load's 40 %, over 10 to 90 %: (40 - 30) / 80 x 0.40 x 1.0
    rise = net_term(hd_variant, hdll_variant, "rise", 0.40, STRAIGHT)
    assert rise.term_s == pytest.approx(10 / 80 * 0.40 * NS, abs=1e-15)
    assert rise.term_s == pytest.approx(rise.opensta_term_s, abs=1e-18)
    # derate 1.0 into 0.75: 0.40 x 1.0 x 60 / (80 x 0.75)
    assert rise.load_slew == pytest.approx(0.40, abs=1e-12)
    # falling from 70 % to 60 % over 70 to 30 %: (70 - 60) / 40 x 0.40
    fall = net_term(hd_variant, hdll_variant, "fall", 0.40)
    assert fall.term_s == pytest.approx(10 / 40 * 0.40 * NS, abs=1e-15)
    assert fall.load_slew == pytest.approx(0.40 * 60 / (40 * 0.75), abs=1e-12)


def test_the_two_orders_give_opposite_signs(hd_variant, hdll_variant):
    for edge in ("rise", "fall"):
        forward = net_term(hd_variant, hdll_variant, edge, 0.3, STRAIGHT)
        backward = net_term(hdll_variant, hd_variant, edge, 0.3, STRAIGHT)
        assert forward.term_s > 0.0 > backward.term_s


def test_no_threshold_of_the_variants_mirrors_the_other(hd_variant, hdll_variant):
    # a swap of the driver's output with the load's input trip point, or of the two slew spans,
    # must change every term of the variant pair by at least 5 points of the swing
    for driver, load in ((hd_variant, hdll_variant), (hdll_variant, hd_variant)):
        for edge in ("rise", "fall"):
            right = net_term(driver, load, edge, 0.3, STRAIGHT).term_s
            swapped_points = dataclasses.replace(
                driver, **{f"output_threshold_pct_{edge}": getattr(load, f"input_threshold_pct_{edge}")})
            swapped_load = dataclasses.replace(
                load, **{f"input_threshold_pct_{edge}": getattr(driver, f"output_threshold_pct_{edge}")})
            wrong = net_term(swapped_points, swapped_load, edge, 0.3, STRAIGHT).term_s
            span = getattr(driver, f"slew_upper_threshold_pct_{edge}") - getattr(driver, f"slew_lower_threshold_pct_{edge}")
            assert abs(wrong - right) >= 5 / span * 0.3 * driver.slew_derate_from_library * NS
            load_span = getattr(load, f"slew_upper_threshold_pct_{edge}") - getattr(load, f"slew_lower_threshold_pct_{edge}")
            assert not 0.8 < load_span / span < 1.25


def test_line_through_the_edge_s_own_20_and_80_percent_points_by_hand(hd_variant, hdll_variant):
    # hd variant rising 30 % into 40 % over 10..90 %: an edge that spends 0.684 of its 10-90 time between
    # 20 % and 80 % takes (40 - 30) / 60 x 0.684 x 0.40 ns from one trip point to the other
    rise = net_term(hd_variant, hdll_variant, "rise", 0.40, 0.684)
    assert rise.term_s == pytest.approx(10 / 60 * 0.684 * 0.40 * NS, abs=1e-15)
    # OpenSTA's form keeps the straight line through 10 % and 90 %, and the slew conversion is unchanged
    assert rise.opensta_term_s == pytest.approx(10 / 80 * 0.40 * NS, abs=1e-15)
    assert rise.load_slew == pytest.approx(0.40, abs=1e-12)
    # the falling edge's slew thresholds, 70 % and 30 %, lie inside 20..80 %, so the share plays no part
    assert net_term(hd_variant, hdll_variant, "fall", 0.40, 0.684).term_s == pytest.approx(10 / 40 * 0.40 * NS, abs=1e-15)
    # nor where both slew thresholds are 20 % and 80 % already
    assert net_term(hdll_variant, hd_variant, "rise", 0.40, 0.5).term_s == pytest.approx(-0.100 * NS, abs=1e-15)


@pytest.mark.parametrize("share", [None, 0.0, -0.7, float("nan"), float("inf"), "0.7", True])
def test_linear_region_without_a_share_fails(hd_variant, hdll_variant, share):
    with pytest.raises(ExtensionError, match="20-80 % share"):
        net_term(hd_variant, hdll_variant, "rise", 0.40, share)


def test_linear_region_bounds_just_inside_and_just_past(hd_variant, hdll_variant):
    cross = crossing(hd_variant, hdll_variant, "rise")
    assert in_linear_region(cross)
    for name, value in (("driver_output", 19.999), ("load_input", 80.001)):
        past = dataclasses.replace(cross, **{name: value})
        assert not in_linear_region(past)
        extend(past, 0.40)
    for name, value in (("driver_output", 20.0), ("load_input", 80.0)):
        inside = dataclasses.replace(cross, **{name: value})
        assert in_linear_region(inside)
        with pytest.raises(ExtensionError):
            extend(inside, 0.40)
    # equal trip points give no term and need no share
    level = dataclasses.replace(cross, driver_output=35.0, load_input=35.0)
    assert extend(level, 0.40).term_s == 0.0
    # slew thresholds at 20 % and 80 % exactly, or inside them, keep the straight line through them
    assert not in_linear_region(dataclasses.replace(cross, driver_lower=20.0, driver_upper=80.0))
    assert in_linear_region(dataclasses.replace(cross, driver_lower=20.0, driver_upper=80.001))


def test_equal_trip_points_give_zero_and_convert_the_slew():
    hd = read_kit_header("sky130_fd_sc_hd", "tt_025C_1v80")
    hdll = read_kit_header("sky130_fd_sc_hdll", "tt_025C_1v80")
    for edge in ("rise", "fall"):
        for driver, load in ((hd, hdll), (hdll, hd)):
            result = net_term(driver, load, edge, 0.37)
            assert result.term_s == 0.0
            assert result.opensta_term_s == 0.0
        assert net_term(hd, hdll, edge, 0.3).load_slew == pytest.approx(0.4, abs=1e-12)
        assert net_term(hdll, hd, edge, 0.4).load_slew == pytest.approx(0.3, abs=1e-12)


def test_other_slew_thresholds_and_units(hdll_variant, small):
    # small: ps, derate 0.6, rise 10/90, input 50 %; the driver span is 60 points, the load's 80
    result = net_term(hdll_variant, small, "rise", 0.40)
    assert result.term_s == pytest.approx(-0.100 * NS, abs=1e-15)
    assert result.load_slew == pytest.approx(0.30 * 1000 * 80 / (60 * 0.6), rel=1e-12)
    # small as the driver, falling 55 % into 60 % over 30..70: (55 - 60) / 40 x 200 ps x 0.6
    back = net_term(small, hdll_variant, "fall", 200.0)
    assert back.term_s == pytest.approx(-5 / 40 * 200 * 0.6 * 1e-12, abs=1e-18)
    assert back.load_slew == pytest.approx(200 * 0.6 * 1e-3 * 60 / (40 * 0.75), rel=1e-12)


def test_zero_slew_gives_zero(hdll_variant, hd_variant):
    assert net_term(hdll_variant, hd_variant, "rise", 0.0).term_s == 0.0


@pytest.mark.parametrize("slew", [-1e-6, float("nan"), float("inf"), "0.4", None, True])
def test_bad_slew_fails(hdll_variant, hd_variant, slew):
    with pytest.raises(ExtensionError):
        net_term(hdll_variant, hd_variant, "rise", slew)


def test_unknown_edge_fails(hdll_variant, hd_variant):
    with pytest.raises(ExtensionError):
        net_term(hdll_variant, hd_variant, "both", 0.4)


@pytest.mark.parametrize(
    "field, value",
    [
        ("output_threshold_pct_rise", 100.5),
        ("output_threshold_pct_rise", float("nan")),
        ("output_threshold_pct_rise", "70"),
        ("slew_derate_from_library", 0.0),
        ("slew_derate_from_library", None),
        ("slew_lower_threshold_pct_rise", 80.0),
        ("time_scale", -1e-9),
    ],
)
def test_garbled_driver_value_fails(hdll_variant, hd_variant, field, value):
    broken = dataclasses.replace(hdll_variant, **{field: value})
    with pytest.raises(ExtensionError, match=field.replace("time_scale", "time_scale")):
        net_term(broken, hd_variant, "rise", 0.4)


def test_garbled_load_value_fails(hdll_variant, hd_variant):
    broken = dataclasses.replace(hd_variant, input_threshold_pct_fall=-0.1)
    with pytest.raises(ExtensionError, match="input_threshold_pct_fall"):
        net_term(hdll_variant, broken, "fall", 0.4)


def test_missing_header_value_fails(hdll_variant):
    class Partial:
        source = "partial"
        output_threshold_pct_rise = 50.0

    with pytest.raises(ExtensionError, match="missing"):
        crossing(hdll_variant, Partial(), "rise")
    with pytest.raises(ExtensionError):
        crossing(None, hdll_variant, "rise")
    with pytest.raises(ExtensionError):
        extend("crossing", 0.4)


def test_a_header_without_an_output_trip_point_fails(tmp_path):
    text = (HEADERS / "hdll_r70f30.lib").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text("\n".join(line for line in text.splitlines() if "output_threshold_pct_rise" not in line))
    with pytest.raises(HeaderError, match="output_threshold_pct_rise"):
        read_header(cut)


def test_variant_headers_keep_the_kit_units_conditions_and_derate():
    kits = {
        "hd_r30f70.lib": ("sky130_fd_sc_hd", (50, 45, 30, 70, 10, 30, 90, 70)),
        "hdll_r70f30.lib": ("sky130_fd_sc_hdll", (40, 60, 70, 30, 20, 20, 80, 80)),
    }
    thresholds = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
    for name, (kit, values) in kits.items():
        variant = read_header(HEADERS / name)
        shipped = read_kit_header(kit, "tt_025C_1v80")
        assert tuple(getattr(variant, field) for field in thresholds) == values
        moved = set(thresholds) | {"library", "source", "text_attributes", "voltage_map"}
        for field in dataclasses.fields(variant):
            if field.name not in moved:
                assert getattr(variant, field.name) == getattr(shipped, field.name), field.name
        for supply, volts in variant.voltage_map.items():
            assert shipped.voltage_map[supply] == volts


def test_driver_view_by_hand_in_both_orders(hdll_variant, small):
    # hdll r70f30 (ns, 20-80 %, derate 0.75) into small (ps, 10-90 % rising, derate 0.6): 666.67 ps at the load
    # pin between small's thresholds is 666.67 x 0.6 x 60 / 80 / 0.75 = 400 ps, 0.40 ns in hdll units
    forward = crossing(hdll_variant, small, "rise")
    assert driver_view(forward, 0.30 * 1000 * 80 / (60 * 0.6)) == pytest.approx(0.40, rel=1e-12)
    # small into hdll r70f30 falling (30-70 % into 20-80 %): 200 ps in small's units is 0.16 ns in hdll's
    backward = crossing(small, hdll_variant, "fall")
    assert driver_view(backward, 0.16) == pytest.approx(0.16 * 1000 * 0.75 * 40 / (60 * 0.6), rel=1e-12)
    for cross in (forward, backward):
        assert driver_view(cross, extend(cross, 0.37).load_slew) == pytest.approx(0.37, rel=1e-12)


@pytest.mark.parametrize("slew", [-0.1, float("nan"), None, True])
def test_driver_view_of_a_garbled_slew_fails(hdll_variant, small, slew):
    with pytest.raises(ExtensionError):
        driver_view(crossing(hdll_variant, small, "rise"), slew)
    with pytest.raises(ExtensionError, match="not a crossing"):
        driver_view(None, 0.1)
