import dataclasses
from pathlib import Path

import pytest

from buoytrip.paths.chain_check import (ChainCheckError, Net, check_net, check_path, listed_findings, pending_prefix,
                                        write_reports)
from buoytrip.paths.extension import ExtensionError
from buoytrip.liberty.header import read_header, read_kit_header

ROOT = Path(__file__).resolve().parent.parent
HEADERS = ROOT / "tests" / "cases" / "headers"
PS = 1e-12


@pytest.fixture(scope="module")
def hdll():
    return read_header(HEADERS / "hdll_r70f30.lib")


@pytest.fixture(scope="module")
def hd():
    return read_header(HEADERS / "hd_r30f70.lib")


# a straight edge spends 60 of its 80 points between 10 % and 90 % between 20 % and 80 %
STRAIGHT = 60 / 80


def s2_net(hdll, hd, **changes):
    # review S2 at 400 ps: the project's -100 ps, OpenSTA's -133.33 ps, the slew at the hd variant's
    # 10 and 90 % thresholds 400 x 0.75 x 80 / 60 = 400 ps
    values = dict(
        name="n1", driver="u1/Y", load="u2/A", edge="rise", driver_header=hdll, load_header=hd,
        sta_driver_slew_s=400 * PS, sta_load_slew_s=400 * PS, sta_delay_s=-400 / 3 * PS,
        spice_delay_s=-95 * PS, spice_wire_s=0.0, spice_driver_slew_s=380 * PS, spice_far_slew_s=380 * PS,
    )
    values.update(changes)
    if "spice_driver_slew_s" in changes and "spice_far_slew_s" not in changes:
        values["spice_far_slew_s"] = changes["spice_driver_slew_s"]
    return Net(**values)


def test_s2_net_by_hand(hdll, hd):
    result = check_net(s2_net(hdll, hd))
    assert result.failures == []
    assert result.project_s == pytest.approx(-100 * PS, abs=1e-18)
    assert result.omitted_s == pytest.approx((1 - 0.75) * (50 - 70) / 60 * 400 * PS, abs=1e-18)
    assert result.spice_term_s == pytest.approx(-20 / 60 * 380 * 0.75 * PS, abs=1e-18)
    assert result.extension_error_s == pytest.approx((-95 + 95) * PS, abs=1e-18)


def test_opensta_term_off_by_more_than_its_rounding_fails(hdll, hd):
    assert check_net(s2_net(hdll, hd, sta_delay_s=(-400 / 3 + 0.009) * PS)).failures == []
    result = check_net(s2_net(hdll, hd, sta_delay_s=(-400 / 3 + 0.011) * PS))
    assert "OpenSTA's term" in result.failures[0]
    # OpenSTA's term with the derate would be the project's own, which is not what it does
    assert check_net(s2_net(hdll, hd, sta_delay_s=-100 * PS)).failures


def test_the_derate_must_bring_the_term_nearer_to_ngspice(hdll, hd):
    # at ngspice's 380 ps the extension gives -95 ps and OpenSTA's form -126.67 ps; the middle is -110.83 ps
    middle = (-95 - 20 / 60 * 380) / 2
    assert check_net(s2_net(hdll, hd, spice_delay_s=(middle + 0.01) * PS)).failures == []
    failures = check_net(s2_net(hdll, hd, spice_delay_s=(middle - 0.01) * PS)).failures
    assert len(failures) == 1 and "does not bring it nearer" in failures[0]
    # a driver with derate 1.0 has one form only, so nothing is compared
    positive = dict(driver_header=hd, load_header=hdll, sta_delay_s=10 / 80 * 400 * PS,
                    sta_load_slew_s=400 * 60 / (80 * 0.75) * PS, spice_delay_s=200 * PS, linear_share=STRAIGHT)
    assert check_net(s2_net(hdll, hd, **positive)).failures == []


def test_load_slew_other_than_the_extension_fails(hdll, hd):
    # on a lumped net OpenSTA's term follows the slew at the load, which must be the driver's converted
    assert check_net(s2_net(hdll, hd, sta_load_slew_s=400.03 * PS, sta_delay_s=-400.03 / 3 * PS)).failures == []
    failures = check_net(s2_net(hdll, hd, sta_load_slew_s=400.05 * PS, sta_delay_s=-400.05 / 3 * PS)).failures
    assert len(failures) == 1 and "slew at the load" in failures[0]


