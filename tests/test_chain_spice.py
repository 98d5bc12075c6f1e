import dataclasses
import re
from pathlib import Path

import pytest

from buoytrip.liberty import interp
from buoytrip.characterize.capacitance import written_capacitance
from buoytrip.characterize.caseanalysis import group_of, timing_groups
from buoytrip.paths.chain import load_chains, library
from buoytrip.paths.chain_spice import STEP_DIVISOR, ChainDeck, ChainSpiceError, check_wires, simulate_chain
from buoytrip.paths.spef import elmore_s
from buoytrip.characterize.spice import deck_key

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CACHE = BUILD / "cache"
CHAINS = {chain.name: chain for chain in load_chains(ROOT / "rings" / "chains.toml")}
VDD = 1.8


def samples(chain):
    """the chain's libraries, read from the committed samples"""
    found = {}
    for ref in chain.libraries:
        written = library(ref, BUILD)
        found[ref] = dataclasses.replace(written, path=ROOT / "liberty" / written.path.name)
    return found


def deck(name):
    chain = CHAINS[name]
    return ChainDeck(chain, samples(chain), BUILD)


def meas_line(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"meas tran {name} ")]
    assert len(found) == 1, name
    return found[0]


# rendered deck

def test_hdll_variant_levels_and_ramp_by_hand():
    text = deck("variant_hdll_hd").render()
    assert text.startswith("* buoytrip chain variant_hdll_hd: ")

    # n1 is driven by hdll r70f30 (70 % rising, 30 % falling) and loaded by hd r30f70 at 50 %
    assert meas_line(text, "n1_rise_out_first").endswith("when v(n1)=1.260000e+00 rise=1")
    assert meas_line(text, "n1_fall_out_first").endswith("when v(n1)=5.400000e-01 fall=1")
    assert meas_line(text, "n1_rise_far_first").endswith("when v(n1_end)=1.260000e+00 rise=1")
    assert meas_line(text, "n1_rise_in_first").endswith("when v(n1_end)=9.000000e-01 rise=1")
    assert meas_line(text, "n2_rise_out_first").endswith("when v(n2)=5.400000e-01 rise=1")
    assert meas_line(text, "n1_fall_pslew").endswith(
        "trig v(n1) val=1.440000e+00 fall=1 targ v(n1) val=3.600000e-01 fall=1")
    assert meas_line(text, "n1_fall_dslew").endswith(
        "trig v(n1_end) val=1.440000e+00 fall=1 targ v(n1_end) val=3.600000e-01 fall=1")
    assert meas_line(text, "n1_fall_lslew").endswith(
        "trig v(n1_end) val=1.260000e+00 fall=1 targ v(n1_end) val=5.400000e-01 fall=1")

    # 0.1 ns at derate 0.75 between 20 % and 80 % is a 125 ps ramp from rail to rail
    assert "vin in 0 pwl(0 0 5.000000e-11 0 1.750000e-10 1.8 " in text
    assert "xu1 in VGND VNB VPB VPWR n1 sky130_fd_sc_hdll__inv_1" in text
    assert "xu2 n1_end VGND VNB VPB VPWR n2 sky130_fd_sc_hd__inv_1" in text

    # 50 um of met1, 0.125 ohm/sq at 0.14 um wide, in ten sections
    assert "rwire_n1_1 n1 n1_1 4.464286e+00" in text
    assert "rwire_n1_10 n1_9 n1_end 4.464286e+00" in text


def wire_elements(text, net):
    """[(node, node, ohms)] and [(node, farads)] of a net's wire in a rendered deck"""
    resistors = [line.split() for line in text.splitlines() if line.startswith(f"rwire_{net}_")]
    capacitors = [line.split() for line in text.splitlines() if line.startswith(f"cwire_{net}_")]
    assert all(ground == "0" for _, _, ground, _ in capacitors)
    return ([(first, second, float(ohms)) for _, first, second, ohms in resistors],
            [(node, float(farads)) for _, node, _, farads in capacitors])


