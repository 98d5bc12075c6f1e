import dataclasses
import re
from pathlib import Path

import pytest

from buoytrip.liberty import interp
from buoytrip.characterize.capacitance import written_capacitance
from buoytrip.characterize.caseanalysis import group_of, timing_groups
from buoytrip.paths.chain import library
from buoytrip.paths.ring import load_rings
from buoytrip.paths.chain_spice import check_wires
from buoytrip.paths.ring_spice import CROSSINGS, RingDeck, RingSpiceError, simulate_ring

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CACHE = BUILD / "cache"
RINGS = {ring.name: ring for ring in load_rings(ROOT / "rings" / "rings.toml")}
VDD = 1.8
PERIOD_S = 1e-9

# ngspice gives 259 ps for the wired sg13g2 ring, so the estimate is set close to it
SG13G2_PERIOD_S = 270e-12


def samples(ring):
    """the ring's libraries, read from the committed samples"""
    found = {}
    for ref in ring.libraries:
        written = library(ref, BUILD)
        found[ref] = dataclasses.replace(written, path=ROOT / "liberty" / written.path.name)
    return found


def deck(name, period_s=PERIOD_S, **options):
    ring = RINGS[name]
    return RingDeck(ring, samples(ring), BUILD, period_s, **options)


def instances(ring_deck, text):
    """{instance: (cell, {port: node})} of every subcircuit line"""
    found = {}
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        name, *nodes, cell = line.split()
        assert name[1:] not in found, name
        found[name[1:]] = (cell, dict(zip(ring_deck.environment.ports[cell], nodes, strict=True)))
    return found


def meas_lines(text, node, edge):
    return [line for line in text.splitlines() if re.match(rf"meas tran {node}_{edge}\d ", line)]


# rendered deck

def test_fo4_ring_closes_through_stage_1_with_its_loads():
    ring_deck = deck("ring_hd_fo4")
    text = ring_deck.render()
    assert text.startswith("* buoytrip ring ring_hd_fo4: u1 sky130_fd_sc_hd__a21oi_2, ")
    assert "loop_in" not in text
    assert "xu1 loop_out VPWR VGND VGND VNB VPB VPWR n1 sky130_fd_sc_hd__a21oi_2" in text
    found = instances(ring_deck, text)

    stages = {name: pins for name, (_, pins) in found.items() if name.startswith("u")}
    assert [pins["A1"] for pins in stages.values()] == ["loop_out", "n1", "n2", "n3", "n4"]
    assert [pins["Y"] for pins in stages.values()] == ["n1", "n2", "n3", "n4", "loop_out"]

    loads = {name: (cell, pins) for name, (cell, pins) in found.items() if name.startswith("f")}
    assert len(loads) == 15
    outputs = [pins["Y"] for _, pins in loads.values()]
    assert len(set(outputs)) == 15
    for name, (cell, pins) in loads.items():
        assert cell == "sky130_fd_sc_hd__a21oi_2"
        assert (pins["A2"], pins["B1"]) == ("VPWR", "VGND")
        assert pins["Y"] == f"{name}_out"
        assert sum(f" {pins['Y']} " in f" {line} " for line in text.splitlines() if line.startswith("x")) == 1
    for index in range(5):
        net = RINGS["ring_hd_fo4"].output_net(index)
        assert sorted(name for name, (_, pins) in loads.items() if pins["A1"] == net) == [f"f{index + 1}_{number}" for number in (1, 2, 3)]
    assert not re.search(r"^[rc]", text, re.MULTILINE)
    assert "_end" not in text


