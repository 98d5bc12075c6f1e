import dataclasses
import math
import re
from pathlib import Path

import pytest

from buoytrip.paths.chain import library, load_chains
from buoytrip.paths.chain_check import SAME_PATH_PCT, PathResult
from buoytrip.paths.chain_sta import Point
from buoytrip.paths.chain_spice import Environment
from buoytrip.paths.path_spice import (Crossing, PathSpec, PathSpiceError, convert, ramp_for, read, step_for,
                                stub_text)
from buoytrip.paths.spef import spef_totals

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "paths"
CHAINS = {chain.name: chain for chain in load_chains(ROOT / "rings" / "chains.toml")}
VDD = 1.8


def samples(chain):
    found = {}
    for ref in chain.libraries:
        written = library(ref, BUILD)
        found[ref] = dataclasses.replace(written, path=ROOT / "liberty" / written.path.name)
    return found


def environment(name="kit_hdll"):
    chain = CHAINS[name]
    return Environment(f"chain {name}", chain.libraries, samples(chain),
                       [(stage.library, stage.cell) for stage in chain.stages], BUILD)


def spec(tmp_path, ties=None, ramp=None, wires=(), networks=(), parasitics=None):
    """the kit_hdll rise path as chaincheck gives it, its values given here"""
    chain = CHAINS["kit_hdll"]
    crossings = (Crossing("start", "in", "rise", 0.9), Crossing("end", "u4/A", "fall", 0.9))
    return PathSpec(
        "kit_hdll_rise", environment(), {stage.cell: stage.cell for stage in chain.stages},
        ties or {stage.instance: dict(stage.ties) for stage in chain.stages}, wires, (), crossings, 1e-12,
        tmp_path / "rise", ramp or (0.1e-9 / 0.6, 0.1e-9 * 0.75 / 0.6),
        pin_loads=(("out", chain.out_load_ff * 1e-15),), networks=networks, parasitics=parasitics,
    )


def exported():
    """the path before its nets carried wires, every net a short"""
    return (CASES / "kit_hdll_rise.sp").read_text(), (CASES / "kit_hdll_rise.subckt").read_text()


def wired():
    """the path with the RC line of every wired net from the chain's SPEF"""
    return (CASES / "kit_hdll_wired_rise.sp").read_text(), (CASES / "kit_hdll_wired_rise.subckt").read_text()


# stub file

def test_stub_file_holds_no_x_line_and_the_netlists_pin_order():
    chain = CHAINS["kit_hdll"]
    found = environment()
    text = stub_text(found, {stage.cell: stage.cell for stage in chain.stages})
    lines = [line for line in text.splitlines() if line.strip()]
    assert not [line for line in lines if line.lower().startswith("x")]
    assert lines == [
        ".subckt sky130_fd_sc_hdll__inv_1 " + " ".join(found.ports["sky130_fd_sc_hdll__inv_1"]), ".ends",
        ".subckt sky130_fd_sc_hdll__nand2_1 " + " ".join(found.ports["sky130_fd_sc_hdll__nand2_1"]), ".ends",
    ]
    assert text == (CASES / "kit_hdll_stubs.sp").read_text()


def test_renamed_cell_takes_the_plain_netlists_pins():
    text = stub_text(environment(), {"sky130_fd_sc_hdll__inv_1__variant_r70f30": "sky130_fd_sc_hdll__inv_1"})
    assert text.startswith(".subckt sky130_fd_sc_hdll__inv_1__variant_r70f30 A VGND VNB VPB VPWR Y\n.ends")
    with pytest.raises(PathSpiceError, match="no netlist of sky130_fd_sc_hdll__buf_1"):
        stub_text(environment(), {"sky130_fd_sc_hdll__buf_1": "sky130_fd_sc_hdll__buf_1"})


# conversion

