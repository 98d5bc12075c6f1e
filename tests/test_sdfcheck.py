import dataclasses
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from buoytrip.paths.chain import Chain, Stage, WireSpec, library, verilog
from buoytrip.liberty.header import read_header
from buoytrip.views.sdf import SdfError
from buoytrip.views.sdf import parse as parse_sdf
from buoytrip.views.sdf_check import ChainResult, SdfCheckError, _terms, check_chain, compare, net_terms, parse_timing
from buoytrip.views.verilog import write_verilog

ROOT = Path(__file__).resolve().parent.parent
HEADERS = ROOT / "tests" / "cases" / "headers"
PS = 1e-12


def result(liberty=500.0, read_sdf=500.0, rounding=0.004, folded=None, icarus_max=500.0, icarus_typ=480.0,
           plain=60.0, resolution=0.001):
    written = (Decimal("0.460000"), Decimal("0.480000"), Decimal("0.500000"))
    return ChainResult(
        "case", "rise", {"max": liberty * PS, "min": 460.0 * PS}, {"max": read_sdf * PS, "min": 460.0 * PS},
        rounding * PS, written, folded or written,
        {"min": 460.0 * PS, "typ": icarus_typ * PS, "max": icarus_max * PS}, plain * PS, resolution * PS, 2, 0.1e-9)


def test_results_within_the_rounding_pass():
    assert not compare(result()).failures
    assert not compare(result(read_sdf=500.0039)).failures
    assert not compare(result(icarus_typ=480.0009)).failures
    assert not compare(result(icarus_max=500.0049)).failures


@pytest.mark.parametrize("read_sdf", [500.0041, 499.9959])
def test_read_sdf_just_past_the_rounding_fails(read_sdf):
    failures = compare(result(read_sdf=read_sdf)).failures
    assert len(failures) == 1 and "OpenSTA after read_sdf" in failures[0]


@pytest.mark.parametrize("icarus_max", [500.0051, 499.9949])
def test_icarus_max_just_past_the_liberty_path_fails(icarus_max):
    failures = compare(result(icarus_max=icarus_max)).failures
    assert len(failures) == 1 and "Icarus at max" in failures[0]


@pytest.mark.parametrize("icarus_typ", [480.0011, 479.9989])
def test_icarus_typ_just_past_the_resolution_fails(icarus_typ):
    failures = compare(result(icarus_typ=icarus_typ)).failures
    assert len(failures) == 1 and "the SDF's typ sum" in failures[0]


def test_icarus_equal_to_the_plain_run_fails():
    failures = compare(result(plain=480.0005)).failures
    assert len(failures) == 1 and "nothing was annotated" in failures[0]


@pytest.mark.parametrize("folded", [
    (Decimal("0.460000"), Decimal("0.480001"), Decimal("0.500000")),
    (Decimal("0.459999"), Decimal("0.480000"), Decimal("0.500000")),
])
def test_fold_that_moves_one_element_fails(folded):
    # a fold of the typ or min element alone leaves OpenSTA's max path where it was
    failures = compare(result(folded=folded, icarus_typ=float(folded[1]) * 1e3)).failures
    assert len(failures) == 1 and "the folded SDF sums to" in failures[0]