def test_wired_ring_has_an_rc_line_on_each_net():
    ring_deck = deck("ring_mixed")
    text = ring_deck.render()
    wire = RINGS["ring_mixed"].stage_wire(RINGS["ring_mixed"].stages[0])
    for net in ("n1", "n2", "n3", "n4", "loop_out"):
        resistors = [line.split() for line in text.splitlines() if line.startswith(f"rwire_{net}_")]
        capacitors = [line.split() for line in text.splitlines() if line.startswith(f"cwire_{net}_")]
        nodes = [net] + [f"{net}_{number}" for number in range(1, 10)] + [f"{net}_end"]
        assert [fields[1:3] for fields in resistors] == [list(pair) for pair in zip(nodes, nodes[1:])]
        assert sum(float(fields[3]) for fields in resistors) == pytest.approx(wire.resistance_ohm, rel=1e-6)
        assert sorted(fields[1] for fields in capacitors) == sorted(nodes)
        assert sum(float(fields[3]) for fields in capacitors) == pytest.approx(wire.capacitance_f, rel=1e-6)
        assert f"meas tran {net}_end_max max v({net}_end) from=$&loop_out_rise4 to=$&loop_out_rise9" in text

    # each stage takes its input at the far end of the net before it
    assert "xu1 loop_out_end VGND VNB VPB VPWR n1 sky130_fd_sc_hd__inv_1" in text
    assert "xu2 n1_end VGND VNB VPB VPWR n2 sky130_fd_sc_hdll__inv_1" in text
    assert [pins["A"] for _, pins in instances(ring_deck, text).values()] == [
        "loop_out_end", "n1_end", "n2_end", "n3_end", "n4_end"]
    assert not re.search(r"^xf", text, re.MULTILINE)


@pytest.mark.parametrize("name", ["ring_hd_fo4", "ring_mixed"])
def test_kick_run_length_and_step(name):
    text = deck(name).render()
    assert text.count(".ic ") == 1
    assert "\n.ic v(loop_out)=0\n" in text
    assert "uic" not in text.lower()
    assert "\ntran 2.500000e-12 1.400000e-08 0 2.500000e-12\n" in text
    assert "\ntran 1.250000e-12 1.400000e-08 0 1.250000e-12\n" in deck(name, step_divisor=800).render()


@pytest.mark.parametrize("name", ["ring_hd_fo4", "ring_mixed"])
def test_periods_are_timed_at_the_input_trip_points(name):
    text = deck(name).render()

    # the hd trip points are 50 % of 1.8 V: stage 1 is hd in both rings, and so is n2's load
    assert meas_lines(text, "loop_out", "rise") == [
        f"meas tran loop_out_rise{number} when v(loop_out)=9.000000e-01 rise={number}" for number in range(4, 10)]
    assert meas_lines(text, "n2", "fall") == [
        f"meas tran n2_fall{number} when v(n2)=9.000000e-01 fall={number}" for number in range(4, 10)]
    for net in ("n1", "n2", "n3", "n4", "loop_out"):
        assert f"meas tran {net}_max max v({net}) from=$&loop_out_rise4 to=$&loop_out_rise9" in text
        assert f"meas tran {net}_min min v({net}) from=$&loop_out_rise4 to=$&loop_out_rise9" in text
    assert text.rstrip().endswith(f"echo buoytrip ring {name} done\n.endc\n.end")


def test_missing_netlist_or_library_names_the_ring(tmp_path):
    ring = RINGS["ring_mixed"]
    with pytest.raises(RingSpiceError, match="ring ring_mixed: netlist .* is missing"):
        RingDeck(ring, samples(ring), tmp_path, PERIOD_S)
    with pytest.raises(RingSpiceError, match="ring ring_mixed: no library given for sky130_fd_sc_hdll"):
        RingDeck(ring, {"sky130_fd_sc_hd": samples(ring)["sky130_fd_sc_hd"]}, BUILD, PERIOD_S)


# log checks, on hand-written logs

START_S = 3.1e-9


def crossings(periods, start_s):
    times = [start_s]
    for period in periods:
        times.append(times[-1] + period)
    return dict(zip(CROSSINGS, times))


