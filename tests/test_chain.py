import copy
import dataclasses
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from buoytrip.paths.extension import crossing
from buoytrip.paths.chain import (ChainError, chain_from, liberty_paths, library, linear_share, load_chains,
                                  net_capacitance, on_extracted, results_folder, verilog)

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "rings" / "chains.toml"
SHORT = ("short_nand2_b_sg13g2", "short_nand2_a_sg13g2", "short_xor_a_sg13g2", "short_xor_b_sg13g2",
         "short_nand2_b_r70f30_sg13g2", "short_nand2_a_r70f30_sg13g2")


@pytest.fixture(scope="module")
def entries():
    return tomllib.loads(SPEC.read_text())["chain"]


def test_the_chains_of_the_extension():
    chains = {chain.name: chain for chain in load_chains(SPEC)}
    assert set(chains) == {"kit_hd_hdll", "kit_hdll_hd", "kit_mixed", "variant_hd_hdll", "variant_hdll_hd", "variant_hd_same",
                           "threshold_sg13g2", "kit_hd", "kit_hdll", "kit_sg13g2", "threshold_xor_sg13g2", "held_xor_sg13g2",
                           *SHORT, "variant_hd_fo4", "threshold_fo4_sg13g2"}
    s2 = chains["variant_hdll_hd"]
    assert s2.libraries == ("sky130_fd_sc_hdll:r70f30", "sky130_fd_sc_hd:r30f70")
    assert s2.load_pin == "u3/A"
    assert [net for net, _, _ in s2.nets()] == ["in", "n1", "n2"]
    assert chains["kit_mixed"].stages[2].ties == (("A2", 1), ("B1", 0))


def test_committed_netlists_are_the_generated_ones():
    for chain in load_chains(SPEC):
        assert (ROOT / "rings" / f"{chain.name}.v").read_text() == verilog(chain, "rings/chains.toml"), chain.name


def test_variant_read_with_its_kit_is_renamed(tmp_path):
    chain = {chain.name: chain for chain in load_chains(SPEC)}["threshold_sg13g2"]
    assert [chain.model_name(stage) for stage in chain.stages] == [
        "sg13g2_inv_4__variant_r70f30", "sg13g2_inv_4", "sg13g2_inv_4", "sg13g2_inv_4__variant_r70f30"]
    assert "sg13g2_inv_4__variant_r70f30 u1 (.A(in), .Y(n1));" in verilog(chain, "rings/chains.toml")

    # a variant read without its kit keeps the kit's names
    other = {chain.name: chain for chain in load_chains(SPEC)}["variant_hd_hdll"]
    assert {other.model_name(stage) for stage in other.stages} == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hdll__inv_1"}

    # the copy that OpenSTA reads holds the new names only
    build = tmp_path / "build"
    (build / "liberty").mkdir(parents=True)
    libraries = {ref: library(ref, build) for ref in chain.libraries}
    for found in libraries.values():
        found.path.write_text((ROOT / "liberty" / found.path.name).read_text())
    paths = liberty_paths(chain, libraries, tmp_path / "copies")
    assert paths[1] == libraries["sg13g2_stdcell"].path
    text = paths[0].read_text()
    assert 'cell ("sg13g2_inv_4__variant_r70f30")' in text and 'cell ("sg13g2_inv_4")' not in text

    # a copy of a library without cells fails
    libraries["sg13g2_stdcell:r70f30"].path.write_text("library (empty) {\n}\n")
    with pytest.raises(ChainError, match="no cell group"):
        liberty_paths(chain, libraries, tmp_path / "copies")


def test_netlist_ties_and_output_port():
    chain = {chain.name: chain for chain in load_chains(SPEC)}["kit_mixed"]
    text = verilog(chain, "rings/chains.toml")
    assert "sky130_fd_sc_hdll__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));" in text
    assert "sky130_fd_sc_hd__a21oi_2 u3 (.A1(n2), .A2(1'b1), .B1(1'b0), .Y(out));" in text


def test_load_cell_of_another_library_fails(entries):
    entry = copy.deepcopy(entries[0])
    entry["stage"][-1]["library"] = "sky130_fd_sc_hdll"
    entry["stage"][-1]["cell"] = "sky130_fd_sc_hdll__inv_1"
    with pytest.raises(ChainError, match="load cell u3 belongs to sky130_fd_sc_hdll"):
        chain_from(entry, "case")


