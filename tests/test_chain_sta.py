import os
from dataclasses import replace
from pathlib import Path

import pytest

from buoytrip.paths.chain import library, load_chains, verilog
from buoytrip.paths.chain_sta import ChainStaError, chain_timing, parse_dcalc, parse_report, time_chain
from buoytrip.paths.extension import crossing, load_slew, net_term, opensta_term

ROOT = Path(__file__).resolve().parent.parent
CHAINS = ROOT / "rings" / "chains.toml"
PS = 1e-12
NEAR_S = 0.01 * PS

REPORT = """\
units time 9.999999717e-10 capacitance 9.999999960e-13 digits 6
point rise in rise 0.000000000e+00 9.999999440e-11
point rise u1/A rise 0.000000000e+00 9.999999440e-11
point rise u1/Y fall 1.836208130e-10 1.814404876e-10
point rise u2/A fall 1.231406366e-10 1.360803692e-10
point rise u2/Y rise 2.446768343e-10 1.335824229e-10
point rise u3/A rise 2.892043272e-10 1.781099018e-10
end rise
point fall in fall 0.000000000e+00 9.999999440e-11
point fall u1/A fall 0.000000000e+00 9.999999440e-11
point fall u1/Y rise 3.518290936e-10 3.945044569e-10
point fall u2/A rise 2.203276034e-10 2.958783496e-10
point fall u2/Y fall 3.132840098e-10 1.023079052e-10
point fall u3/A fall 3.473866472e-10 1.364105495e-10
end fall
dcalc dcalc.rpt
"""

U1_GROUP = """\
Library: buoytrip_sky130_fd_sc_hdll__tt_025C_1v80__variant_r70f30
Cell: sky130_fd_sc_hdll__inv_1
Arc sense: negative_unate
A ^ -> Y v
Delay = {rise_delay}
Slew = 0.181440
A v -> Y ^
Delay = 0.351829
Slew = 0.394504
"""

DCALC = """\
net in u1/A
edge positive_unate 0 -
stage u1/A u1/Y
edge negative_unate 0 -
{u1}net u1/Y u2/A
edge positive_unate 0 -
stage u2/A u2/Y
edge negative_unate 0 -
Library: buoytrip_sky130_fd_sc_hd__tt_025C_1v80__variant_r30f70
Cell: sky130_fd_sc_hd__inv_1
Arc sense: negative_unate
A ^ -> Y v
Delay = 0.092956
Slew = 0.102308
A v -> Y ^
Delay = 0.121536
Slew = 0.133582
net u2/Y u3/A
edge positive_unate 0 -
"""


def chain_named(name):
    chain, = [chain for chain in load_chains(CHAINS) if chain.name == name]
    return chain


def samples(chain):
    return {ref: library(ref, ROOT) for ref in chain.libraries}


def dcalc_text(rise_delay="0.183621"):
    return DCALC.format(u1=U1_GROUP.format(rise_delay=rise_delay))


def run(chain, folder, libraries=None):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{chain.name}.v"
    netlist.write_text(verilog(chain, CHAINS.name))
    return time_chain(chain, libraries or samples(chain), netlist, folder / "run")


def lumped(chain):
    """the chain with no wire, its nets loaded by pin capacitance alone"""
    return replace(chain, stages=tuple(replace(stage, wire=None) for stage in chain.stages))


@pytest.fixture(scope="module")
def hdll_hd(tmp_path_factory):
    chain = lumped(chain_named("variant_hdll_hd"))
    return run(chain, tmp_path_factory.mktemp("variant_hdll_hd"))


@pytest.fixture(scope="module")
def hdll_hd_wired(tmp_path_factory):
    chain = chain_named("variant_hdll_hd")
    return run(chain, tmp_path_factory.mktemp("variant_hdll_hd_wired"))


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    chain = chain_named("kit_hd_hdll")
    return run(chain, tmp_path_factory.mktemp("kit_hd_hdll"))


# parsing

def test_report_parses():
    chain = chain_named("variant_hdll_hd")
    timing = chain_timing(chain, samples(chain), REPORT, dcalc_text())
    assert timing.net_delay("rise", "n1") == pytest.approx((1.231406366e-10 - 1.836208130e-10), abs=1e-20)
    assert timing.stage_delay("fall", "u2") == pytest.approx(3.132840098e-10 - 2.203276034e-10, abs=1e-20)
    assert timing.load_arrival("fall") == 3.473866472e-10
    assert timing.driver_slew("rise", "n1") == 1.814404876e-10
    assert timing.load_slew("rise", "n1") == 1.360803692e-10


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("point rise u2/A fall 1.231406366e-10", "point rise u2/A fall 1.23140636xe-10", "unparsed"),
        ("point fall u2/Y fall ", "point fall u2/Y ", "unparsed"),
        ("point fall u2/A rise 2.203276034e-10 2.958783496e-10\n", "", "no pin u2/A"),
        ("end fall\n", "", "no complete fall path"),
        ("dcalc dcalc.rpt\n", "Warning: chain.v line 4, module sky130_fd_sc_hd__inv_1 not found.\ndcalc dcalc.rpt\n",
         "Warning"),
        ("point rise u2/Y rise", "point rise u2/Y fall", "net n2 turns a fall edge into rise"),
    ],
)
def test_bad_report_fails(old, new, message):
    chain = chain_named("variant_hdll_hd")
    assert REPORT.count(old) == 1
    with pytest.raises(ChainStaError, match=message):
        chain_timing(chain, samples(chain), REPORT.replace(old, new), dcalc_text())