def test_converted_deck(tmp_path):
    deck, stop = convert(spec(tmp_path), *exported())
    assert deck.startswith("* Path from in ^ to out ^\n")
    assert "models.sp" not in deck and "rise_1.subckt" not in deck
    found = environment()
    for line in found.setup.deck_lines:
        assert line in deck
    for line in found.include_lines(tmp_path / "rise"):
        assert line in deck
    assert ".print" not in deck and "\n.tran" not in deck

    # OpenSTA's 1.37 ns stop, three times, run two steps past
    assert math.isclose(stop, 3 * 1.37e-9)
    assert "tran 1.000000e-12 4.112000e-09 0 1.000000e-12" in deck

    # 0.1 ns between 20 % and 80 % at derate 0.75 is 125 ps from rail to rail, where OpenSTA writes 166.7 ps
    assert "+1.250000e-10 1.800000e+00" in deck
    assert "1.667e-10" not in deck

    # the shorts of nets without parasitics
    assert "1.000e-04" not in deck
    assert "R1 u1/Y u2/A 1.000e-02" in deck

    # the pin load on port out, the measurements
    assert "cpin1 out 0 2.000000e-14" in deck
    assert "cwire" not in deck
    assert "meas tran start_first when v(in)=9.000000e-01 rise=1" in deck
    assert "meas tran end_last when v(u4/A)=9.000000e-01 fall=last" in deck
    assert "meas tran end_final find v(u4/A) at=4.110000e-09" in deck
    assert deck.rstrip().endswith("echo buoytrip path kit_hdll_rise done\n.endc\n.end")


def test_converted_deck_keeps_the_parasitics(tmp_path):
    text, subckt = wired()
    deck, stop = convert(spec(tmp_path), text, subckt)
    assert math.isclose(stop, 3 * 2.18e-9)

    # n1, n2, n3 and out each carry ten resistors and eleven capacitors, and in is a short
    parasitics = [line for line in text.splitlines() if re.match(r"[RC]\d+ ", line) and not line.endswith(" 1.000e-04")]
    assert len(parasitics) == 4 * 21
    lines = deck.splitlines()
    assert all(line in lines for line in parasitics)
    assert "R1 in u1/A 1.000e-02" in lines

    # n1 is 1 mm of met1
    assert sum(float(line.split()[3]) for line in parasitics if line.startswith("R") and "n1:" in line) == pytest.approx(
        0.125 / 0.14 * 1000.0, rel=1e-3)
    assert "cpin1 out 0 2.000000e-14" in lines
    assert "cwire" not in deck


@pytest.mark.parametrize("node", ["u1/Y", "n2:5", "u4/A", "out"])
def test_lumped_wire_on_a_net_with_parasitics_fails(tmp_path, node):
    with pytest.raises(PathSpiceError, match=f"{node} already carry their net's parasitics"):
        convert(spec(tmp_path, wires=((node, 5e-15),)), *wired())


def test_lumped_wire_on_a_net_without_parasitics(tmp_path):
    deck, _ = convert(spec(tmp_path, wires=(("u1/A", 5e-15),)), *wired())
    assert "cwire1 u1/A 0 5.000000e-15" in deck
    deck, _ = convert(spec(tmp_path, wires=(("u1/Y", 10e-15), ("u4/Y", 20e-15))), *exported())
    assert "cwire1 u1/Y 0 1.000000e-14" in deck
    assert "cwire2 u4/Y 0 2.000000e-14" in deck


def test_networks_are_written_in_order(tmp_path):
    network = (("R", "out", "sink", 50.0), ("C", "out", None, 1e-15), ("C", "sink", None, 2e-15))
    deck, _ = convert(spec(tmp_path, networks=network), *wired())
    lines = deck.splitlines()
    assert lines[lines.index("rnet1 out sink 5.000000e+01"):][:3] == [
        "rnet1 out sink 5.000000e+01", "cnet2 out 0 1.000000e-15", "cnet3 sink 0 2.000000e-15"]


def test_side_input_must_be_the_netlists_tie(tmp_path):
    text, subckt = exported()
    with pytest.raises(PathSpiceError, match="holds u2/B at 0.0 V, the netlist ties it to 1"):
        convert(spec(tmp_path), text.replace("v1 u2/B 0 1.800", "v1 u2/B 0 0.000"), subckt)
    ties = {stage.instance: dict(stage.ties) for stage in CHAINS["kit_hdll"].stages}
    ties["u2"] = {"B": 0}
    with pytest.raises(PathSpiceError, match="u2/B"):
        convert(spec(tmp_path, ties=ties), text, subckt)


