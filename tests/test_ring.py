import copy
import dataclasses
import tomllib
from pathlib import Path

import pytest

from buoytrip.paths.chain import ChainError
from buoytrip.paths.ring import FANOUT, LOOP_OUT, load_rings, ring_from, verilog

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "rings" / "rings.toml"
BASES = ("ring_hd", "ring_hdll", "ring_sg13g2", "ring_mixed")


def rings():
    return {ring.name: ring for ring in load_rings(SPEC)}


def mixed_entry():
    entry, = [entry for entry in tomllib.loads(SPEC.read_text())["ring"] if entry["name"] == "ring_mixed"]
    return copy.deepcopy(entry)


def test_the_rings_of_the_specification():
    found = rings()
    assert len(found) == 8
    assert set(found) == {name for base in BASES for name in (base, f"{base}_fo{FANOUT}")}
    for base in BASES:
        wired, bare = found[base], found[f"{base}_fo4"]
        assert wired.base == bare.base == base
        assert (wired.fanout, bare.fanout) == (1, 4)
        layer = "Metal1" if base == "ring_sg13g2" else "met1"
        assert [(stage.wire.layer, stage.wire.length_um) for stage in wired.stages] == [(layer, 50.0)] * 5
        assert [stage.wire for stage in bare.stages] == [None] * 5
        assert [(stage.cell, stage.input, stage.ties) for stage in wired.stages] == \
            [(stage.cell, stage.input, stage.ties) for stage in bare.stages]
        assert wired.instances() == wired.stages
        assert all(wired.loads(index) == () for index in range(5))
        assert wired.start_slew_ns == 0.1


def test_fo4_loads_copy_the_next_stage():
    for base in BASES:
        ring = rings()[f"{base}_fo4"]
        loads = ring.instances()[len(ring.stages):]
        assert len(loads) == 15
        assert len({load.instance for load in loads}) == 15
        for index in range(5):
            following = ring.stages[(index + 1) % 5]
            assert [load.instance for load in ring.loads(index)] == [f"f{index + 1}_{number}" for number in (1, 2, 3)]
            for load in ring.loads(index):
                assert (load.cell, load.library, load.input, load.output, load.ties) == \
                    (following.cell, following.library, following.input, following.output, following.ties)
    assert rings()["ring_hd_fo4"].loads(2)[0].ties == (("A2", 1), ("B1", 0))


def test_mixed_fo4_loads_alternate_libraries():
    ring = rings()["ring_mixed_fo4"]
    hd, hdll = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
    assert [stage.library for stage in ring.stages] == [hd, hdll, hd, hdll, hd]
    assert {(load.cell, load.library) for load in ring.loads(0)} == {("sky130_fd_sc_hdll__inv_1", hdll)}
    assert ring.output_net(4) == LOOP_OUT
    assert {(load.cell, load.library) for load in ring.loads(4)} == {("sky130_fd_sc_hd__inv_1", hd)}
    text = verilog(ring, "rings/rings.toml")
    assert "sky130_fd_sc_hdll__inv_1 f1_1 (.A(n1), .Y());" in text
    assert "sky130_fd_sc_hd__inv_1 f5_3 (.A(loop_out), .Y());" in text


def test_ring_nets_and_path():
    ring = rings()["ring_sg13g2"]
    assert ring.nets() == [("n1", 0, 1), ("n2", 1, 2), ("n3", 2, 3), ("n4", 3, 4), ("loop_out", 4, 0)]
    assert ring.path_pins() == ["loop_in", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y", "u4/A", "u4/Y",
                                "u5/A", "u5/Y", "loop_out"]