def test_wired_net_is_an_rc_line_to_its_load():
    chain = CHAINS["kit_hd_hdll"]
    text = deck("kit_hd_hdll").render()
    wire = chain.stage_wire(chain.stages[0])

    # 1 mm of met1 in the sky130 technology LEF
    assert wire.resistance_ohm == pytest.approx(0.125 / 0.14 * 1000.0)
    assert wire.capacitance_f == pytest.approx((2.57784e-5 * 0.14 + 2.0 * 4.0567e-5) * 1000.0 * 1e-12)

    resistors, capacitors = wire_elements(text, "n1")
    nodes = ["n1"] + [f"n1_{number}" for number in range(1, 10)] + ["n1_end"]
    assert [(first, second) for first, second, _ in resistors] == list(zip(nodes, nodes[1:]))
    assert sum(ohms for _, _, ohms in resistors) == pytest.approx(wire.resistance_ohm, rel=1e-6)
    assert sorted(node for node, _ in capacitors) == sorted(nodes)
    assert sum(farads for _, farads in capacitors) == pytest.approx(wire.capacitance_f, rel=1e-6)
    assert "xu2 n1_end VGND VNB VPB VPWR n2 sky130_fd_sc_hdll__inv_1" in text

    # the open net after the load cell carries its wire and the pin load of port out at the far end
    assert "xu3 n2_end VGND VNB VPB VPWR out sky130_fd_sc_hd__inv_1" in text
    assert len(wire_elements(text, "out")[0]) == 10
    assert [line for line in text.splitlines() if line.startswith("cload_")] == ["cload_out out_end 0 2.000000e-14"]


def test_ties_follow_the_pin_order():
    text = deck("kit_mixed").render()
    assert "xu2 n1_end VPWR VGND VNB VPB VPWR n2 sky130_fd_sc_hdll__nand2_1" in text
    assert "xu3 n2_end VPWR VGND VGND VNB VPB VPWR out sky130_fd_sc_hd__a21oi_2" in text


def test_step_is_a_twentieth_of_the_fastest_edge():
    mixed = deck("kit_mixed")
    assert mixed.step_s <= min(mixed.ramps.values()) / STEP_DIVISOR
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", mixed.render(), re.MULTILINE)
    assert float(tran.group(1)) == float(tran.group(3)) == pytest.approx(mixed.step_s, rel=1e-6)
    # buf_8 into the nand2_1 pin edges far faster than the 167 ps input ramp
    assert mixed.step_s < 0.5 * min(mixed.ramps.values()) / STEP_DIVISOR


def test_missing_library_netlist_or_file_fails(tmp_path):
    chain = CHAINS["kit_hd_hdll"]
    libraries = samples(chain)
    with pytest.raises(ChainSpiceError, match="no library given for sky130_fd_sc_hdll"):
        ChainDeck(chain, {"sky130_fd_sc_hd": libraries["sky130_fd_sc_hd"]}, BUILD)
    with pytest.raises(ChainSpiceError, match="netlist .* is missing"):
        ChainDeck(chain, libraries, tmp_path)
    absent = dict(libraries, sky130_fd_sc_hdll=dataclasses.replace(libraries["sky130_fd_sc_hdll"], path=tmp_path / "absent.lib"))
    with pytest.raises(ChainSpiceError, match="is not written"):
        ChainDeck(chain, absent, BUILD)


def test_libraries_at_other_voltages_fail(tmp_path):
    chain = CHAINS["kit_hd_hdll"]
    libraries = samples(chain)
    source = libraries["sky130_fd_sc_hdll"].path
    moved = tmp_path / source.name
    moved.write_text(source.read_text().replace("\n    voltage : 1.8000000000;", "\n    voltage : 1.7000000000;"))
    libraries["sky130_fd_sc_hdll"] = dataclasses.replace(libraries["sky130_fd_sc_hdll"], path=moved)
    with pytest.raises(ChainSpiceError, match="disagree on oc_voltage"):
        ChainDeck(chain, libraries, BUILD)


# real runs

@pytest.fixture(scope="module")
def runs():
    return {name: simulate_chain(CHAINS[name], samples(CHAINS[name]), BUILD, CACHE) for name in ("kit_hd_hdll", "variant_hdll_hd")}


def test_sessions_stay_within_budget(runs):
    for run in runs.values():
        assert run.cached or 0.0 < run.cpu_s < 10.0