def test_stub_in_another_pin_order_fails(tmp_path):
    text, subckt = exported()
    swapped = subckt.replace(".subckt sky130_fd_sc_hdll__nand2_1 A B ", ".subckt sky130_fd_sc_hdll__nand2_1 B A ")
    assert swapped != subckt
    with pytest.raises(PathSpiceError, match="pin order"):
        convert(spec(tmp_path), text, swapped)
    with pytest.raises(PathSpiceError, match="not a stub"):
        convert(spec(tmp_path), text, subckt.replace(".ends", "xbody A Y foo", 1))


def test_ramp_other_than_the_slew_over_the_span_fails(tmp_path):
    with pytest.raises(PathSpiceError, match="ramps the input in 1.667e-10 s, not 3.333e-10 s"):
        convert(spec(tmp_path, ramp=(0.2e-9 / 0.6, 0.15e-9 / 0.6)), *exported())


def test_garbled_exported_decks_fail(tmp_path):
    text, subckt = exported()
    with pytest.raises(PathSpiceError, match="unparsed input source line"):
        convert(spec(tmp_path), text.replace("+1.667e-10 1.800e+00", "+1.667e-10 high"), subckt)
    with pytest.raises(PathSpiceError, match="two includes or its .tran"):
        convert(spec(tmp_path), text.replace(".tran 1e-13 1.37e-09\n", ""), subckt)
    with pytest.raises(PathSpiceError, match="unparsed '.tran 1e-13 1.37e-x9'"):
        convert(spec(tmp_path), text.replace(".tran 1e-13 1.37e-09", ".tran 1e-13 1.37e-x9"), subckt)
    with pytest.raises(PathSpiceError, match="unparsed source"):
        convert(spec(tmp_path), text.replace("v1 u2/B 0 1.800", "v1 u2/B 0 1.8v0"), subckt)
    with pytest.raises(PathSpiceError, match="path line"):
        convert(spec(tmp_path), text.replace("* Path from", "* Paths from"), subckt)
    with pytest.raises(PathSpiceError, match="2 input sources"):
        convert(spec(tmp_path), text.replace("*****************\n* Stage instances",
                                             "v1 in2 0 pwl(\n+0 0\n+)\n*****************\n* Stage instances"), subckt)


# log

def log(values, done=True):
    lines = [f"{name} = {value}" for name, value in values.items()]
    if done:
        lines.append("buoytrip path kit_hdll_rise done")
    return "\n".join(lines) + "\n"


def good():
    return {"start_first": 1.0e-10, "start_last": 1.0e-10, "start_final": 1.8,
            "end_first": 4.0e-10, "end_last": 4.0e-10, "end_final": 0.0}


def test_log_gives_each_crossing(tmp_path):
    assert read(spec(tmp_path), log(good()), VDD) == {"start": 1.0e-10, "end": 4.0e-10}


@pytest.mark.parametrize("change, message", [
    ({"end_last": 4.1e-10}, "more than once"),
    ({"end_final": 0.02}, "not within 1 %"),
    ({"start_final": 1.78}, "not within 1 %"),
    ({"end_first": "nan"}, "not finite"),
    ({"end_first": "4.0e-10x"}, "not a number"),
])
def test_bad_logs_fail(tmp_path, change, message):
    values = {**good(), **change}
    with pytest.raises(PathSpiceError, match=message):
        read(spec(tmp_path), log(values), VDD)


def test_settle_limit_just_inside_and_just_past(tmp_path):
    assert read(spec(tmp_path), log({**good(), "end_final": 0.0179}), VDD)
    with pytest.raises(PathSpiceError, match="not within 1 %"):
        read(spec(tmp_path), log({**good(), "end_final": 0.0181}), VDD)


def test_missing_duplicate_fault_and_unfinished_logs_fail(tmp_path):
    values = good()
    del values["end_last"]
    with pytest.raises(PathSpiceError, match="no end_last"):
        read(spec(tmp_path), log(values), VDD)
    with pytest.raises(PathSpiceError, match="twice"):
        read(spec(tmp_path), log(good()) + "end_first = 4.0e-10\n", VDD)
    with pytest.raises(PathSpiceError, match="does not end its control block"):
        read(spec(tmp_path), log(good(), done=False), VDD)
    with pytest.raises(PathSpiceError, match="ngspice reported"):
        read(spec(tmp_path), "Error: measure end_first out of interval\n" + log(good()), VDD)