def test_committed_netlists_are_the_generated_ones():
    for ring in load_rings(SPEC):
        assert (ROOT / "rings" / f"{ring.name}.v").read_text() == verilog(ring, "rings/rings.toml"), ring.name


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda entry: entry["stage"].pop(), "odd number of stages"),
        (lambda entry: entry.update(stage=entry["stage"][:1]), "at least 3"),
        (lambda entry: entry.update(libraries=entry["libraries"][::-1]), "stage 1 belongs to sky130_fd_sc_hd, not to"),
        (lambda entry: entry["stage"][2].update(wire={"layer": "met1", "length_um": 1.0}), "stage 3 gives a wire"),
        (lambda entry: entry.update(wire={"layer": "met1", "length_um": -0.5}), "length_um must be greater than 0"),
        (lambda entry: entry.update(wire={"layer": "met1", "length_um": 0.0}), "length_um must be greater than 0"),
        (lambda entry: entry.update(wire={"layer": "met1"}), "wire has no length_um"),
        (lambda entry: entry.update(wire={"layer": "met 1", "length_um": 5.0}), "wire layer is not a name"),
        (lambda entry: entry.update(wire={"layer": "met1", "length_um": "50"}), "length_um is not a number"),
        (lambda entry: entry.update(wire={"layer": "met1", "length_um": 5.0, "width_um": 1.0}), "unknown keys"),
        (lambda entry: entry.pop("wire"), "has no wire"),
        (lambda entry: entry.update(start_slew_ns=0.0), "start_slew_ns must be greater than 0"),
        (lambda entry: entry.update(start_slew_ns=-0.1), "start_slew_ns must be greater than 0"),
        (lambda entry: entry.update(colour="red"), "unknown keys"),
        (lambda entry: entry["libraries"].append("sg13g2_stdcell"), "hold no stage"),
    ],
)
def test_garbled_ring_fails(change, message):
    entry = mixed_entry()
    change(entry)
    with pytest.raises(ChainError, match=message):
        ring_from(entry, "case")


def test_the_mixed_entry_itself_passes():
    assert [ring.name for ring in ring_from(mixed_entry(), "case")] == ["ring_mixed", "ring_mixed_fo4"]


@pytest.mark.parametrize("second", ["ring_sg13g2", "ring_sg13g2_fo4"])
def test_a_ring_name_twice_fails(tmp_path, second):
    # a ring named like another's fanout-4 build collides as well
    text = SPEC.read_text()
    block = text[text.index('[[ring]]\nname = "ring_sg13g2"'):text.index('[[ring]]\nname = "ring_mixed"')]
    twice = tmp_path / "twice.toml"
    twice.write_text(text + "\n" + block.replace('name = "ring_sg13g2"', f'name = "{second}"'))
    with pytest.raises(ChainError, match="used twice"):
        load_rings(twice)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ChainError, match="no ring specification"):
        load_rings(tmp_path / "none.toml")


def test_netlist_other_than_the_specification_fails(tmp_path):
    from buoytrip.paths.chain import checked_netlist, write_netlists

    spec = tmp_path / "rings.toml"
    spec.write_text((ROOT / "rings" / "rings.toml").read_text())
    rings = load_rings(spec)
    write_netlists(rings, spec, verilog)
    assert checked_netlist(rings[0], spec, verilog, "rings") == tmp_path / f"{rings[0].name}.v"
    netlist = tmp_path / f"{rings[0].name}.v"
    netlist.write_text(netlist.read_text().replace(".A2(1'b1)", ".A2(1'b0)", 1))
    with pytest.raises(ChainError, match="is not the netlist that .* gives"):
        checked_netlist(rings[0], spec, verilog, "rings")
    netlist.unlink()
    with pytest.raises(ChainError, match="rings --verilog"):
        checked_netlist(rings[0], spec, verilog, "rings")


def test_ring_spef_closes_on_loop_out():
    ring = rings()["ring_sg13g2"]
    nets = ring.parasitics()
    assert [(net, driver, load) for net, driver, load, _ in nets] == [
        ("n1", "u1/Y", "u2/A"), ("n2", "u2/Y", "u3/A"), ("n3", "u3/Y", "u4/A"), ("n4", "u4/Y", "u5/A"),
        ("loop_out", "u5/Y", "loop_out")]
    # 50 um of Metal1: 0.135 / 0.16 x 50 ohm and (3.49e-5 x 0.16 + 2 x 3.16e-5) x 50 pF
    assert nets[0][3].resistance_ohm == pytest.approx(42.1875, rel=1e-6)
    assert nets[0][3].capacitance_f == pytest.approx(3.4392e-15, rel=1e-4)
    assert "*P loop_out O" in ring.spef()
    assert rings()["ring_sg13g2_fo4"].spef() is None


def test_wired_net_with_extra_loads_fails():
    bare = rings()["ring_hd_fo4"]
    wired = dataclasses.replace(bare, stages=tuple(dataclasses.replace(stage, wire=rings()["ring_hd"].stages[0].wire)
                                                    for stage in bare.stages))
    with pytest.raises(ChainError, match="wired net of u1 has 4 loads, not one"):
        wired.parasitics()