def test_equal_trip_points_give_exactly_zero(runs):
    # the far crossing and the load's trip point are one measurement at 50 %, so only the wire is left
    for start in runs["kit_hd_hdll"].starts:
        assert [net.term_s for net in start.nets] == [0.0, 0.0]
        assert [net.delay_s for net in start.nets] == [net.wire_s for net in start.nets]
        assert start.net("n1").wire_s > 10e-12


def test_edges_follow_the_inverters(runs):
    run = runs["kit_hd_hdll"]
    assert [net.edge for net in run.start("rise").nets] == ["fall", "rise"]
    assert [net.edge for net in run.start("fall").nets] == ["rise", "fall"]
    for start in run.starts:
        assert start.input_slew == pytest.approx(0.1, rel=1e-4)
        assert start.chain_delay_s == start.nets[-1].load_time_s - start.input_time_s
        assert start.nets[-1].load == "u3/A"


def test_slew_in_each_library_units(runs):
    # hd (derate 1.0) into hdll (derate 0.75) at the same 20 % and 80 % of the load pin: one time, two numbers
    for start in runs["kit_hd_hdll"].starts:
        net = start.net("n1")
        assert net.load_slew == pytest.approx(net.far_slew / 0.75, rel=1e-6)


def test_hdll_rising_into_hd_is_negative_by_hand(runs):
    net = runs["variant_hdll_hd"].start("fall").net("n1")
    assert net.edge == "rise"
    assert net.delay_s < 0.0

    # straight edge at the load pin from 70 % down to 50 %: a third of the 20 % to 80 % time, which is 0.75 x the slew
    hand = -(70.0 - 50.0) / (80.0 - 20.0) * 0.75 * net.far_slew * 1e-9
    assert net.term_s == pytest.approx(hand, rel=0.1)
    falling = runs["variant_hdll_hd"].start("rise").net("n1")
    assert falling.edge == "fall"
    assert falling.term_s != pytest.approx(hand, rel=0.1)


def test_first_stage_against_the_written_table(runs):
    chain = CHAINS["kit_hd_hdll"]
    hd, hdll = samples(chain).values()
    group = group_of(timing_groups(hd.path, "sky130_fd_sc_hd__inv_1", "Y", "A"), {})
    rise_pin, fall_pin, _ = written_capacitance(hdll.path, "sky130_fd_sc_hdll__inv_1", "A")
    wire = chain.stage_wire(chain.stages[0])

    def table(name, pin):
        return interp.bilinear(group.index_1, group.index_2, group.tables[name], 0.1, wire.capacitance_f * 1e12 + pin)

    def between_the_ends(start, delay):
        return start.stage_delay_s(0) * 1e9 < delay < (start.stage_delay_s(0) + start.net("n1").wire_s) * 1e9

    # the 893 ohm of n1 hides part of its 85 fF from u1, so u1/Y crosses before the table's lumped load
    # would and u2/A after it
    run = runs["kit_hd_hdll"]
    falling, rising = run.start("rise"), run.start("fall")
    assert between_the_ends(falling, table("cell_fall", fall_pin))
    assert between_the_ends(rising, table("cell_rise", rise_pin))
    assert falling.net("n1").driver_slew == pytest.approx(table("fall_transition", fall_pin), rel=0.05)
    assert rising.net("n1").driver_slew == pytest.approx(table("rise_transition", rise_pin), rel=0.05)
    # a swapped edge lies outside
    assert not between_the_ends(falling, table("cell_rise", fall_pin))
    assert not between_the_ends(rising, table("cell_fall", rise_pin))


def test_long_wire_against_elmore(runs):
    # the edges at u1/Y take several times the wire's RC, so the far end follows about one Elmore delay later
    chain = CHAINS["kit_hd_hdll"]
    hdll = samples(chain)["sky130_fd_sc_hdll"]
    rise_pin, fall_pin, _ = written_capacitance(hdll.path, "sky130_fd_sc_hdll__inv_1", "A")
    wire = chain.stage_wire(chain.stages[0])
    for start in runs["kit_hd_hdll"].starts:
        net = start.net("n1")
        pin = rise_pin if net.edge == "rise" else fall_pin
        assert net.wire_s == pytest.approx(elmore_s(wire, pin * 1e-12), rel=0.05)