def test_sign_not_reproduced_fails_in_both_orders(hdll, hd):
    assert "another sign" in check_net(s2_net(hdll, hd, spice_delay_s=1 * PS)).failures[0]
    # hd variant rising at 30 % into hdll at 40 % is positive, so a negative measurement fails
    positive = dict(driver_header=hd, load_header=hdll, sta_delay_s=10 / 80 * 400 * PS,
                    sta_load_slew_s=400 * 60 / (80 * 0.75) * PS, linear_share=STRAIGHT)
    assert check_net(s2_net(hdll, hd, spice_delay_s=20 * PS, **positive)).failures == []
    assert "another sign" in check_net(s2_net(hdll, hd, spice_delay_s=-20 * PS, **positive)).failures[0]


def test_equal_trip_points_need_an_exact_zero():
    kit = read_kit_header("sky130_fd_sc_hd", "tt_025C_1v80")
    net = s2_net(kit, kit, sta_delay_s=0.0, sta_load_slew_s=400 * PS, spice_delay_s=0.0)
    assert check_net(net).failures == []
    assert check_net(dataclasses.replace(net, spice_delay_s=1e-18)).failures


def test_path_figure_by_hand(hdll, hd):
    # OpenSTA: 250 ps at the load pin, its term -133.33 ps; the project's is -100 ps
    path = check_path("case", "fall", 250 * PS, 290 * PS, [s2_net(hdll, hd)])
    assert path.predicted_s == pytest.approx((250 + 400 / 3 - 100) * PS, abs=1e-18)
    assert path.error_pct == pytest.approx((283.3333333 - 290) / 290 * 100, abs=1e-5)
    assert path.passes


def test_path_error_just_past_the_bound_fails(hdll, hd):
    predicted = (250 + 400 / 3 - 100) * PS
    inside = check_path("case", "fall", 250 * PS, predicted / 1.0999, [s2_net(hdll, hd)])
    assert inside.passes
    over = check_path("case", "fall", 250 * PS, predicted / 1.1001, [s2_net(hdll, hd)])
    assert not over.passes and "allowed 10 %" in over.misses[0] and over.failures == []
    under = check_path("case", "fall", 250 * PS, predicted / 0.8999, [s2_net(hdll, hd)])
    assert not under.passes


def test_a_path_past_the_bound_must_be_listed_and_a_listed_one_must_miss(hdll, hd):
    predicted = (250 + 400 / 3 - 100) * PS
    over = check_path("case", "fall", 250 * PS, predicted / 1.1001, [s2_net(hdll, hd)])
    inside = check_path("case", "rise", 250 * PS, predicted / 1.0999, [s2_net(hdll, hd)])
    prefix = pending_prefix(False)

    listed, failures = listed_findings([over, inside], {prefix + "case/fall"}, {"case"}, prefix)
    assert len(listed) == 1 and "case/fall" in listed[0] and failures == []

    listed, failures = listed_findings([over, inside], set(), {"case"}, prefix)
    assert listed == [] and len(failures) == 1 and "is not listed" in failures[0]

    listed, failures = listed_findings([over, inside], {prefix + "case/fall", prefix + "case/rise"}, {"case"}, prefix)
    assert len(listed) == 1 and len(failures) == 1 and "case/rise still stands" in failures[0]


def test_decks_apart_are_listed_apart_from_the_bound(hdll, hd):
    predicted = (250 + 400 / 3 - 100) * PS
    spice = predicted / 1.05
    path = check_path("case", "fall", 250 * PS, spice, [s2_net(hdll, hd)])
    path.check_path_spice(spice * 1.0101)
    assert path.misses == [] and len(path.apart) == 1 and not path.passes
    prefix = pending_prefix(False)

    listed, failures = listed_findings([path], {prefix + "decks:case/fall"}, {"case"}, prefix)
    assert len(listed) == 1 and failures == []
    listed, failures = listed_findings([path], {prefix + "case/fall"}, {"case"}, prefix)
    assert listed == [] and len(failures) == 2

    inside = check_path("case", "fall", 250 * PS, spice, [s2_net(hdll, hd)])
    inside.check_path_spice(spice * 0.9901)
    assert inside.passes
    listed, failures = listed_findings([inside], {prefix + "decks:case/fall"}, {"case"}, prefix)
    assert listed == [] and len(failures) == 1


def test_extracted_rows_are_apart_from_plain_ones(hdll, hd):
    predicted = (250 + 400 / 3 - 100) * PS
    over = check_path("case", "fall", 250 * PS, predicted / 1.1001, [s2_net(hdll, hd)])
    listed, failures = listed_findings([over], {pending_prefix(False) + "case/fall"}, {"case"}, pending_prefix(True))
    assert listed == [] and len(failures) == 1