def written_log(ring_deck, periods=(PERIOD_S,) * 5, check_periods=None):
    lines = ["", "No. of Data Rows : 5608"]
    for number, time in crossings(periods, START_S).items():
        lines.append(f"loop_out_rise{number:<10d}=  {time:.6e}")
    for number, time in crossings(check_periods or periods, START_S + 0.4 * PERIOD_S).items():
        lines.append(f"n2_fall{number:<13d}=  {time:.6e}")
    lines.append("loop_out_rise_slew  =  5.000000e-11 targ=  3.650000e-09 trig=  3.600000e-09")
    lines.append("loop_out_fall_slew  =  4.000000e-11 targ=  3.140000e-09 trig=  3.100000e-09")
    for node in ring_deck.nodes:
        lines.append(f"{node + '_max':<20s}=  1.850000e+00 at=  3.500000e-09")
        lines.append(f"{node + '_min':<20s}=  -5.000000e-02 at=  3.900000e-09")
    lines += [f"buoytrip ring {ring_deck.ring.name} done", "Note: Simulation executed from .control section", ""]
    return "\n".join(lines)


def replaced(log, name, text):
    pattern = re.compile(rf"^{name}\s*=.*$", re.MULTILINE)
    assert len(pattern.findall(log)) == 1, name
    return pattern.sub(lambda _: text, log)


@pytest.fixture(scope="module")
def mixed():
    return deck("ring_mixed")


def test_written_log_reads(mixed):
    periods = (1.001e-9, 0.999e-9, 1.0e-9, 1.002e-9, 0.998e-9)
    period, singles, rise_slew, fall_slew = mixed.read(written_log(mixed, periods), 0)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert singles == pytest.approx(periods, rel=1e-5)
    # hd writes slews in ns with no derate
    assert (rise_slew, fall_slew) == pytest.approx((0.05, 0.04), rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda log: replaced(log, "n2_fall7", ""), "no n2_fall7"),
    (lambda log: replaced(log, "loop_out_rise9",
                          "Error: measure  loop_out_rise9  when(WHEN) : out of interval\n"
                          " meas tran loop_out_rise9 when v(loop_out)=9.000000e-01 rise=9 failed!"),
     "ngspice reported"),
    (lambda log: log + "\nWarning: singular matrix avoided\n", "ngspice reported"),
    (lambda log: log + "\nloop_out_rise4 = 3.1e-09\n", "twice"),
    (lambda log: log.replace("buoytrip ring ring_mixed done", ""), "does not end"),
    (lambda log: replaced(log, "n1_max", "n1_max = 1.8V"), "not a number"),
    (lambda log: replaced(log, "n1_max", "n1_max = nan"), "not finite"),
    (lambda log: replaced(log, "n3_min", "n3_min = 2.000000e-02"), "n3 swings"),
    (lambda log: replaced(log, "loop_out_max", "loop_out_max = 1.780000e+00"), "loop_out swings"),
])
def test_faulty_log_fails(mixed, change, message):
    with pytest.raises(RingSpiceError, match=f"ring ring_mixed: .*{message}"):
        mixed.read(change(written_log(mixed)), 0)


@pytest.mark.parametrize("position", range(5))
@pytest.mark.parametrize("factor, passes", [(1.02, True), (1.03, False)])
def test_an_unsteady_period_fails_wherever_it_lies(mixed, position, factor, passes):
    # one period off by the factor moves the mean by a fifth of that, so 1.02 stays within 2 % and 1.03 does not
    periods = [PERIOD_S] * 5
    periods[position] *= factor
    log = written_log(mixed, periods)
    if passes:
        mixed.read(log, 0)
    else:
        with pytest.raises(RingSpiceError, match=f"period {position + 1} of .* is not steady"):
            mixed.read(log, 0)