def test_first_stage_of_another_library_fails(entries):
    entry = copy.deepcopy(entries[0])
    entry["libraries"] = list(reversed(entry["libraries"]))
    with pytest.raises(ChainError, match="first stage"):
        chain_from(entry, "case")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda entry: entry.pop("input_slew_ns"), "no input_slew_ns"),
        (lambda entry: entry.update(input_slew_ns=0.0), "greater than 0"),
        (lambda entry: entry.update(input_slew_ns="0.1"), "not a number"),
        (lambda entry: entry.update(colour="red"), "unknown keys"),
        (lambda entry: entry["stage"][0].update(wire={"layer": "met1", "length_um": -0.001}), "greater than 0"),
        (lambda entry: entry["stage"][1].pop("wire"), "u2 name no wire"),
        (lambda entry: entry.update(out_load_ff=-0.001), "out_load_ff is negative"),
        (lambda entry: entry["stage"][0].update(ties={"B": 2}), "not 0 or 1"),
        (lambda entry: entry["stage"][0].update(ties={"A": 1}), "names a pin twice"),
        (lambda entry: entry["stage"][0].pop("output"), "has no output"),
        (lambda entry: entry.update(stage=entry["stage"][:1]), "at least"),
        (lambda entry: entry["libraries"].append("sky130_fd_sc_hd"), "distinct"),
        (lambda entry: entry["libraries"].append("sg13g2_stdcell"), "hold no stage"),
        (lambda entry: entry["stage"][1].update(library="nokit"), "not in the chain's libraries"),
    ],
)
def test_garbled_chain_fails(entries, change, message):
    entry = copy.deepcopy(entries[0])
    change(entry)
    with pytest.raises(ChainError, match=message):
        chain_from(entry, "case")


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ChainError, match="no chain specification"):
        load_chains(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[chain]\nname = 1\n")
    with pytest.raises(ChainError):
        load_chains(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("title = 'no chains'\n")
    with pytest.raises(ChainError, match="no \\[\\[chain\\]\\]"):
        load_chains(empty)


def test_specification_that_is_not_utf8_fails_naming_the_file(tmp_path):
    latin = tmp_path / "latin.toml"
    latin.write_bytes('# Ångström\n[[chain]]\n'.encode("latin-1"))
    with pytest.raises(ChainError, match=r"latin.toml: 'utf-8' codec can't decode"):
        load_chains(latin)


def test_a_chain_name_twice_fails(tmp_path):
    text = SPEC.read_text()
    twice = tmp_path / "twice.toml"
    twice.write_text(text + text[text.index("[[chain]]"):text.index("[[chain]]", text.index("[[chain]]") + 1)])
    with pytest.raises(ChainError, match="used twice"):
        load_chains(twice)


def test_library_paths_name_the_variant():
    kit = library("sky130_fd_sc_hd", "build")
    variant = library("sky130_fd_sc_hdll:r70f30", "build")
    assert kit.path == Path("build/liberty/buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert variant.path == Path("build/liberty/buoytrip_sky130_fd_sc_hdll__tt_025C_1v80__variant_r70f30.lib")
    assert variant.name.endswith("__variant_r70f30")


def test_unknown_library_fails(tmp_path):
    with pytest.raises(ChainError, match="unknown kit"):
        library("nokit", "build")
    with pytest.raises(ChainError, match="no variant"):
        library("sky130_fd_sc_hd:r70f30", "build")
    with pytest.raises(ChainError, match="is missing"):
        library("sky130_fd_sc_hd", tmp_path).header()


def test_every_chain_net_carries_its_wire_and_one_of_1_mm_but_the_short_ones():
    for chain in load_chains(SPEC):
        # a net with extra loads carries none
        wired = [stage for index, stage in enumerate(chain.stages) if not chain.loads(index)]
        assert all(stage.wire is None for index, stage in enumerate(chain.stages) if chain.loads(index)), chain.name
        lengths = [stage.wire.length_um for stage in wired]
        longest = 50.0 if chain.name in SHORT else 1000.0
        assert sorted(lengths) == [50.0] * (len(lengths) - 1) + [longest], chain.name
        layer = "Metal1" if chain.name.endswith("sg13g2") else "met1"
        assert {stage.wire.layer for stage in wired} == {layer}, chain.name
        assert chain.out_load_ff == 20.0


def test_chain_spef_by_hand():
    chain = {chain.name: chain for chain in load_chains(SPEC)}["kit_hd_hdll"]
    nets = chain.parasitics()
    assert [(net, driver, load) for net, driver, load, _ in nets] == [
        ("n1", "u1/Y", "u2/A"), ("n2", "u2/Y", "u3/A"), ("out", "u3/Y", "out")]
    # 1 mm of met1: 0.125 / 0.14 x 1000 ohm and (25.7784e-6 x 0.14 + 2 x 40.567e-6) x 1000 pF
    assert nets[0][3].resistance_ohm == pytest.approx(892.857, rel=1e-5)
    assert nets[0][3].capacitance_f == pytest.approx(84.743e-15, rel=1e-4)
    text = chain.spef()
    assert "*D_NET n1 84.74" in text and "*D_NET n2 4.237" in text
    assert "*P out O" in text and "*I u3:Y O" in text and "*I u2:A I" in text
    assert "*PORTS\nin I\nout O\n" in text


def test_wire_on_a_layer_the_lef_lacks_fails(entries):
    entry = copy.deepcopy(entries[0])
    entry["stage"][1]["wire"] = {"layer": "met9", "length_um": 50.0}
    chain = chain_from(entry, "case")
    with pytest.raises(ChainError, match=r"u2: .*sky130_fd_sc_hd__nom\.tlef: layer met9: not found"):
        chain.parasitics()


# the chains on extracted netlists

def test_the_sky130_kit_chains_run_extracted():
    chosen, left = on_extracted(load_chains(SPEC))
    assert {chain.name for chain in chosen} == {"kit_hd_hdll", "kit_hdll_hd", "kit_mixed", "kit_hd", "kit_hdll"}
    reasons = dict(left)
    assert reasons["variant_hd_hdll"].endswith("is a variant")
    assert "sg13g2_stdcell.toml has no [extracted] table" in reasons["kit_sg13g2"]


def test_ci_sample_runs_the_chains_of_its_cells_only():
    chosen, left = on_extracted(load_chains(SPEC), sample=True)
    assert [chain.name for chain in chosen] == ["kit_hd_hdll", "kit_hdll_hd", "kit_hdll"]
    assert dict(left)["kit_hd"] == ("sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__mux2_1 not in "
                                    "CI's sample of extracted cells of sky130_fd_sc_hd")


def test_extracted_library_and_its_netlists(tmp_path):
    plain, extracted = library("sky130_fd_sc_hdll", tmp_path), library("sky130_fd_sc_hdll", tmp_path, extracted=True)
    assert dataclasses.replace(extracted, ref="sky130_fd_sc_hdll:extracted") == library("sky130_fd_sc_hdll:extracted", tmp_path)
    assert extracted.path.name == "buoytrip_sky130_fd_sc_hdll__tt_025C_1v80__extracted.lib"
    assert extracted.netlist(tmp_path, "sky130_fd_sc_hdll__inv_1") == (
        tmp_path / "netlist" / "sky130_fd_sc_hdll" / "extracted" / "sky130_fd_sc_hdll__inv_1.sp")
    assert plain.netlist(tmp_path, "sky130_fd_sc_hdll__inv_1") == (
        tmp_path / "netlist" / "sky130_fd_sc_hdll" / "sky130_fd_sc_hdll__inv_1.sp")
    assert results_folder(tmp_path, "chains", {"a": plain}) == tmp_path / "chains"
    assert results_folder(tmp_path, "chains", {"a": plain, "b": extracted}) == tmp_path / "chains_extracted"
    with pytest.raises(ChainError, match="a variant has no extracted netlists"):
        library("sky130_fd_sc_hdll:r70f30", tmp_path, extracted=True)
    with pytest.raises(ChainError, match="no \\[extracted\\] table"):
        library("sg13g2_stdcell:extracted", tmp_path)


# chains with extra loads, the net's whole capacitance and the 20-80 % share

def fanout_chain():
    return {chain.name: chain for chain in load_chains(SPEC)}["variant_hd_fo4"]


def test_extra_loads_are_copies_of_the_next_stage_with_open_outputs():
    chain = fanout_chain()
    assert [load.instance for load in chain.loads(1)] == ["f2_1", "f2_2", "f2_3"]
    assert chain.loads(0) == () and chain.loads(2) == ()
    assert chain.net_loads(1) == ["u3/A", "f2_1/A", "f2_2/A", "f2_3/A"]
    assert [stage.instance for stage in chain.instances()] == ["u1", "u2", "u3", "f2_1", "f2_2", "f2_3"]
    text = verilog(chain, "rings/chains.toml")
    assert "  sky130_fd_sc_hd__inv_1 f2_3 (.A(n2), .Y());\n" in text
    # the fanout net carries no wire, so the SPEF holds the other two
    assert [net for net, *_ in chain.parasitics()] == ["n1", "out"]


@pytest.mark.parametrize("change, message", [
    ({"extra_loads": 3, "wire": {"layer": "met1", "length_um": 50.0}}, "a wired net has one load"),
    ({"extra_loads": 0}, "not a count of 1 or more"),
    ({"extra_loads": True}, "not a count of 1 or more"),
    ({"extra_loads": "3"}, "not a count of 1 or more"),
])
def test_garbled_extra_loads_fail(entries, change, message):
    entry = copy.deepcopy({found["name"]: found for found in entries}["variant_hd_fo4"])
    entry["stage"][1].update(change)
    with pytest.raises(ChainError, match=message):
        chain_from(entry, "case")


def test_extra_loads_on_the_load_cell_or_a_stage_without_wire_or_loads_fail(entries):
    entry = copy.deepcopy({found["name"]: found for found in entries}["variant_hd_fo4"])
    last = copy.deepcopy(entry)
    del last["stage"][2]["wire"]
    last["stage"][2]["extra_loads"] = 2
    with pytest.raises(ChainError, match="takes no extra loads"):
        chain_from(last, "case")
    bare = copy.deepcopy(entry)
    del bare["stage"][1]["extra_loads"]
    with pytest.raises(ChainError, match="no wire on their output net and no extra loads"):
        chain_from(bare, "case")


def test_net_capacitance_by_hand():
    chain = fanout_chain()
    libraries = {ref: library(ref, ROOT) for ref in chain.libraries}
    # 1 mm of met1 into nand2_1 B: 84.743 fF and 2.021572 fF rising, 1.995578 fF falling
    assert net_capacitance(chain, libraries, 0, "rise") == pytest.approx(84.743e-15 + 2.021572e-15, rel=1e-5)
    assert net_capacitance(chain, libraries, 0, "fall") == pytest.approx(84.743e-15 + 1.995578e-15, rel=1e-5)
    # no wire into the load inv_1 and three more inv_1 A pins, falling: 4 x 2.056283 fF
    assert net_capacitance(chain, libraries, 1, "fall") == pytest.approx(4 * 2.056283e-15, rel=1e-6)
    # the load cell's 50 um into port out's 20 fF
    assert net_capacitance(chain, libraries, 2, "rise") == pytest.approx(4.237e-15 + 20e-15, rel=1e-3)


def test_linear_share_off_the_grid_in_the_last_interval_by_hand(tmp_path):
    # the case's shares of inv_1 A to Y rising: slews 0.01, 0.1, 0.5 ns by loads 0.001, 0.01, 0.1 pF,
    # every corner another value; 0.3 ns and 86.765 fF lie in the last interval of both axes
    shutil.copytree(ROOT / "tests" / "cases" / "measurements", tmp_path / "cells")
    chain = fanout_chain()
    libraries = {ref: library(ref, ROOT) for ref in chain.libraries}
    dx = (0.3 - 0.1) / (0.5 - 0.1)
    dy = (0.084743 + 0.002021572 - 0.01) / (0.1 - 0.01)
    expected = (1 - dx) * (1 - dy) * 0.675 + dx * (1 - dy) * 0.67 + dx * dy * 0.681 + (1 - dx) * dy * 0.683
    header = libraries["sky130_fd_sc_hd:r30f70"].header()
    rise, fall = crossing(header, header, "rise"), crossing(header, header, "fall")
    assert linear_share(chain, libraries, tmp_path, 0, rise, 0.3e-9) == pytest.approx(expected, rel=1e-4)
    # the falling edge's 30-70 % thresholds lie inside the linear region, so it needs no share
    assert linear_share(chain, libraries, tmp_path, 0, fall, 0.3e-9) is None
    # nor does a rising edge between equal trip points
    assert linear_share(chain, libraries, tmp_path, 0, dataclasses.replace(rise, load_input=30.0), 0.3e-9) is None
    with pytest.raises(ChainError, match="No such file"):
        linear_share(chain, libraries, tmp_path, 1, rise, 0.1e-9)