# ramp and step by hand

def test_ramp_by_hand():
    hdll = samples(CHAINS["kit_hdll"])["sky130_fd_sc_hdll"].header()
    written, wanted = ramp_for(Point("in", "rise", 0.0, 0.1e-9), hdll)
    assert math.isclose(written, 0.1e-9 / 0.6)
    assert math.isclose(wanted, 0.125e-9)


def test_step_takes_the_fastest_edge_in_either_order():
    hdll = samples(CHAINS["kit_hdll"])["sky130_fd_sc_hdll"].header()
    slow, fast = Point("u1/Y", "rise", 0.0, 90e-12), Point("u2/Y", "fall", 0.0, 30e-12)
    expected = 30e-12 * 0.75 / 0.6 / 20.0
    assert math.isclose(step_for([slow, fast], lambda pin: hdll, 1e-9), expected)
    assert math.isclose(step_for([fast, slow], lambda pin: hdll, 1e-9), expected)
    with pytest.raises(PathSpiceError):
        step_for([Point("u1/Y", "rise", 0.0, 0.0)], lambda pin: hdll, 1e-9)


# the path figure against the write_path_spice deck

def result(predicted_ps, spice_ps):
    return PathResult("kit_hdll", "rise", predicted_ps * 1e-12, predicted_ps * 1e-12, spice_ps * 1e-12, [])


def test_path_spice_limits_just_inside_and_just_past():
    inside = result(109.9, 100.0)
    inside.check_path_spice(100.0e-12)
    assert not inside.misses and inside.passes
    past = result(110.1, 100.0)
    past.check_path_spice(100.0e-12)
    assert len(past.misses) == 1 and "write_path_spice 100.00 ps, +10.10 %" in past.misses[0] and not past.passes
    low = result(89.9, 100.0)
    low.check_path_spice(100.0e-12)
    assert len(low.misses) == 1 and "-10.10 %" in low.misses[0] and not low.passes


def test_the_two_decks_must_agree_in_both_orders():
    for spice_ps, path_ps in ((100.0, 100.0 + SAME_PATH_PCT - 0.01), (100.0 + SAME_PATH_PCT - 0.01, 100.0)):
        inside = result(100.0, spice_ps)
        inside.check_path_spice(path_ps * 1e-12)
        assert not inside.apart and inside.passes
    for spice_ps, path_ps in ((100.0, 101.01), (101.03, 100.0)):
        apart = result(100.0, spice_ps)
        apart.check_path_spice(path_ps * 1e-12)
        assert len(apart.apart) == 1 and "apart" in apart.apart[0] and not apart.passes


def test_path_spice_delay_that_is_not_a_positive_number_fails():
    from buoytrip.paths.chain_check import ChainCheckError
    for value in (0.0, -1e-12, math.nan, "100"):
        with pytest.raises(ChainCheckError):
            result(100.0, 100.0).check_path_spice(value)


def test_exported_parasitics_must_be_the_spefs(tmp_path):
    chain = CHAINS["kit_hdll"]
    totals = spef_totals(chain.spef())
    convert(spec(tmp_path, parasitics=totals), *wired())

    # one section of 50 um on n2 with twice its resistance, just past four digits, a net left out
    text, subckt = wired()
    doubled = text.replace("R2 n2:1 n2:2 4.464e+00", "R2 n2:1 n2:2 8.928e+00")
    with pytest.raises(PathSpiceError, match=r"net n2 has 49\.1\d* ohm of resistance where the SPEF has 44\.6\d* ohm"):
        convert(spec(tmp_path, parasitics=totals), doubled, subckt)
    nudged = text.replace("C1 n1:1 0 8.474e-15", "C1 n1:1 0 8.574e-15")
    with pytest.raises(PathSpiceError, match="net n1 has .* fF of capacitance"):
        convert(spec(tmp_path, parasitics=totals), nudged, subckt)
    rounded = text.replace("C1 n1:1 0 8.474e-15", "C1 n1:1 0 8.479e-15")
    convert(spec(tmp_path, parasitics=totals), rounded, subckt)
    with pytest.raises(PathSpiceError, match="net n3 carries a wire in the deck and none in the SPEF"):
        convert(spec(tmp_path, parasitics={net: value for net, value in totals.items() if net != "n3"}), text, subckt)