@pytest.mark.parametrize("factor, passes", [(1.004, True), (1.01, False)])
def test_n2_must_give_the_same_period(mixed, factor, passes):
    log = written_log(mixed, check_periods=(factor * PERIOD_S,) * 5)
    if passes:
        mixed.read(log, 0)
    else:
        with pytest.raises(RingSpiceError, match="falling edges of n2"):
            mixed.read(log, 0)


# real runs

@pytest.fixture(scope="module")
def sg13g2():
    ring = RINGS["ring_sg13g2"]
    libraries = {ref: library(ref, BUILD) for ref in ring.libraries}
    return ring, libraries, simulate_ring(ring, libraries, BUILD, CACHE, SG13G2_PERIOD_S)


def test_sg13g2_ring_runs_steadily(sg13g2):
    _, _, run = sg13g2
    assert run.ring == "ring_sg13g2"
    assert run.cached or 0.0 < run.cpu_s < 10.0
    assert 150e-12 < run.period_s < 350e-12
    assert len(run.periods) == 5
    assert run.period_s == pytest.approx(sum(run.periods) / 5, rel=1e-12)
    assert run.step_s == pytest.approx(SG13G2_PERIOD_S / 400)
    assert run.stop_s == pytest.approx(14 * SG13G2_PERIOD_S)


def test_half_the_step_gives_the_same_period(sg13g2):
    ring, libraries, run = sg13g2
    finer = simulate_ring(ring, libraries, BUILD, CACHE, SG13G2_PERIOD_S, step_divisor=800)
    assert finer.step_s == pytest.approx(run.step_s / 2)
    assert finer.period_s == pytest.approx(run.period_s, rel=0.002)


def test_period_is_ten_stage_delays_by_hand(sg13g2):
    ring, libraries, run = sg13g2
    written = libraries["sg13g2_stdcell"]
    header = written.header()
    group = group_of(timing_groups(written.path, "sg13g2_inv_4", "Y", "A"), {})
    _, _, pin = written_capacitance(written.path, "sg13g2_inv_4", "A")
    load = pin + ring.stage_wire(ring.stages[0]).capacitance_f / header.cap_scale

    # an output rises on a falling input, so cell_rise takes the falling slew
    rise = interp.bilinear(group.index_1, group.index_2, group.tables["cell_rise"], run.fall_slew, load)
    fall = interp.bilinear(group.index_1, group.index_2, group.tables["cell_fall"], run.rise_slew, load)
    hand = len(ring.stages) * (rise + fall) * header.time_scale

    # a lap takes every stage once rising and once falling; half or twice that is far outside 25 %
    assert run.period_s == pytest.approx(hand, rel=0.25)


def test_ring_deck_wire_other_than_the_spef_fails():
    ring_deck = deck("ring_sg13g2")
    text = ring_deck.render()
    assert check_wires(text, ring_deck.ring, "case", RingSpiceError) == text
    line, = [line for line in text.splitlines() if line.startswith("rwire_loop_out_4 ")]
    name, first, second, value = line.split()
    doubled = text.replace(line, f"{name} {first} {second} {2 * float(value):.6e}")
    with pytest.raises(RingSpiceError, match=r"net loop_out has 46\.4\d* ohm of resistance where the SPEF has 42\.18\d* ohm"):
        check_wires(doubled, ring_deck.ring, "case", RingSpiceError)

    # the fanout-4 ring carries no wire on either side
    bare = deck("ring_sg13g2_fo4")
    assert check_wires(bare.render(), bare.ring, "case", RingSpiceError)


def test_closed_ring_slew_is_measured_at_stage_one():
    # at the far end of loop_out's wire in a wired ring, on loop_out itself in a fanout-4 ring
    for name, node in (("ring_sg13g2", "loop_out_end"), ("ring_sg13g2_fo4", "loop_out")):
        text = deck(name).render()
        lines = [line for line in text.splitlines() if line.startswith("meas tran loop_out_") and "_slew " in line]
        assert len(lines) == 2
        assert all(f"trig v({node}) " in line and f"targ v({node}) " in line for line in lines), lines