# log checks, on the stored log of a real run

@pytest.fixture(scope="module")
def stored(runs):
    chain_deck = deck("variant_hdll_hd")
    key = deck_key(chain_deck.render(), chain_deck.setup, tuple(chain_deck.netlists.values()))
    return chain_deck, (CACHE / f"{key}.out").read_text()


def replaced(log, name, text):
    pattern = re.compile(rf"^{name}\s*=.*$", re.MULTILINE)
    assert len(pattern.findall(log)) == 1, name
    return pattern.sub(lambda _: text, log)


def value(log, name):
    return float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE).group(1))


def test_stored_log_reads(stored):
    chain_deck, log = stored
    assert [start.edge for start in chain_deck.read(log, 0)] == ["rise", "fall"]


@pytest.mark.parametrize("change, message", [
    (lambda log: replaced(log, "n1_rise_in_first", ""), "no n1_rise_in_first"),
    (lambda log: replaced(log, "n2_fall_lslew",
                          "Error: measure  n2_fall_lslew  trig : out of interval\n meas tran n2_fall_lslew failed!"),
     "ngspice reported"),
    (lambda log: log + "\nError: no such vector n9\n", "ngspice reported"),
    (lambda log: log + "\nWarning: singular matrix avoided\n", "ngspice reported"),
    (lambda log: log.replace("buoytrip chain variant_hdll_hd done", ""), "does not end"),
    (lambda log: log + "\nn1_v0 = 0.0\n", "twice"),
    (lambda log: replaced(log, "n1_v0", "n1_v0 = nan"), "not finite"),
    (lambda log: replaced(log, "n1_v0", "n1_v0 = 1.8V"), "not a number"),
])
def test_faulty_log_fails(stored, change, message):
    chain_deck, log = stored
    with pytest.raises(ChainSpiceError, match=message):
        chain_deck.read(change(log), 0)


@pytest.mark.parametrize("offset, passes", [(0.0179, True), (0.0181, False)])
def test_settling_just_inside_and_past(stored, offset, passes):
    # in rises, so n1 falls and n2 rises before the falling input edge
    chain_deck, log = stored
    for name, level in (("n1_v1", offset), ("n2_v1", VDD - offset)):
        changed = replaced(log, name, f"{name} = {level:.6e}")
        if passes:
            chain_deck.read(changed, 0)
        else:
            with pytest.raises(ChainSpiceError, match="not within 1 %"):
                chain_deck.read(changed, 0)


def test_second_crossing_fails(stored):
    chain_deck, log = stored
    first = value(log, "n2_fall_out_first")
    with pytest.raises(ChainSpiceError, match="more than once"):
        chain_deck.read(replaced(log, "n2_fall_out_last", f"n2_fall_out_last = {first + 2e-15:.9e}"), 0)


def test_crossing_outside_its_window_fails(stored):
    chain_deck, log = stored
    early = value(log, "n2_rise_out_first") + chain_deck.t2 - chain_deck.t0
    late = value(log, "n2_fall_out_first") - chain_deck.t2 + chain_deck.t0
    for name, time in (("n2_rise_out", early), ("n2_fall_out", late)):
        changed = replaced(replaced(log, f"{name}_first", f"{name}_first = {time:.9e}"), f"{name}_last", f"{name}_last = {time:.9e}")
        with pytest.raises(ChainSpiceError, match="no single input edge"):
            chain_deck.read(changed, 0)


@pytest.mark.parametrize("factor, passes", [(1.001, True), (0.999, False)])
def test_edge_just_over_and_under_twenty_steps(stored, factor, passes):
    chain_deck, log = stored
    changed = replaced(log, "n2_rise_pslew", f"n2_rise_pslew = {factor * STEP_DIVISOR * chain_deck.step_s:.9e}")
    if passes:
        chain_deck.read(changed, 0)
    else:
        with pytest.raises(ChainSpiceError, match="under 20 steps"):
            chain_deck.read(changed, 0)


# log checks, on a hand-written log

NET_GAP_S = 200e-12
WIRE_S = 40e-12
TERM_S = 15e-12
SLEWS_S = {"p": 100e-12, "d": 110e-12, "l": 120e-12}


