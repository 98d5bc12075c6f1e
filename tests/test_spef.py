import dataclasses
import re
from pathlib import Path

import pytest

from buoytrip.kits import KitError, get_kit
from buoytrip.paths.spef import (SEGMENTS, SpefError, Wire, elmore_s, kit_layer, rc_line, read_layer, same_totals, spef_text,
                                 spef_totals)

CASES = Path(__file__).resolve().parent / "cases" / "spef"


# layers of the technology LEFs

def test_hd_met1_by_hand():
    layer = kit_layer("sky130_fd_sc_hd", "met1")
    assert layer.source.endswith("sky130_fd_sc_hd__nom.tlef")
    assert layer.r_ohm_per_um == pytest.approx(0.893, rel=1e-3)
    assert layer.c_f_per_um == pytest.approx(84.7e-18, rel=1e-3)


def test_hdll_reads_the_hd_file():
    assert kit_layer("sky130_fd_sc_hdll", "met1") == kit_layer("sky130_fd_sc_hd", "met1")


def test_sg13g2_metal1_by_hand():
    layer = kit_layer("sg13g2_stdcell", "Metal1")
    assert layer.r_ohm_per_um == pytest.approx(0.844, rel=1e-3)
    assert layer.c_f_per_um == pytest.approx(68.8e-18, rel=1e-3)


@pytest.mark.parametrize("name, problem", [
    ("no_layer.lef", "not found"),
    ("no_width.lef", "no WIDTH"),
    ("no_rpersq.lef", "no RESISTANCE RPERSQ"),
    ("no_cpersqdist.lef", "no CAPACITANCE CPERSQDIST"),
    ("no_edge.lef", "no EDGECAPACITANCE"),
    ("garbled.lef", "WIDTH '0.l4' is not a number"),
    ("twice.lef", "EDGECAPACITANCE is given twice"),
    ("units.lef", "CAPACITANCE PICOFARADS 1000"),
    ("missing.lef", "no such LEF file"),
])
def test_bad_lef(name, problem):
    path = CASES / name
    with pytest.raises(SpefError, match=f"{re.escape(str(path))}: layer met1: {re.escape(problem)}"):
        read_layer(path, "met1")


def test_kit_without_tech_lef():
    kit = dataclasses.replace(get_kit("sky130_fd_sc_hd"), tech_lef="")
    with pytest.raises(KitError, match="kit sky130_fd_sc_hd has no technology LEF"):
        kit.tech_lef_path()
    with pytest.raises(SpefError, match="layer met1: unknown kit 'nokit'"):
        kit_layer("nokit", "met1")


# distributed line

WIRE = Wire(kit_layer("sky130_fd_sc_hd", "met1"), 200.0)


def line(segments=SEGMENTS):
    return rc_line(WIRE, "u1:Y", "u2:A", lambda number: f"n1:{number}", segments)


def test_rc_line_totals():
    elements = line()
    resistors = [element for element in elements if element[0] == "R"]
    capacitors = [element for element in elements if element[0] == "C"]
    assert len(elements) == 2 * SEGMENTS + 1
    assert elements[:SEGMENTS] == resistors
    assert resistors[0][1] == "u1:Y" and resistors[-1][2] == "u2:A"
    assert [node for _, node, _, _ in capacitors] == ["u1:Y"] + [f"n1:{k}" for k in range(1, SEGMENTS)] + ["u2:A"]
    assert sum(ohms for *_, ohms in resistors) == pytest.approx(WIRE.resistance_ohm, rel=1e-12)
    assert sum(farads for *_, farads in capacitors) == pytest.approx(WIRE.capacitance_f, rel=1e-12)
    assert capacitors[0][3] == capacitors[-1][3] == pytest.approx(capacitors[1][3] / 2.0, rel=1e-12)


@pytest.mark.parametrize("load_f", [0.0, 5e-15])
def test_elmore_of_the_ladder(load_f):
    elements = line()
    capacitance = {node: farads for kind, node, _, farads in elements if kind == "C"}
    capacitance["u2:A"] += load_f
    order = list(capacitance)
    ladder = 0.0
    for kind, _, node_b, ohms in elements:
        if kind == "R":
            ladder += ohms * sum(capacitance[node] for node in order[order.index(node_b):])
    assert ladder == pytest.approx(elmore_s(WIRE, load_f), rel=1e-9)