def test_hand_calculation_of_the_net_terms():
    kit = read_header(ROOT / "liberty" / "buoytrip_sg13g2_stdcell__typ_1p20V_25C.lib")
    variant = read_header(HEADERS / "sg13g2_r70f30.lib")
    # 70 % rising into 50 %: -(70 - 50) / (80 - 20) x 0.3 ns; 30 % falling into 50 %: -(50 - 30) / 60 x 0.3 ns
    for edge in ("rise", "fall"):
        project, opensta = _terms(variant, kit, edge, (0.3e-9, 0.6e-9), same_library=False)
        assert project == pytest.approx((-0.1e-9, -0.15e-9, -0.2e-9), abs=1e-18)
        assert opensta == pytest.approx(project, abs=1e-18)

    # the hdll variant (derate 0.75) into the hd kit: 0.3 ns at the load pin is 20-80 % in both libraries, so the
    # project's term is -(70 - 50) / 60 x 0.3 ns, and OpenSTA reads the slew as hdll's 0.3 / 0.75 = 0.4 ns
    hd = read_header(ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib")
    hdll = read_header(HEADERS / "hdll_r70f30.lib")
    project, opensta = _terms(hdll, hd, "rise", (0.3e-9, 0.3e-9), same_library=False)
    assert project[2] == pytest.approx(-0.1e-9, abs=1e-18)
    assert opensta[2] == pytest.approx(-0.4e-9 / 3, abs=1e-18)

    # into the hd variant the load pin measures 10-90 % rising and 30-70 % falling: 0.4 ns over 80 % and
    # 0.2 ns over 40 % are both 0.3 ns over 20-80 %; falling, 30 % into 45 % is -(45 - 30) / 60 of it
    hd_variant = read_header(HEADERS / "hd_r30f70.lib")
    project, opensta = _terms(hdll, hd_variant, "rise", (0.4e-9, 0.4e-9), same_library=False)
    assert (project[2], opensta[2]) == pytest.approx((-0.1e-9, -0.4e-9 / 3), abs=1e-18)
    project, opensta = _terms(hdll, hd_variant, "fall", (0.2e-9, 0.2e-9), same_library=False)
    assert (project[2], opensta[2]) == pytest.approx((-0.075e-9, -0.1e-9), abs=1e-18)

    # OpenSTA adds no term between two cells of one library
    _, opensta = _terms(variant, variant, "rise", (0.3e-9, 0.3e-9), same_library=True)
    assert opensta == (0.0, 0.0, 0.0)


# net_terms on a two-stage chain: the sg13g2 variant drives the kit at 0.02 ns and the load pin sees 0.03 ns,
# so OpenSTA's term and the project's are -(70 - 50) / 60 x 0.03 ns = -10 ps on either edge

METAL1 = WireSpec("Metal1", 50.0)
NET_LIBRARIES = {ref: library(ref, ROOT) for ref in ("sg13g2_stdcell", "sg13g2_stdcell:r70f30")}
NET_TIMING = """units time 1.000000000e-09 digits 6
point max rise u1/Y fall 2.000000000e-11 2.000000000e-11 2.000000000e-11
point max rise u2/A fall 2.100000000e-11 3.000000000e-11 3.000000000e-11
point max rise u2/Y rise 4.000000000e-11 3.000000000e-11 3.000000000e-11
point max rise out rise 4.100000000e-11 3.000000000e-11 3.000000000e-11
end max rise
point max fall u1/Y rise 2.000000000e-11 2.000000000e-11 2.000000000e-11
point max fall u2/A rise 2.100000000e-11 3.000000000e-11 3.000000000e-11
point max fall u2/Y fall 4.000000000e-11 3.000000000e-11 3.000000000e-11
point max fall out fall 4.100000000e-11 3.000000000e-11 3.000000000e-11
end max fall
point min rise u1/Y fall 2.000000000e-11 2.000000000e-11 2.000000000e-11
end min rise
point min fall u1/Y rise 2.000000000e-11 2.000000000e-11 2.000000000e-11
end min fall
sdf written /tmp/wired.sdf
"""


def wired_terms(n1="-0.010000", out="0.000000", first_wire=METAL1, load_wire=None, load="sg13g2_stdcell"):
    stages = (
        Stage("u1", "sg13g2_inv_1", "sg13g2_stdcell:r70f30", "A", "Y", (), first_wire),
        Stage("u2", "sg13g2_inv_1", load, "A", "Y", (), load_wire),
    )
    chain = Chain("wired", ("sg13g2_stdcell", "sg13g2_stdcell:r70f30"), 0.1, stages)
    sdf = (f'(DELAYFILE (CELL (CELLTYPE "wired") (INSTANCE) (DELAY (ABSOLUTE\n'
           f"  (INTERCONNECT u1/Y u2/A ({n1}:{n1}:{n1}) ({n1}:{n1}:{n1}))\n"
           f"  (INTERCONNECT u2/Y out ({out}:{out}:{out}) ({out}:{out}:{out}))))))\n")
    return net_terms(chain, NET_LIBRARIES, parse_timing(NET_TIMING, "written"), parse_sdf(sdf), 0.1 * PS, "build")


@pytest.mark.parametrize("n1, resistive, lumped", [
    ("-0.010110", False, False),
    ("-0.010090", True, True),
    ("-0.009910", True, True),
    ("-0.009890", True, False),
])
def test_wire_delay_within_the_rounding(n1, resistive, lumped):
    # a resistive net may add any delay to OpenSTA's term but not lose more than the rounding; a lumped one neither
    for wire, passes in ((METAL1, resistive), (None, lumped)):
        if passes:
            term, = [term for term in wired_terms(n1, first_wire=wire) if term.edge == "fall"]
            assert term.opensta == pytest.approx((-10 * PS,) * 3, abs=1e-18)
            assert term.value == pytest.approx(term.written, abs=1e-18)
        else:
            kind = "resistive" if wire else "lumped"
            with pytest.raises(SdfCheckError, match=rf"a wire delay of [-+]0\.1100 ps on a {kind} net"):
                wired_terms(n1, first_wire=wire)


def test_wired_port_net_keeps_the_written_value():
    terms = [term for term in wired_terms(out="0.000400", load_wire=METAL1) if term.load == "out"]
    assert [term.edge for term in terms] == ["rise", "fall"]
    for term in terms:
        assert term.opensta == term.project == (0.0, 0.0, 0.0)
        assert term.value == term.written == pytest.approx((0.4 * PS,) * 3, abs=1e-18)


def test_opensta_term_at_a_wired_port_fails():
    # a variant load cell drives port out, which takes the trip points of the kit read first
    with pytest.raises(SdfCheckError, match="OpenSTA gives port out a threshold term of -10.0000 ps"):
        wired_terms("0.000000", "-0.010000", load_wire=METAL1, load="sg13g2_stdcell:r70f30")


TIMING = """units time 1.000000000e-09 digits 6
point max rise in rise 0.000000000e+00 1.000000000e-10 1.000000000e-10
point max rise u1/A rise 0.000000000e+00 1.000000000e-10 1.000000000e-10
point max rise u1/Y fall 5.000000000e-11 4.000000000e-11 3.000000000e-11
end max rise
point max fall in fall 0.000000000e+00 1.000000000e-10 1.000000000e-10
point max fall u1/A fall 0.000000000e+00 1.000000000e-10 1.000000000e-10
point max fall u1/Y rise 6.000000000e-11 4.000000000e-11 3.000000000e-11
end max fall
point min rise in rise 0.000000000e+00 1.000000000e-10 1.000000000e-10
point min rise u1/Y fall 4.000000000e-11 4.000000000e-11 3.000000000e-11
end min rise
point min fall in fall 0.000000000e+00 1.000000000e-10 1.000000000e-10
point min fall u1/Y rise 5.000000000e-11 4.000000000e-11 3.000000000e-11
end min fall
sdf written /tmp/case.sdf
"""


def test_timing_is_read():
    timing = parse_timing(TIMING, "written")
    assert timing.point("fall", "u1/Y").arrival_s == 6e-11
    assert timing.point("fall", "u1/Y", "min").arrival_s == 5e-11
    assert timing.point("rise", "u1/Y").slew_min_s == 3e-11
    assert timing.sdf == "/tmp/case.sdf"


@pytest.mark.parametrize("change", [
    ("end max fall\n", ""),
    ("end min rise\n", ""),
    ("sdf written /tmp/case.sdf\n", ""),
    ("end max rise\n", "end max rise\nWarning: sdf.tcl line 1, unknown pin.\n"),
    ("6.000000000e-11", "6.0000000x0e-11"),
    ("units time 1.000000000e-09 digits 6\n", ""),
])
def test_garbled_timing_fails(change):
    with pytest.raises(SdfCheckError):
        parse_timing(TIMING.replace(*change), "written")


def test_read_mode_needs_the_read_line():
    with pytest.raises(SdfCheckError, match="sta printed: 'sdf written"):
        parse_timing(TIMING, "read")
    with pytest.raises(SdfCheckError, match="did not report the SDF read"):
        parse_timing(TIMING.replace("sdf written /tmp/case.sdf\n", ""), "read")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """the committed samples and their models, as make models writes them"""
    if shutil.which("sta") is None or shutil.which("iverilog") is None:
        pytest.fail("sta and iverilog must be on PATH")
    build = tmp_path_factory.mktemp("build")
    (build / "liberty").mkdir()
    (build / "verilog").mkdir()
    # the hd variant's inv_1 rises over 10 to 90 %, so its terms take its measured 20-80 % share
    shutil.copytree(ROOT / "tests" / "cases" / "measurements", build / "cells")
    for sample in (ROOT / "liberty").glob("*.lib"):
        shutil.copy(sample, build / "liberty")
        write_verilog(sample, build / "verilog" / f"{sample.stem}.v")
    return build


def port_chain(build, tmp_path, wire=WireSpec("met1", 10.0)):
    """an hdll variant stage (70 % rising, derate 0.75) drives port out, which takes the hd variant's trip points"""
    stages = (
        Stage("u1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd:r30f70", "A", "Y", (), WireSpec("met1", 10.0)),
        Stage("u2", "sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll:r70f30", "A", "Y", (), wire),
    )
    chain = Chain("port_term", ("sky130_fd_sc_hd:r30f70", "sky130_fd_sc_hdll:r70f30"), 0.1, stages)
    netlist = tmp_path / "port_term.v"
    netlist.write_text(verilog(chain, "tests/test_sdfcheck.py"))
    return chain, {ref: library(ref, build) for ref in chain.libraries}, netlist


@pytest.mark.parametrize("wire, error, message", [
    (None, SdfError, "at output port out, which no net has"),
    (WireSpec("met1", 10.0), SdfCheckError, r"OpenSTA gives port out a threshold term of -\d"),
])
def test_term_at_an_output_port_is_an_error(build, tmp_path, wire, error, message):
    chain, libraries, netlist = port_chain(build, tmp_path, wire)
    with pytest.raises(error, match=message):
        check_chain(chain, libraries, netlist, build)
    assert (build / "sdf" / "port_term" / "opensta.sdf").is_file()
    assert not (build / "sdf" / "port_term" / "port_term.sdf").exists()


def test_loop_out_folds_into_the_last_stage(build, tmp_path):
    chain, libraries, netlist = port_chain(build, tmp_path)
    results, folded = check_chain(chain, libraries, netlist, build, loop_out=True)
    assert [result.failures for result in results] == [[], []]
    assert {record.kind for record in folded.folds} == {"loop_out"}
    assert {(record.instance, record.pin) for record in folded.folds} == {("u2", "u2/Y")}
    # both edges are negative: 70 % rising into 50 %, and 30 % falling into 45 %
    assert {record.edge for record in folded.folds} == {"rise", "fall"}
    assert "(INTERCONNECT u2/Y out (0.000000:0.000000:0.000000) (0.000000:0.000000:0.000000))" in folded.text()


def xor_chain(build, first_wire=None):
    from buoytrip.paths.chain import load_chains

    chain = {found.name: found for found in load_chains(ROOT / "rings" / "chains.toml")}["threshold_xor_sg13g2"]
    if first_wire is not None:
        chain = dataclasses.replace(chain, stages=(dataclasses.replace(chain.stages[0], wire=first_wire),
                                                   *chain.stages[1:]))
    return chain, {ref: library(ref, build) for ref in chain.libraries}, ROOT / "rings" / f"{chain.name}.v"


def test_plain_xor_sdf_resolves_splits_and_folds_into_cond_entries(build):
    """with the plain library OpenSTA writes every state's COND entry and a non-unate worst-state entry"""
    # the 1 mm on n1 outweighs its rising term, and 50 um keeps both edges of the net negative
    chain, libraries, netlist = xor_chain(build, WireSpec("Metal1", 50.0))
    results, folded = check_chain(chain, libraries, netlist, build, held=False)
    assert [result.failures for result in results] == [[], []]
    assert {record.kind for record in folded.records} == {"fold", "resolve"}
    assert {(record.instance, record.pin) for record in folded.folds} == {("u2", "u2/A")}

    # the split entries and the held state's COND entry take the folds, the decided-false entry none
    entries = {record.entry for record in folded.folds}
    assert any("posedge" in entry for entry in entries) and any("negedge" in entry for entry in entries)
    assert any("B == 1'b1" in entry for entry in entries)
    assert not any("B == 1'b0" in entry for entry in entries)

    # the worst state's slew reaches u3, so the min and max paths differ downstream
    rise = [result for result in results if result.start == "rise"][0]
    assert rise.liberty_s["min"] < rise.liberty_s["max"]


def test_held_xor_sdf_has_one_state(build):
    chain, libraries, netlist = xor_chain(build)
    results, folded = check_chain(chain, libraries, netlist, build)
    assert [result.failures for result in results] == [[], []]
    assert {record.kind for record in folded.records} == {"fold"}
    assert not any("posedge" in record.entry or "COND" in record.entry for record in folded.folds)
    assert all(result.liberty_s["min"] == result.liberty_s["max"] for result in results)