def written_log(chain_deck):
    """every net edge NET_GAP_S after the one before, its far node WIRE_S after its driver pin and the load's
    trip point TERM_S after that, for a chain of inverting stages"""
    vdd = chain_deck.vdd
    lines = []
    for index, net in enumerate(chain_deck.nets + [chain_deck.open]):
        levels = (0.0, vdd, 0.0) if index % 2 == 0 else (vdd, 0.0, vdd)
        for node in dict.fromkeys((net.name, net.far)):
            lines += [f"{node}_v{number} = {level:.6e}" for number, level in enumerate(levels)]
    for index, net in enumerate(chain_deck.nets):
        for edge in ("rise", "fall"):
            begin = chain_deck.t0 if (edge == "rise") == (index % 2 == 0) else chain_deck.t2
            driver = begin + (index + 1) * NET_GAP_S
            times = {"out": driver, "far": driver + WIRE_S, "in": driver + WIRE_S + TERM_S}
            for role in chain_deck.levels(net, edge):
                lines += [f"{net.name}_{edge}_{role}_{which} = {times.get(role, driver):.9e}" for which in ("first", "last")]
            lines += [f"{net.name}_{edge}_{prefix}slew = {SLEWS_S[prefix]:.6e}" for prefix in chain_deck.slews(net)]
    lines.append(f"buoytrip chain {chain_deck.chain.name} done")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def written():
    chain_deck = deck("kit_hd_hdll")
    return chain_deck, written_log(chain_deck)


def test_written_log_splits_each_delay_at_the_far_node(written):
    chain_deck, log = written
    starts = chain_deck.read(log, 0)
    assert [[net.edge for net in start.nets] for start in starts] == [["fall", "rise"], ["rise", "fall"]]
    for start in starts:
        for net in start.nets:
            assert net.wire_s == pytest.approx(WIRE_S, rel=1e-6)
            assert net.term_s == pytest.approx(TERM_S, rel=1e-6)
            assert net.wire_s + net.term_s == pytest.approx(net.delay_s, abs=1e-18)

        # hd drives n1 and hdll (derate 0.75) loads it
        net = start.net("n1")
        assert (net.driver_slew, net.far_slew, net.load_slew) == pytest.approx((0.1, 0.11, 0.12 / 0.75), rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda log: replaced(log, "n1_rise_far_first", ""), "no n1_rise_far_first"),
    (lambda log: replaced(log, "n1_end_v1", "n1_end_v1 = 9.000000e-01"), "n1_end is at 0.9 V"),
])
def test_written_log_fails_on_its_far_node(written, change, message):
    chain_deck, log = written
    with pytest.raises(ChainSpiceError, match=message):
        chain_deck.read(change(log), 0)


def test_deck_wire_other_than_the_spef_fails():
    chain_deck = deck("kit_hd_hdll")
    text = chain_deck.render()
    assert check_wires(text, chain_deck.chain, "case") == text

    # twice the capacitance of one end of a 50 um net, and the resistance of one section just past seven digits
    line, = [line for line in text.splitlines() if line.startswith("cwire_n2_11 ")]
    name, node, ground, value = line.split()
    doubled = text.replace(line, f"{name} {node} {ground} {2 * float(value):.6e}")
    with pytest.raises(ChainSpiceError, match=r"case: net n2 has 4\.4\d* fF of capacitance where the SPEF has 4\.23\d* fF"):
        check_wires(doubled, chain_deck.chain, "case")
    line, = [line for line in text.splitlines() if line.startswith("rwire_n1_3 ")]
    name, first, second, value = line.split()
    for factor, fails in ((1.00005, False), (1.0002, True)):
        changed = text.replace(line, f"{name} {first} {second} {float(value) * factor:.6e}")
        if fails:
            with pytest.raises(ChainSpiceError, match="net n1 has .* ohm of resistance"):
                check_wires(changed, chain_deck.chain, "case")
        else:
            check_wires(changed, chain_deck.chain, "case")

    # a wire missing from the deck
    missing = "\n".join(line for line in text.splitlines() if not line.startswith(("rwire_out_", "cwire_out_")))
    with pytest.raises(ChainSpiceError, match="net out carries a wire in the SPEF and none in the deck"):
        check_wires(missing, chain_deck.chain, "case")