def test_dcalc_delay_one_digit_off_fails():
    # the path gives 183.6208 ps, so 0.183621 ns is inside the printed rounding and 0.183622 is past it
    chain = chain_named("variant_hdll_hd")
    chain_timing(chain, samples(chain), REPORT, dcalc_text("0.183621"))
    with pytest.raises(ChainStaError, match="report_dcalc 183.622"):
        chain_timing(chain, samples(chain), REPORT, dcalc_text("0.183622"))


@pytest.mark.parametrize("first_disabled, passes", [("0", True), ("1", False)])
def test_dcalc_takes_the_enabled_group(first_disabled, passes):
    chain = chain_named("variant_hdll_hd")
    doubled = U1_GROUP.format(rise_delay="0.183621") + U1_GROUP.format(rise_delay="0.367242")
    second_disabled = "1" if first_disabled == "0" else "0"
    edges = f"edge negative_unate {first_disabled} B\nedge negative_unate {second_disabled} !B\n"
    text = DCALC.format(u1=doubled).replace("stage u1/A u1/Y\nedge negative_unate 0 -\n", f"stage u1/A u1/Y\n{edges}")
    if passes:
        chain_timing(chain, samples(chain), REPORT, text)
    else:
        with pytest.raises(ChainStaError, match="report_dcalc 367.242"):
            chain_timing(chain, samples(chain), REPORT, text)


def test_dcalc_groups_must_match_edges():
    text = dcalc_text().replace("stage u1/A u1/Y\nedge negative_unate 0 -\n",
                                "stage u1/A u1/Y\nedge negative_unate 0 -\nedge negative_unate 1 B\n")
    with pytest.raises(ChainStaError, match="2 graph edges but 1 reported groups"):
        parse_dcalc(text)


def test_net_report_is_not_read():
    text = dcalc_text().replace("net u1/Y u2/A\nedge positive_unate 0 -\n",
                                "net u1/Y u2/A\nedge positive_unate 0 -\nWire delay = 0.1\n")
    with pytest.raises(ChainStaError, match="net report"):
        parse_dcalc(text)


def test_report_needs_units():
    with pytest.raises(ChainStaError, match="no units"):
        parse_report(REPORT.split("\n", 1)[1])


# the run around sta

def fake_sta(tmp_path, body):
    script = tmp_path / "fake_sta"
    script.write_text(f"#!/bin/sh\n{body}\n")
    os.chmod(script, 0o755)
    return str(script)


@pytest.mark.parametrize(
    "body, timeout, message",
    [
        ("exit 1", 30, "exited with status 1"),
        ("echo 'end rise' >&2", 30, "wrote to stderr"),
        ("sleep 5", 0.3, "did not finish"),
    ],
)
def test_failing_sta_fails(tmp_path, body, timeout, message):
    chain = chain_named("variant_hdll_hd")
    netlist = tmp_path / "chain.v"
    netlist.write_text(verilog(chain, CHAINS.name))
    with pytest.raises(ChainStaError, match=message):
        time_chain(chain, samples(chain), netlist, tmp_path / "run", sta=fake_sta(tmp_path, body), timeout=timeout)


def test_missing_library_fails(tmp_path):
    chain = chain_named("variant_hdll_hd")
    netlist = tmp_path / "chain.v"
    netlist.write_text(verilog(chain, CHAINS.name))
    libraries = samples(chain)
    ref = chain.libraries[1]
    libraries[ref] = replace(libraries[ref], path=tmp_path / "missing.lib")
    with pytest.raises(ChainStaError, match="missing"):
        time_chain(chain, libraries, netlist, tmp_path / "run")


# OpenSTA on the sample libraries

def test_terms_at_equal_trip_points_are_zero(hdll_hd):
    for start in ("rise", "fall"):
        assert hdll_hd.net_delay(start, "in") == 0.0


# 1 mm of met1 from hd inv_1 into hdll inv_1 A (2.258 fF in the sample library): 0.893 ohm/um and
# 84.7 aF/um give 893 ohm x (42.35 + 2.258) fF = 39.83 ps by hand
ELMORE_1MM_S = 892.857 * (42.35 + 2.258) * 1e-15


def test_wire_delay_of_1mm_against_elmore_by_hand(kit):
    for start in ("rise", "fall"):
        assert kit.net_delay(start, "in") == 0.0
        # equal trip points, so OpenSTA's net delay is its wire delay alone
        assert kit.net_delay(start, "n1") == pytest.approx(ELMORE_1MM_S, rel=0.1)
        assert 0.0 < kit.net_delay(start, "n2") < 0.01 * ELMORE_1MM_S
        # the wire slows the edge towards the load pin
        assert kit.load_slew(start, "n1") > kit.driver_slew(start, "n1")