@pytest.mark.parametrize("key", ["nokit/fall", "case/sideways", "case", "case/", "decks:nokit/rise", "other:case/rise"])
def test_a_row_naming_no_chain_path_fails(key):
    prefix = pending_prefix(False)
    listed, failures = listed_findings([], {prefix + key, "spec:next:other"}, {"case"}, prefix)
    assert listed == [] and failures == [f"{prefix}{key} names no chain path of the specification"]


@pytest.mark.parametrize("spice", [float("nan"), 0.0, -1 * PS, None])
def test_missing_or_garbled_ngspice_delay_fails(hdll, hd, spice):
    with pytest.raises(ChainCheckError):
        check_path("case", "rise", 250 * PS, spice, [s2_net(hdll, hd)])


def test_missing_net_figure_fails(hdll, hd):
    with pytest.raises(ChainCheckError, match="sta_delay_s"):
        check_net(s2_net(hdll, hd, sta_delay_s=None))
    with pytest.raises(ChainCheckError, match="no nets"):
        check_path("case", "rise", 250 * PS, 250 * PS, [])


def test_reports(tmp_path, hdll, hd):
    path = check_path("case", "fall", 250 * PS, 290 * PS, [s2_net(hdll, hd)])
    write_reports([path], tmp_path)
    lines = (tmp_path / "nets.csv").read_text().splitlines()
    assert lines[1].startswith("case,fall,n1,u1/Y,u2/A,rise,400.0000,400.0000,-100.0000,-133.3333,-33.3333,0.0000,")
    assert (tmp_path / "paths.csv").read_text().splitlines()[1].startswith("case,fall,250.0000,283.3333,290.0000,-2.299")


def test_share_by_hand(hdll, hd):
    # the hd variant rising 30 % into 40 % over 10..90 %, a share of 0.684: 10 / 60 x 0.684 x 400 ps
    positive = dict(driver_header=hd, load_header=hdll, sta_delay_s=10 / 80 * 400 * PS,
                    sta_load_slew_s=400 * 60 / (80 * 0.75) * PS, spice_delay_s=40 * PS, linear_share=0.684)
    result = check_net(s2_net(hdll, hd, **positive))
    assert result.project_s == pytest.approx(10 / 60 * 0.684 * 400 * PS, abs=1e-18)
    # OpenSTA's term keeps the line through 10 % and 90 %
    assert result.opensta_term_s == pytest.approx(10 / 80 * 400 * PS, abs=1e-18)
    with pytest.raises(ExtensionError, match="20-80 % share"):
        check_net(s2_net(hdll, hd, **dict(positive, linear_share=None)))


def test_one_library_net_takes_the_project_term_and_no_opensta_term(hd):
    # hd variant into itself, rising 30 % into 50 % over 10 to 90 %: (50 - 30) / 80 x 200 ps = +50 ps
    net = s2_net(hd, hd, sta_driver_slew_s=200 * PS, sta_load_slew_s=200 * PS, sta_delay_s=0.0,
                 spice_delay_s=45 * PS, spice_driver_slew_s=200 * PS, same_library=True, linear_share=STRAIGHT)
    result = check_net(net)
    assert result.failures == []
    assert result.project_s == pytest.approx(50 * PS, abs=1e-18)
    assert result.spice_opensta_s == 0.0
    # OpenSTA's thresholdAdjust form here would be a term between two libraries, which OpenSTA never adds
    assert "OpenSTA's term" in check_net(dataclasses.replace(net, sta_delay_s=50 * PS)).failures[0]
    # a measured delay nearer to no term than to the extension fails
    assert "does not bring it nearer" in check_net(dataclasses.replace(net, spice_delay_s=24 * PS)).failures[0]


def test_a_term_at_the_input_port_fails():
    from buoytrip.paths.chain_check import port_failures

    class Timing:
        def __init__(self, delay):
            self.delay = delay

        def net_delay(self, start, net):
            assert net == "in"
            return self.delay

    class Chain:
        name = "case"

        @staticmethod
        def input_net(index):
            return "in"

    assert port_failures(Chain, Timing(0.0), "rise") == []
    assert "+12.5000 ps" in port_failures(Chain, Timing(12.5 * PS), "fall")[0]
    assert port_failures(Chain, Timing(-1e-18), "rise")