@pytest.mark.parametrize("wire, segments", [(Wire(WIRE.layer, 0.0), SEGMENTS), (WIRE, 0), (WIRE, 2.0)])
def test_rc_line_refuses(wire, segments):
    with pytest.raises(SpefError):
        rc_line(wire, "a", "b", str, segments)


# SPEF text

PORTS = [("loop_in", "I"), ("loop_out", "O")]
NETS = [("n1", "u1/Y", "u2/A", WIRE), ("loop_out", "u2/Y", "loop_out", Wire(WIRE.layer, 50.0))]


def test_spef_two_nets():
    text = spef_text("ring", PORTS, NETS)
    assert re.search(r"^\*C_UNIT 1 FF$", text, re.M) and re.search(r"^\*R_UNIT 1 OHM$", text, re.M)
    assert re.search(r"^\*PORTS\nloop_in I\nloop_out O$", text, re.M)
    nets = {}
    for block in re.findall(r"^\*D_NET .*?^\*END$", text, re.M | re.S):
        name, total = re.match(r"\*D_NET (\S+) (\S+)", block).groups()
        nets[name] = {
            "total": float(total),
            "conn": re.findall(r"^\*[PI] .*$", block, re.M),
            "cap": sum(float(value) for value in re.findall(r"^\d+ \S+ (\S+)$", block, re.M)),
            "res": re.findall(r"^\d+ (\S+) (\S+) \S+$", block, re.M),
        }
    assert list(nets) == ["n1", "loop_out"]
    assert nets["n1"]["conn"] == ["*I u1:Y O", "*I u2:A I"]
    assert nets["loop_out"]["conn"] == ["*I u2:Y O", "*P loop_out O"]
    for name, _, _, wire in NETS:
        assert nets[name]["total"] == pytest.approx(wire.capacitance_f * 1e15, rel=1e-6)
        assert nets[name]["cap"] == pytest.approx(nets[name]["total"], rel=1e-6)
    assert nets["n1"]["res"][0] == ("u1:Y", "n1:1")
    assert nets["n1"]["res"][-1] == ("n1:9", "u2:A")
    assert nets["loop_out"]["res"][-1] == ("loop_out:9", "loop_out")


@pytest.mark.parametrize("nets, problem", [
    (NETS + NETS[:1], "net n1 is given twice"),
    ([("n2", "u1/Y", "clk", WIRE)], "clk is neither an instance pin nor a port"),
    ([], "no nets"),
])
def test_spef_refuses(nets, problem):
    with pytest.raises(SpefError, match=problem):
        spef_text("ring", PORTS, nets)


def test_spef_totals_read_back():
    totals = spef_totals(spef_text("ring", PORTS, NETS))
    assert list(totals) == ["n1", "loop_out"]
    for name, _, _, wire in NETS:
        assert totals[name][0] == pytest.approx(wire.resistance_ohm, rel=1e-8)
        assert totals[name][1] == pytest.approx(wire.capacitance_f, rel=1e-8)


@pytest.mark.parametrize("old, new, problem", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 PF", "not written in fF and ohm"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM", "not written in fF and ohm"),
    ("1 u1:Y n1:1 ", "1 u1:Y n1:1 x", "net n1: unreadable RES line"),
    ("*D_NET loop_out ", "*D_NET n1 ", "repeated net line"),
])
def test_spef_totals_of_a_garbled_spef_fail(old, new, problem):
    text = spef_text("ring", PORTS, NETS)
    assert text.count(old) == 1
    with pytest.raises(SpefError, match=problem):
        spef_totals(text.replace(old, new))


def test_spef_totals_of_an_unended_net_fail():
    text = spef_text("ring", PORTS, NETS)
    with pytest.raises(SpefError, match="net loop_out has no"):
        spef_totals(text[:text.rindex("*END")])


def test_same_totals_in_both_orders():
    # 0.1 % on either side of the SPEF's value, just inside and just past
    expected = {"n1": (100.0, 10e-15)}
    assert same_totals({"n1": (100.09, 10e-15)}, expected, 1e-3, "case") == []
    assert same_totals({"n1": (99.91, 10e-15)}, expected, 1e-3, "case") == []
    assert "100.11 ohm" in same_totals({"n1": (100.11, 10e-15)}, expected, 1e-3, "case")[0]
    assert "9.989 fF" in same_totals({"n1": (100.0, 9.989e-15)}, expected, 1e-3, "case")[0]