def test_wired_term_comes_from_the_load_slew(hdll_hd_wired):
    # hd r30f70 into hdll r70f30 across the 1 mm of n2: what is left after OpenSTA's term at the load pin's
    # slew is the wire delay, near the same Elmore figure with the hdll variant's 2.258 fF pin
    elmore = 892.857 * (42.35 + 2.258) * 1e-15
    for start in ("rise", "fall"):
        edge = hdll_hd_wired.net_edge(start, "n2")
        # hd r30f70: 30 % rising over 10 to 90 %, 70 % falling over 30 to 70 %; hdll r70f30 at 40 and 60 % over
        # 20 to 80 % with a derate of 0.75
        share, span = ((40 - 30) / 80, 80) if edge == "rise" else ((70 - 60) / 40, 40)
        slew = hdll_hd_wired.load_slew(start, "n2") * span / (60 / 0.75)
        wire = hdll_hd_wired.net_delay(start, "n2") - share * slew
        assert wire == pytest.approx(elmore, rel=0.1)
        assert share * slew > 0.5 * elmore


def test_n1_term_is_thresholdadjust(hdll_hd):
    # hdll r70f30 (out 70 % rising, 30 % falling, 20 to 80 %) into hd r30f70 (in 50 % rising, 45 % falling):
    # OpenSTA takes S in hdll units, without the derate of 0.75
    falling = hdll_hd.driver_slew("rise", "n1")
    rising = hdll_hd.driver_slew("fall", "n1")
    assert hdll_hd.net_edge("rise", "n1") == "fall"
    assert hdll_hd.net_delay("rise", "n1") == pytest.approx((30 - 45) / 60 * falling, abs=NEAR_S)
    assert hdll_hd.net_delay("fall", "n1") == pytest.approx((50 - 70) / 60 * rising, abs=NEAR_S)
    assert hdll_hd.net_delay("fall", "n1") == pytest.approx(-14.5825 * PS, abs=0.001 * PS)

    # hd variant slews are the 30 to 70 % time on a falling edge, hdll ones the 20 to 80 % time over 0.75
    assert hdll_hd.load_slew("rise", "n1") == pytest.approx(falling * 0.75 * 40 / (60 * 1.0), abs=NEAR_S)


def test_opensta_nets_match_the_extension(hdll_hd):
    chain = chain_named("variant_hdll_hd")
    libraries = samples(chain)
    for start in ("rise", "fall"):
        for net, driver, load in chain.nets()[1:]:
            driver_header = libraries[chain.stages[driver].library].header()
            load_header = libraries[chain.stages[load].library].header()
            slew = hdll_hd.driver_slew(start, net) / driver_header.time_scale
            cross = crossing(driver_header, load_header, hdll_hd.net_edge(start, net))
            assert hdll_hd.net_delay(start, net) == pytest.approx(opensta_term(cross, slew), abs=NEAR_S)
            assert hdll_hd.load_slew(start, net) == pytest.approx(load_slew(cross, slew) * load_header.time_scale, abs=NEAR_S)
            if net == "n1":
                term = net_term(driver_header, load_header, hdll_hd.net_edge(start, net), slew)
                assert term.term_s - hdll_hd.net_delay(start, net) == pytest.approx(-0.25 * hdll_hd.net_delay(start, net),
                                                                                   abs=NEAR_S)


def test_other_read_order_moves_the_port(tmp_path, hdll_hd):
    # hd r30f70 read first gives port `in` its output trip points (30 % rising over 10 to 90 %, 70 % falling
    # over 30 to 70 %), so the port net into hdll at 40 % and 60 % gains (40 - 30) / 80 x 100 ps rising and
    # (70 - 60) / 40 x 100 ps falling, and no error is raised
    chain = chain_named("variant_hdll_hd")
    other = replace(chain, libraries=chain.libraries[::-1])
    timing = run(other, tmp_path, samples(chain))
    for start, term, span in (("rise", (40 - 30) / 80, 80), ("fall", (70 - 60) / 40, 40)):
        assert timing.net_delay(start, "in") == pytest.approx(term * 100 * PS, abs=NEAR_S)
        assert timing.load_slew(start, "in") == pytest.approx(100 * PS * 1.0 * 60 / (span * 0.75), abs=NEAR_S)
        assert abs(timing.load_arrival(start) - hdll_hd.load_arrival(start)) > 10 * PS

@pytest.mark.parametrize(
    "old, new",
    [
        ("*I u2:A I", "*I u9:A I"),
        ("*D_NET n1 ", "*D_NET n9 "),
    ],
)
def test_spef_that_opensta_warns_about_fails(tmp_path, monkeypatch, old, new):
    from buoytrip.paths.chain import Chain

    chain = chain_named("kit_hd_hdll")
    text = chain.spef()
    assert text.count(old) == 1
    monkeypatch.setattr(Chain, "spef", lambda self: text.replace(old, new))
    with pytest.raises(ChainStaError, match="Warning"):
        run(chain, tmp_path)