# review W6: a resistive net, 40 ps of wire, the edge slowed from 400 ps at the driver to 450 ps at the load.
# hdll r70f30 into hd r30f70 rising: OpenSTA's term (50 - 70) / 60 x 450 = -150 ps, the project's 0.75 of it,
# -112.5 ps; the slew at the hd thresholds is 450 x 0.75 x 80 / 60 = 450 ps

def wired_net(hdll, hd, **changes):
    values = dict(sta_load_slew_s=450 * PS, sta_delay_s=(40 - 150) * PS, spice_delay_s=(38 - 110) * PS,
                  spice_wire_s=38 * PS, spice_far_slew_s=440 * PS, resistance_ohm=893.0)
    values.update(changes)
    return s2_net(hdll, hd, **values)


def test_resistive_net_takes_off_the_term_at_the_load_slew_by_hand(hdll, hd):
    result = check_net(wired_net(hdll, hd))
    assert result.failures == []
    assert result.opensta_term_s == pytest.approx(-150 * PS, abs=1e-18)
    assert result.project_s == pytest.approx(-112.5 * PS, abs=1e-18)
    assert result.wire_s == pytest.approx(40 * PS, abs=1e-18)
    path = check_path("case", "rise", 300 * PS, 330 * PS, [wired_net(hdll, hd)])
    assert path.predicted_s == pytest.approx((300 + 150 - 112.5) * PS, abs=1e-18)

    # taking off the whole net delay would lose the wire, and the driver's slew would give another term
    assert path.predicted_s - (300 + 110 - 112.5) * PS == pytest.approx(40 * PS, abs=1e-18)
    assert abs(path.predicted_s - (300 + 400 / 3 - 100) * PS) > 4 * PS


def test_ngspice_term_is_taken_at_the_load_pin(hdll, hd):
    # ngspice: 38 ps of wire, then -110 ps from 70 % to 50 % at the load pin; the extension at 440 ps gives -110 ps
    result = check_net(wired_net(hdll, hd))
    assert result.net.spice_term_s == pytest.approx(-110 * PS, abs=1e-18)
    assert result.spice_term_s == pytest.approx(-20 / 60 * 440 * 0.75 * PS, abs=1e-18)
    assert result.extension_error_s == pytest.approx(0.0, abs=1e-18)


def test_negative_wire_delay_fails(hdll, hd):
    # ngspice's wire is zero here too, so that only the sign of OpenSTA's fails
    no_wire = dict(spice_wire_s=0.0, spice_delay_s=-110 * PS)
    assert check_net(wired_net(hdll, hd, sta_delay_s=(-150 - 0.009) * PS, **no_wire)).failures == []
    failures = check_net(wired_net(hdll, hd, sta_delay_s=(-150 - 0.011) * PS, **no_wire)).failures
    assert len(failures) == 1 and "wire delay is -0.0110 ps" in failures[0]


def test_load_slew_faster_than_the_driver_across_a_wire_fails(hdll, hd):
    assert check_net(wired_net(hdll, hd, sta_load_slew_s=399.97 * PS, sta_delay_s=(40 - 133.32) * PS)).failures == []
    failures = check_net(wired_net(hdll, hd, sta_load_slew_s=399.9 * PS, sta_delay_s=(40 - 133.3) * PS)).failures
    assert len(failures) == 1 and "faster than the driver's" in failures[0]


def test_negative_resistance_fails(hdll, hd):
    with pytest.raises(ChainCheckError, match="resistance is negative"):
        check_net(wired_net(hdll, hd, resistance_ohm=-1.0))


def test_wire_delay_against_ngspice_just_inside_and_past_in_both_orders(hdll, hd):
    # OpenSTA's wire is 40 ps: ngspice may lie where 40 ps is within 35 % of it plus 0.1 ps
    low, high = (40 - 0.1) / 1.35, (40 + 0.1) / 0.65
    for spice_wire in (low + 0.01, high - 0.01):
        net = wired_net(hdll, hd, spice_wire_s=spice_wire * PS, spice_delay_s=(spice_wire - 110) * PS)
        assert check_net(net).failures == []
    for spice_wire in (low - 0.01, high + 0.01):
        net = wired_net(hdll, hd, spice_wire_s=spice_wire * PS, spice_delay_s=(spice_wire - 110) * PS)
        failures = check_net(net).failures
        assert len(failures) == 1 and "wire delay 40.0000 ps and ngspice's" in failures[0]
