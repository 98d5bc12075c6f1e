import io
import os
import subprocess
from pathlib import Path

import pytest

from buoytrip.characterize.cell import CellCharacterizer, edge_values, worst_over_states
from buoytrip.characterize.session import (
    LEAD_S,
    SLEW_MARGIN,
    UNMEASURED_EXIT,
    ArcDeck,
    CharacterizeError,
    Expect,
    Point,
    Result,
    State,
    Thresholds,
    evaluate,
    expectation,
    first_estimate,
    read_session,
    run_points,
)
from buoytrip.liberty.header import read_kit_header
from buoytrip.kits import get_kit
from buoytrip.characterize.netlist import extract_subckt, plain_netlist, ports
from buoytrip.characterize.spice import ModelSetup, Runner, measurements, model_setup, sky130_section

HD = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SAMPLE = ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib"
BUF = "sky130_fd_sc_hd__buf_8"


class Arc:
    related_pin = "A"
    pin = "X"


def hd_deck(folder, cell):
    kit = get_kit(HD)
    text = plain_netlist(kit, cell)
    path = folder / f"{cell}.sp"
    path.write_text(text)
    header = read_kit_header(HD, CORNER)
    setup = model_setup(kit, CORNER)
    deck = ArcDeck(cell, path, ports(extract_subckt(text, cell)), cell, kit.supplies, setup, header, header.oc_temperature)
    return deck, setup


@pytest.fixture(scope="module")
def buf8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf8")
    return (*hd_deck(folder, BUF), folder)


def literal(deck, slew, expect=None, smallest=None):
    if expect is None:
        expect, smallest = first_estimate(deck.thresholds, slew)
    return Expect("literal", expect, smallest)


def simulate(deck, setup, folder, name, slew, load, expect=None, smallest=None):
    point = Point(State(Arc(), {}, "positive"), slew, load, name="p0", expect=literal(deck, slew, expect, smallest))
    runner = Runner(folder / name, setup, folder / "cache")
    return run_points(deck, runner, [point], name, io.StringIO())[0]["p0"]


def pilot_points(deck, slew, load):
    # as the flow does: two small loads at the fastest input set the expectation
    state = State(Arc(), {}, "positive")
    pilot = [Point(state, 0.01, c, name=f"p{n}", expect=literal(deck, 0.01)) for n, c in enumerate((0.0005, 0.00232079))]
    expect = expectation({(0.01, p.load): p.name for p in pilot}, slew, load, deck.thresholds, [(p.load, p.name) for p in pilot])
    return pilot + [Point(state, slew, load, name="p2", expect=expect)]


def piloted(deck, setup, folder, name, slew, load):
    runner = Runner(folder / name, setup, folder / "cache")
    return run_points(deck, runner, pilot_points(deck, slew, load), name, io.StringIO())[0]["p2"]


def session(deck, setup, folder, name, points):
    """(outcome, log, exit status) of one session without retries"""
    runner = Runner(folder / name, setup, folder / "cache")
    found = {}

    def read(output, code):
        found.update(output=output, code=code)
        return read_session(deck, points, output, code)

    outcome = runner.run(deck.render(points, name), name, read=read, accept=(0, UNMEASURED_EXIT))
    return outcome, found["output"], found["code"]


def test_negative_delay_is_measured(buf8):
    # R1: a slow input on buf_8 crosses the output trip point before the input's own
    deck, setup, folder = buf8
    result = piloted(deck, setup, folder, "r1", 5.0, 0.0005)
    assert result.delay_1 < 0.0
    assert -60e-12 < result.delay_1 < -5e-12


def test_largest_load_settles(buf8):
    # R2: 5 pF at the fastest input needs about 21 ns; the pilot sets the expectation
    deck, setup, folder = buf8
    result = piloted(deck, setup, folder, "r2", 0.01, 5.0)
    assert 3e-9 < result.delay_1 < 7e-9
    assert 4e-9 < result.slew_1 < 10e-9


def test_unsettled_point_fails_after_three_retries(buf8):
    # the first guess at 5 pF is far too short, and eight times it still is
    deck, setup, folder = buf8
    with pytest.raises(CharacterizeError, match="no output crossing|not settled"):
        simulate(deck, setup, folder, "short", 0.01, 5.0)


def test_time_step_does_not_move_the_fastest_point(buf8):
    # R3: the fastest point at two step sizes
    deck, setup, folder = buf8
    expect, smallest = first_estimate(deck.thresholds, 0.01)
    coarse = simulate(deck, setup, folder, "r3_coarse", 0.01, 0.0005, expect, smallest)
    fine = simulate(deck, setup, folder, "r3_fine", 0.01, 0.0005, expect, smallest / 4)
    assert abs(coarse.delay_1 - fine.delay_1) < 0.2e-12
    assert abs(coarse.delay_2 - fine.delay_2) < 0.2e-12


def test_time_step_at_the_largest_load(buf8):
    # a step of a twentieth of the 6.5 ns output edge alone moved this delay by 44 ps
    deck, setup, folder = buf8
    expect = (5e-9, 7e-9, 5e-9, 7e-9)
    product = simulate(deck, setup, folder, "step_product", 0.629961, 5.0, expect, 6.5e-9)
    fine = simulate(deck, setup, folder, "step_fine", 0.629961, 5.0, expect, 6.5e-9 / 64)
    assert abs(product.delay_1 - fine.delay_1) < 5e-12
    assert abs(product.delay_2 - fine.delay_2) < 5e-12


def test_section_files_match_lib_statement(buf8):
    # R4: the tt section's files included directly give the .lib result
    deck, setup, folder = buf8
    library, _ = sky130_section("tt")
    through_lib = ModelSetup((f".lib {library} tt",), setup.init_lines, (library,))
    lib_deck = ArcDeck(deck.cell, deck.netlist_path, deck.ports, deck.subckt, deck.supplies, through_lib,
                       read_kit_header(HD, CORNER), deck.temperature)
    expect, smallest = first_estimate(deck.thresholds, 0.0793701)
    direct = simulate(deck, setup, folder, "r4_direct", 0.0793701, 0.0107722, expect, smallest / 4)
    via_lib = simulate(lib_deck, through_lib, folder, "r4_lib", 0.0793701, 0.0107722, expect, smallest / 4)
    assert abs(direct.delay_1 - via_lib.delay_1) < 0.01e-12
    assert abs(direct.slew_2 - via_lib.slew_2) < 0.01e-12


def test_deck_uses_header_trip_points(buf8):
    deck, _, _ = buf8
    text = deck.render([Point(State(Arc(), {}, "negative"), 0.1, 0.01, name="p0", expect=literal(deck, 0.1))], "t")
    delay = [line for line in text.splitlines() if line.startswith("meas tran p0_d1")][0]
    assert "trig v(A) val=9.000000e-01 rise=1" in delay
    assert "targ v(X) val=9.000000e-01 fall=1" in delay
    slew = [line for line in text.splitlines() if line.startswith("meas tran p0_s1")][0]
    assert "val=1.440000e+00 fall=1" in slew.split("targ")[0]
    assert "val=3.600000e-01 fall=1" in slew.split("targ")[1]


def test_slew_definitions_use_fixed_shares_of_the_swing(buf8):
    # the 20-80 and 10-90 lines of a falling output, whatever the library's slew thresholds
    deck, _, _ = buf8
    text = deck.render([Point(State(Arc(), {}, "negative"), 0.1, 0.01, name="p0", expect=literal(deck, 0.1))], "t")
    narrow = [line for line in text.splitlines() if line.startswith("meas tran p0_n1")][0]
    wide = [line for line in text.splitlines() if line.startswith("meas tran p0_w1")][0]
    assert "val=1.440000e+00 fall=1" in narrow.split("targ")[0] and "val=3.600000e-01 fall=1" in narrow.split("targ")[1]
    assert "val=1.620000e+00 fall=1" in wide.split("targ")[0] and "val=1.800000e-01 fall=1" in wide.split("targ")[1]


def test_straight_ramp_gives_four_thirds(tmp_path):
    # a follower cell passes the deck's straight input ramp to its output: by hand, slew 0.1 ns at the hd
    # thresholds (20-80 %, derate 1) is a 0.1 ns / 0.6 rail-to-rail ramp, so 100 ps from 20 to 80 % and
    # 133.3 ps from 10 to 90 %, 4/3 of it
    kit = get_kit(HD)
    cell = "ramp_follower"
    text = f".subckt {cell} A VGND VNB VPB VPWR X\ne_follow X VGND A VGND 1\n.ends\n"
    path = tmp_path / f"{cell}.sp"
    path.write_text(text)
    header = read_kit_header(HD, CORNER)
    setup = model_setup(kit, CORNER)
    deck = ArcDeck(cell, path, ports(extract_subckt(text, cell)), cell, kit.supplies, setup, header, header.oc_temperature)
    found = simulate(deck, setup, tmp_path, "ramp", 0.1, 0.01)
    for narrow, wide in ((found.narrow_1, found.wide_1), (found.narrow_2, found.wide_2)):
        assert narrow == pytest.approx(100e-12, rel=1e-3)
        assert wide == pytest.approx(400e-12 / 3, rel=1e-3)
        assert wide / narrow == pytest.approx(4 / 3, rel=1e-3)
    # the library's own slew, 20-80 % in hd, is the same crossing pair
    assert found.slew_1 == pytest.approx(found.narrow_1, rel=1e-9)


class InverterArc:
    related_pin = "A"
    pin = "Y"


def test_inverter_edge_is_rounder_than_a_ramp(tmp_path):
    # a real output edge has slower tails than a straight ramp, so its 10-90 % time exceeds 4/3 of its 20-80 %
    deck, setup = hd_deck(tmp_path, "sky130_fd_sc_hd__inv_1")
    point = Point(State(InverterArc(), {}, "negative"), 0.1, 0.01, name="p0", expect=literal(deck, 0.1))
    runner = Runner(tmp_path / "inv", setup, tmp_path / "cache")
    found = run_points(deck, runner, [point], "inv", io.StringIO())[0]["p0"]
    for narrow, wide in ((found.narrow_1, found.wide_1), (found.narrow_2, found.wide_2)):
        assert 1.2 < wide / narrow < 1.7
    # hd's slew thresholds are 20 and 80 %, so each edge's 20-80 % time is its own measured transition; the
    # output's rise and fall differ by more than the tolerance, so a swapped edge fails here
    assert found.narrow_1 == pytest.approx(found.slew_1, rel=1e-9)
    assert found.narrow_2 == pytest.approx(found.slew_2, rel=1e-9)
    assert abs(found.slew_1 - found.slew_2) > 0.1 * found.slew_1


def test_ramp_follows_derate():
    header = read_kit_header("sky130_fd_sc_hdll", CORNER)
    thresholds = Thresholds.from_header(header)
    # 0.4 ns at derate 0.75 is 0.3 ns between 20 % and 80 %, so 0.5 ns rail to rail
    assert thresholds.ramp(0.4, "rise") == pytest.approx(0.5e-9)


def result(delay_1, slew_1, delay_2, slew_2):
    return Result(delay_1, delay_2, slew_1, slew_2, 0.0, 0.0, 1, slew_1, slew_2, slew_1, slew_2)


class Grid:
    def __init__(self, states, results):
        self.states = states
        self.results = results


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_state_in_both_orders(order):
    states = [State(Arc(), {"B": 0}, "negative"), State(Arc(), {"B": 1}, "negative")]
    values = [result(10e-12, 30e-12, 20e-12, 40e-12), result(12e-12, 25e-12, 18e-12, 45e-12)]
    states = [states[i] for i in order]
    values = [values[i] for i in order]
    grid = Grid(states, {(i, 0.1, 0.01): values[i] for i in range(2)})
    best = worst_over_states(grid, 0.1, 0.01, 1.0)
    # negative sense: input rise gives cell_fall
    assert best["cell_fall"][0] == pytest.approx(12e-12)
    assert best["cell_rise"][0] == pytest.approx(20e-12)
    assert best["fall_transition"][0] == pytest.approx(30e-12)
    assert best["rise_transition"][0] == pytest.approx(45e-12)
    assert states[best["cell_fall"][1]].side == {"B": 1}


def test_missing_state_result_fails():
    grid = Grid([State(Arc(), {}, "positive")], {})
    with pytest.raises(CharacterizeError):
        worst_over_states(grid, 0.1, 0.01, 1.0)


def test_unknown_sense_fails():
    with pytest.raises(CharacterizeError):
        worst_over_states(Grid([State(Arc(), {}, "sideways")], {(0, 0.1, 0.01): result(1, 1, 1, 1)}), 0.1, 0.01, 1.0)


def test_reported_offgrid_error_matches_hand_calculation(tmp_path):
    # a 2 x 2 grid of sg13g2_inv_4 and its one centre point, reworked from the measurement records
    job = CellCharacterizer(
        "sg13g2_stdcell", "typ_1p20V_25C", "inv_4", tmp_path / "build", tmp_path / "cache",
        log=io.StringIO(), axes={("Y", "A"): ([0.05, 0.4], [0.005, 0.1])},
    )
    job.prepare()
    grid = job.grids[0]
    job.simulate({0: job.grid_pairs(grid) | job.offgrid_pairs(grid)}, "grid")
    checks = job.compare(grid)
    name, slew, load, kind, error, group = [c for c in checks if c.table == "cell_fall" and c.kind == "both"][0]
    assert group == "-"
    assert (slew, load) == (pytest.approx(0.225), pytest.approx(0.0525))

    # negative unate: input rise gives the output fall, delay_1
    corners = [grid.results[(0, s, c)].delay_1 for s in (0.05, 0.4) for c in (0.005, 0.1)]
    hand_table = 0.25 * sum(corners)
    hand_spice = grid.results[(0, slew, load)].delay_1
    assert error.table_s == pytest.approx(hand_table, rel=1e-6)
    assert error.reference_s == pytest.approx(hand_spice, rel=1e-9)
    assert error.error_s == pytest.approx(hand_table - hand_spice, rel=1e-6, abs=1e-16)
    assert error.error_pct == pytest.approx(100 * (hand_table - hand_spice) / abs(hand_spice), rel=1e-6)

    # the summary reports the check furthest past its allowance, in ps
    furthest = max(checks, key=lambda check: abs(check[4].error_s) / check[4].allowance_s)
    arc = job.summary([])["arcs"][0]
    assert arc["worst_error_ps"] == pytest.approx(furthest[4].error_s * 1e12, rel=1e-9)
    assert arc["worst_allowance_ps"] == pytest.approx(furthest[4].allowance_s * 1e12, rel=1e-9)
    assert (arc["worst_table"], arc["worst_slew"], arc["worst_load"]) == furthest[:3]
    assert arc["worst_when"] == "-" and arc["timing_groups"] == 1
    assert 0.1 < abs(arc["worst_error_ps"]) < 100


class Info:
    related_pin = "A"
    pin = "X"
    timing_sense = "positive_unate"


class Header:
    time_scale = 1e-9
    cap_scale = 1e-12


def analytic_job(function):
    from buoytrip.characterize.cell import ArcGrid

    job = CellCharacterizer.__new__(CellCharacterizer)
    job.cell = "made_up_cell"
    job.header = Header()
    job.derate = 1.0
    job.log = io.StringIO()
    job.rounds = 0
    job.sessions_run = []

    def simulate(work, purpose):
        job.sessions_run.append(purpose)
        for number, pairs in work.items():
            for slew, load in pairs:
                value = function(slew, load)
                job.grids[number].results[(0, slew, load)] = Result(value, value, value, value, 0.0, 0.0, 1, value, value, value, value)

    job.simulate = simulate
    grid = ArcGrid(Info(), [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [State(Info(), {}, "positive")])
    job.grids = [grid]
    return job, grid


@pytest.mark.parametrize("bent", ["load", "slew"])
def test_refinement_splits_only_the_bent_axis(bent):
    # delay bends like a square root along one axis and is straight along the other
    def function(slew, load):
        bend, straight = (load, slew) if bent == "load" else (slew, load)
        return 1e-9 * (0.5 * (bend / 0.1) ** 0.5 + 0.2 * straight)

    job, grid = analytic_job(function)
    misses = job.characterize_grids()
    assert not misses
    assert job.sessions_run == ["grid"] + [f"refine {n + 1}" for n in range(grid.rounds)]
    rounds = {"slew": grid.slew_rounds, "load": grid.load_rounds}
    other = "slew" if bent == "load" else "load"
    assert rounds[bent] >= 1
    assert rounds[other] == 0
    assert len(grid.index_1 if other == "slew" else grid.index_2) == 3


def test_refinement_stops_after_three_rounds_per_axis():
    # a step that no grid can follow: the table must miss and keep its worst error
    def function(slew, load):
        return 1e-9 * (1.0 if load > 0.0301 else 0.1)

    job, grid = analytic_job(function)
    misses = job.characterize_grids()
    assert misses and misses[0][0] is grid
    assert not misses[0][1][4].passes
    assert grid.load_rounds == 3
    assert grid.slew_rounds == 0


def test_split_is_geometric_inside_and_arithmetic_from_zero():
    from buoytrip.characterize.cell import split

    assert split(0.001, 0.1) == pytest.approx(0.01)
    assert split(0.0, 0.1) == pytest.approx(0.05)


def test_truth_table_of_converted_hdll_nand2(tmp_path):
    job = CellCharacterizer("sky130_fd_sc_hdll", CORNER, "nand2_1", tmp_path / "build", tmp_path / "cache", log=io.StringIO())
    job.prepare()
    assert job.table.inputs == ["A", "B"]
    assert job.table.outputs == ["Y"]
    assert job.table.rows == {(0, 0): {"Y": 1}, (0, 1): {"Y": 1}, (1, 0): {"Y": 1}, (1, 1): {"Y": 0}}
    assert [(g.info.related_pin, g.info.timing_sense, [s.side for s in g.states]) for g in job.grids] == [
        ("A", "negative_unate", [{"B": 1}]),
        ("B", "negative_unate", [{"A": 1}]),
    ]


def test_output_between_rails_is_unclassified():
    from buoytrip.characterize.truth import classify

    assert classify(0.9 * 1.8, 1.8) == 1
    assert classify(0.9 * 1.8 - 1e-6, 1.8) is None
    assert classify(0.1 * 1.8, 1.8) == 0
    assert classify(0.1 * 1.8 + 1e-6, 1.8) is None


def test_missing_operating_point_fails():
    from buoytrip.characterize.truth import TruthError, truth_rows

    with pytest.raises(TruthError):
        truth_rows("row0_y = 1.8\nrow1_y = 0.0\n", ["A", "B"], ["Y"], 1.8)


def flat_thresholds():
    return Thresholds(1.8, 50, 50, 50, 50, 20, 80, 20, 80, 1.0, 1e-9, 1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_expectation_takes_the_nearest_faster_row(reverse):
    measured = {
        (0.1, 0.01): result(10e-12, 20e-12, 11e-12, 21e-12),
        (0.1, 0.03): result(30e-12, 40e-12, 31e-12, 41e-12),
        (0.01, 0.01): result(1e-12, 2e-12, 1e-12, 2e-12),
        (0.01, 0.03): result(3e-12, 4e-12, 3e-12, 4e-12),
    }
    if reverse:
        measured = dict(reversed(list(measured.items())))
    expect, smallest = evaluate(expectation(measured, 0.1, 0.02, flat_thresholds(), pilot=None), {})
    # halfway between the two loads of the 0.1 row, no extra ramp
    assert expect == pytest.approx((20e-12, 30e-12, 21e-12, 31e-12))
    assert smallest == pytest.approx(30e-12)


@pytest.mark.parametrize("slews", [(5e-12, 9e-12), (9e-12, 5e-12)])
def test_expectation_steps_by_the_faster_edge(slews):
    first, second = slews
    measured = {(0.1, 0.01): result(10e-12, first, 10e-12, second), (0.1, 0.02): result(10e-12, first, 10e-12, second)}
    _, smallest = evaluate(expectation(measured, 0.1, 0.015, flat_thresholds(), pilot=None), {})
    assert smallest == pytest.approx(5e-12)


def test_expectation_adds_half_the_longer_ramp():
    measured = {(0.06, 0.01): result(10e-12, 20e-12, 10e-12, 20e-12), (0.06, 0.02): result(10e-12, 20e-12, 10e-12, 20e-12)}
    expect, smallest = evaluate(expectation(measured, 0.12, 0.01, flat_thresholds(), pilot=None), {})
    # ramps of 0.06 ns and 0.12 ns between 20 % and 80 % last 0.1 ns and 0.2 ns rail to rail
    assert expect[0] == pytest.approx(10e-12 + 50e-12)
    assert smallest == pytest.approx(20e-12)


def test_expectation_without_a_bracketing_row_uses_the_pilot():
    pilot = [(0.01, result(10e-12, 20e-12, 10e-12, 20e-12)), (0.02, result(20e-12, 40e-12, 20e-12, 40e-12))]
    measured = {(0.1, 0.01): pilot[0][1], (0.1, 0.02): pilot[1][1]}
    expect, smallest = evaluate(expectation(measured, 0.1, 0.04, flat_thresholds(), pilot), {})
    assert smallest == pytest.approx(80e-12)
    assert expect[0] == pytest.approx(40e-12 + 0.5 * 0.1e-9 / 0.6)


def test_points_of_the_same_session_serve_only_from_a_faster_row():
    # the load midpoint of a row in the same session is expected from the row below, not from its neighbours
    known = {(0.01, 0.01): "p0", (0.01, 0.03): "p1", (0.1, 0.01): "p2", (0.1, 0.02): "p3", (0.1, 0.03): "p4"}
    expect = expectation(known, 0.1, 0.02, flat_thresholds(), [(0.01, "p0"), (0.03, "p1")])
    assert expect.kind == "row"
    assert expect.parents == ("p0", "p1")
    assert expect.fraction == pytest.approx(0.5)
    measured = {(0.1, 0.01): result(1e-12, 2e-12, 1e-12, 2e-12), (0.1, 0.03): result(3e-12, 4e-12, 3e-12, 4e-12)}
    assert expectation(measured, 0.1, 0.02, flat_thresholds(), None).parents == (measured[(0.1, 0.01)], measured[(0.1, 0.03)])


@pytest.mark.parametrize("sense", ["positive", "negative"])
def test_transition_is_divided_by_the_derate(sense):
    # hdll's derate: a written transition is the measured time over 0.75
    measured = result(11e-12, 30e-12, 13e-12, 60e-12)
    rise, rise_slew, fall, fall_slew = edge_values(State(Arc(), {}, sense), measured, 0.75)
    if sense == "positive":
        assert (rise, fall) == (11e-12, 13e-12)
        assert (rise_slew, fall_slew) == (pytest.approx(40e-12), pytest.approx(80e-12))
    else:
        assert (rise, fall) == (13e-12, 11e-12)
        assert (rise_slew, fall_slew) == (pytest.approx(80e-12), pytest.approx(40e-12))


# sessions

def edge_point(deck, name, slew, load, expect):
    return Point(State(Arc(), {}, "positive"), slew, load, name=name, expect=expect)


@pytest.fixture(scope="module")
def broken_session(buf8):
    # p1 is far too short to cross, p2 expects from it, p0 and p3 are sound
    deck, setup, folder = buf8
    extra = deck.thresholds.longest_ramp(0.0793701) - deck.thresholds.longest_ramp(0.01)
    points = [
        edge_point(deck, "p0", 0.01, 0.0005, literal(deck, 0.01)),
        edge_point(deck, "p1", 0.01, 5.0, literal(deck, 0.01)),
        edge_point(deck, "p2", 0.0793701, 5.0, Expect("row", parents=("p1", "p1"), ramp=extra)),
        edge_point(deck, "p3", 0.0793701, 0.0005, Expect("row", parents=("p0", "p0"), ramp=extra)),
    ]
    outcome, output, code = session(deck, setup, folder, "broken", points)
    return deck, setup, folder, points, outcome, output, code


def test_failed_point_stops_only_what_expects_from_it(broken_session):
    # review T3: the point after a failed measurement must not run on a stale expectation
    deck, _, _, points, outcome, output, code = broken_session
    assert code == UNMEASURED_EXIT
    assert isinstance(outcome["p0"], Result) and isinstance(outcome["p3"], Result)
    assert outcome["p1"][0] == "retry" and "no output crossing" in outcome["p1"][1]
    assert outcome["p2"] == "skipped"
    assert "buoytrip unmeasured p1" in output and "buoytrip unmeasured p2" in output
    assert "buoytrip unmeasured p0" not in output and "buoytrip unmeasured p3" not in output
    assert "p2_e_end1" not in output
    assert not [line for line in output.splitlines() if line.startswith("p2_")]


def test_point_that_fails_every_retry_is_named(buf8):
    deck, setup, folder = buf8
    points = [edge_point(deck, "p0", 0.01, 5.0, literal(deck, 0.01)),
              edge_point(deck, "p1", 0.0793701, 5.0, Expect("row", parents=("p0", "p0"), ramp=1e-10))]
    runner = Runner(folder / "named", setup, folder / "cache")
    with pytest.raises(CharacterizeError, match=r"A->X \(no side inputs\) slew 0.01 load 5 \(point p0\): no output crossing"):
        run_points(deck, runner, points, "named", io.StringIO())


def test_control_block_expectation_matches_hand_calculation(broken_session):
    deck, _, _, _, outcome, output, _ = broken_session
    values = measurements(output)
    d1, s1, d2, s2 = (values[f"p0_{key}"] for key in ("d1", "s1", "d2", "s2"))

    # p3 at 0.0793701 ns from p0 at 0.01 ns and the same load; hd has derate 1 and 20/80 % slews
    ramp = 0.0793701e-9 * 100 / 60
    half_extra = 0.5 * (0.0793701e-9 - 0.01e-9) * 100 / 60
    hand = {
        "e_d1": d1 + half_extra,
        "e_s1": s1 + half_extra,
        "e_d2": d2 + half_extra,
        "e_s2": s2 + half_extra,
        "e_step": min(s1, s2, ramp) / 20,
        "e_end1": 50e-12 + ramp + d1 + half_extra + 2.5 * (s1 + half_extra),
        "e_end2": 50e-12 + ramp + d2 + half_extra + 2.5 * (s2 + half_extra),
    }
    for key, value in hand.items():
        assert values[f"p3_{key}"] == pytest.approx(value, rel=2e-5), key
    python, smallest = evaluate(Expect("row", parents=("p0", "p0"), ramp=2 * half_extra), {"p0": outcome["p0"]})
    assert python == pytest.approx((hand["e_d1"], hand["e_s1"], hand["e_d2"], hand["e_s2"]), rel=1e-9)
    assert smallest == pytest.approx(min(s1, s2), rel=1e-9)
    assert LEAD_S == 50e-12 and SLEW_MARGIN == 2.5


def test_point_retried_once_is_accepted(buf8):
    # four tenths of the measured delays and slews at 50 fF: one doubling settles it
    deck, setup, folder = buf8
    expect = Expect("literal", (37.9e-12, 29.3e-12, 41.7e-12, 15.6e-12), 38.96e-12)
    runner = Runner(folder / "once", setup, folder / "cache")
    results, passes = run_points(deck, runner, [edge_point(deck, "p0", 0.01, 0.05, expect)], "once", io.StringIO())
    assert passes == 1
    assert results["p0"].length_factor == 2
    assert 60e-12 < results["p0"].delay_1 < 130e-12


def cut(output, line_start):
    lines = output.splitlines()
    kept = [line for line in lines if not line.startswith(line_start)]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept)


def test_missing_measurement_line_rejects_the_log(broken_session):
    deck, _, _, points, _, output, code = broken_session
    with pytest.raises(CharacterizeError, match=r"point p3\): log rejected"):
        read_session(deck, points, cut(output, "p3_q2 "), code)


def test_unexplained_error_line_rejects_the_log(broken_session):
    deck, _, _, points, _, output, code = broken_session
    garbled = output.replace("buoytrip start p3\n", "buoytrip start p3\nError: no such vector p0_v9\n")
    with pytest.raises(CharacterizeError, match=r"point p3\): ngspice reported"):
        read_session(deck, points, garbled, code)


def test_exit_status_must_agree_with_the_unmeasured_points(broken_session):
    deck, _, _, points, _, output, _ = broken_session
    with pytest.raises(CharacterizeError, match="exited 0 with 2 unmeasured"):
        read_session(deck, points, output, 0)


def test_unmeasured_point_with_complete_log_is_rejected(broken_session):
    deck, _, _, points, _, output, code = broken_session
    with pytest.raises(CharacterizeError, match="unmeasured in ngspice but complete"):
        read_session(deck, points, output + "\nbuoytrip unmeasured p0\n", code)


def test_empty_log_is_rejected(broken_session):
    deck, _, _, points, _, _, _ = broken_session
    with pytest.raises(CharacterizeError, match="never started"):
        read_session(deck, points, "", 0)


@pytest.fixture(scope="module")
def small_inv4(tmp_path_factory):
    from buoytrip.characterize.cell import characterize

    folder = tmp_path_factory.mktemp("inv4")
    out = folder / "out"
    summary = characterize(
        "sg13g2_stdcell", "typ_1p20V_25C", "inv_4", folder / "build", folder / "cache", out,
        log=io.StringIO(), axes={("Y", "A"): ([0.05, 0.4], [0.005, 0.1])},
    )
    return summary, out


def test_one_session_per_cell_and_refinement_round(small_inv4):
    summary, _ = small_inv4
    assert summary["refinement_rounds"] >= 1
    assert summary["retry_passes"] == 0
    assert summary["arc_sessions"] == 1 + summary["refinement_rounds"]
    # the truth table is the one other session
    assert summary["sessions"] == summary["arc_sessions"] + 1
    assert summary["cached_sessions"] == 0


def test_characterize_writes_its_files(small_inv4):
    import json

    summary, out = small_inv4
    text = (out / "sg13g2_inv_4.json").read_text()
    assert text.endswith("}\n")
    assert json.loads(text) == json.loads(json.dumps(summary))
    assert "cell (\"sg13g2_inv_4\")" in (out / "sg13g2_inv_4.lib").read_text()
    assert not (out / "sg13g2_inv_4.miss").exists()
    rows = (out / "sg13g2_inv_4.csv").read_text().splitlines()
    assert len(rows) == 1 + summary["points"]
    assert summary["transients"] == 2 * summary["points"]
    # sg13g2's slew thresholds are 20 and 80 % at a derate of 1: the 20-80 % columns are the transitions
    import csv as csv_module

    for row in csv_module.DictReader((out / "sg13g2_inv_4.csv").open()):
        for edge in ("rise", "fall"):
            assert float(row[f"slew_20_80_in_{edge}_s"]) == pytest.approx(float(row[f"transition_in_{edge}_s"]), rel=1e-6)
            assert 1.2 < float(row[f"slew_10_90_in_{edge}_s"]) / float(row[f"slew_20_80_in_{edge}_s"]) < 1.7
    # the datasheet's first page names the commit and the command that made the data
    assert set(summary["made_by"]) == {"commit", "command"}
    assert summary["made_by"]["commit"] and " -m buoytrip " in summary["made_by"]["command"]


def test_provenance_outside_a_work_tree(tmp_path, monkeypatch):
    from buoytrip import kits

    monkeypatch.setattr(kits, "ROOT", tmp_path)
    found = kits.provenance(["python3", "-m", "buoytrip", "characterize", "--cell", "a b"])
    assert found == {"commit": "none: the project is not a git work tree here",
                     "command": "python3 -m buoytrip characterize --cell 'a b'"}


@pytest.mark.parametrize("pair", [(3e-12, 5e-12), (5e-12, 3e-12), (-4e-12, 2e-12), (2e-12, -4e-12)])
def test_control_block_least_and_greatest_in_both_orders(tmp_path, pair):
    from buoytrip.characterize.session import _Control, _literal

    a, b = (_literal(value) for value in pair)
    lines = [
        "* least and greatest", "v1 a 0 1", "r1 a 0 1k", ".control",
        f"let least = {_Control.minimum(a, b)}", "echo least = $&least",
        f"let most = {_Control.maximum(a, b)}", "echo most = $&most",
        f"let clipped = {_Control.maximum(a, _literal(0.0))}", "echo clipped = $&clipped",
        ".endc", ".end",
    ]
    (tmp_path / "minmax.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "minmax.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = measurements(output)
    assert values["least"] == pytest.approx(min(pair), rel=1e-5)
    assert values["most"] == pytest.approx(max(pair), rel=1e-5)
    assert values["clipped"] == pytest.approx(max(pair[0], 0.0), rel=1e-5, abs=1e-20)


def test_ngspice_stopping_mid_loop_names_the_point(buf8):
    from buoytrip.characterize.spice import SpiceError

    deck, _, _ = buf8

    class Stopped:
        def run(self, text, name, read=None, accept=(0,)):
            raise SpiceError("ngspice exited 139 on session.sp", "buoytrip start p0\np0_v0 = 0\nbuoytrip start p1\n")

    points = [edge_point(deck, "p0", 0.01, 0.0005, literal(deck, 0.01)), edge_point(deck, "p1", 0.01, 0.05, literal(deck, 0.01))]
    with pytest.raises(CharacterizeError, match=r"slew 0.01 load 0.05 \(point p1\): ngspice exited 139"):
        run_points(deck, Stopped(), points, "stopped", io.StringIO())


def test_a21oi_2_b1_rising_gives_a_negative_delay(tmp_path):
    # review case R1: at 1.5 ns and 0.5 fF the output falls before B1 reaches its trip point
    axes = {("Y", pin): ([0.01, 1.5], [0.0005, 0.005]) for pin in ("A1", "A2", "B1")}
    job = CellCharacterizer(HD, CORNER, "a21oi_2", tmp_path / "build", tmp_path / "cache", log=io.StringIO(), axes=axes)
    job.prepare()
    number, grid = next((n, g) for n, g in enumerate(job.grids) if g.info.related_pin == "B1")
    assert [state.side for state in grid.states] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    job.simulate({number: job.grid_pairs(grid)}, "r1")
    delays = []
    for index, state in enumerate(grid.states):
        cell_rise, _, cell_fall, _ = edge_values(state, grid.results[(index, 1.5, 0.0005)], 1.0)
        delays.append(cell_fall)
        assert state.sense == "negative"
        assert -100e-12 < cell_fall < -20e-12
        assert cell_rise > 0
    print("a21oi_2 B1 rise at 1.5 ns 0.5 fF, cell_fall ps:", [round(d * 1e12, 2) for d in delays])


# every edge from rest (review H1)

A21OI = "sky130_fd_sc_hd__a21oi_2"


@pytest.fixture(scope="module")
def a21oi_a1(tmp_path_factory):
    folder = tmp_path_factory.mktemp("a21oi_a1")
    deck, setup = hd_deck(folder, A21OI)

    class A1:
        related_pin = "A1"
        pin = "Y"

    return deck, setup, folder, State(A1(), {"A2": 1, "B1": 0}, "negative")


def a21oi_run(fixture, name, points):
    deck, setup, folder, _ = fixture
    runner = Runner(folder / name, setup, folder / "cache")
    return run_points(deck, runner, points, name, io.StringIO())[0]


# expected delays and slews near the first grid point, so that a length factor of 1 settles
A1_EXPECT = (25e-12, 20e-12, 50e-12, 30e-12)


def test_point_alone_and_after_others_agree(a21oi_a1):
    # the falling input at the first grid slew and load, after three other points and alone
    state = a21oi_a1[3]
    expect = Expect("literal", A1_EXPECT, 15e-12)
    others = [Point(state, slew, load, name=f"p{n}", expect=Expect("literal", A1_EXPECT, 15e-12))
              for n, (slew, load) in enumerate([(0.0230506, 0.0005), (1.5, 0.128184), (0.01, 0.00317632)])]
    session = a21oi_run(a21oi_a1, "after", others + [Point(state, 0.01, 0.0005, name="p9", expect=expect)])
    after = session["p9"]
    # 43.4 ps was the value 0.1 ns after the opposite edge and 50.1 ps from rest
    assert 49.5e-12 < session["p0"].delay_2 < 50.7e-12
    alone = a21oi_run(a21oi_a1, "alone", [Point(state, 0.01, 0.0005, name="p9", expect=expect)])["p9"]
    assert after.length_factor == alone.length_factor == 1
    assert abs(after.delay_2 - alone.delay_2) < 0.05e-12
    assert abs(after.slew_2 - alone.slew_2) < 0.05e-12
    assert abs(after.delay_1 - alone.delay_1) < 0.05e-12


def test_retry_length_does_not_move_the_value(a21oi_a1):
    state = a21oi_a1[3]
    expect = Expect("literal", A1_EXPECT, 15e-12)
    once = a21oi_run(a21oi_a1, "factor1", [Point(state, 0.01, 0.0005, name="p0", expect=expect)])["p0"]
    twice = a21oi_run(a21oi_a1, "factor2", [Point(state, 0.01, 0.0005, name="p0", expect=expect, factor=2)])["p0"]
    assert (once.length_factor, twice.length_factor) == (1, 2)
    assert abs(once.delay_2 - twice.delay_2) < 0.05e-12
    assert abs(once.slew_2 - twice.slew_2) < 0.05e-12


def test_single_edge_deck_agrees_with_the_sample(a21oi_a1, tmp_path):
    # a deck of its own: a21oi_2 A1 falling from rest at 0.01 ns into 0.5 fF, A2 = 1, B1 = 0
    from buoytrip.liberty.header import read_table
    from buoytrip.liberty.reader import parse, read_text

    deck, setup, _, _ = a21oi_a1
    sample = parse(read_text(SAMPLE), str(SAMPLE))
    timing = [group for group in sample.find("cell", A21OI).find("pin", "Y").find_all("timing")
              if group.attributes.get("related_pin") == "A1"]
    assert len(timing) == 1
    index_1, index_2, rows = read_table(timing[0].find("cell_rise"), str(SAMPLE))
    assert (index_1[0], index_2[0]) == (0.01, 0.0005)
    written = rows[0][0] * 1e-9

    ramp = 0.01e-9 * 100 / 60
    lines = [
        "* a21oi_2 A1 falling from rest",
        *setup.deck_lines,
        f".include {deck.netlist_path}",
        ".temp 25",
        "vvpwr VPWR 0 1.8", "vvgnd VGND 0 0", "vvpb VPB 0 1.8", "vvnb VNB 0 0",
        "va2 A2 0 1.8", "vb1 B1 0 0",
        f"va1 A1 0 pwl(0 1.8 100p 1.8 {100e-12 + ramp:.6e} 0)",
        f"x1 {' '.join(deck.ports)} {A21OI}",
        "cl Y 0 0.5f",
        ".control",
        "set num_threads=1",
        "tran 0.05p 400p 0 0.05p",
        "meas tran delay trig v(A1) val=0.9 fall=1 targ v(Y) val=0.9 rise=1",
        ".endc",
        ".end",
    ]
    (tmp_path / ".spiceinit").write_text("\n".join(setup.init_lines) + "\n")
    (tmp_path / "edge.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}).stdout
    measured = measurements(output)["delay"]
    print(f"a21oi_2 A1 fall, 0.01 ns 0.5 fF: own deck {measured * 1e12:.3f} ps, sample {written * 1e12:.3f} ps")
    assert abs(measured - written) < 0.1e-12


def test_run_length_scales_with_the_slew_window():
    from buoytrip.liberty.header import read_header

    thresholds = Thresholds.from_header(read_header(CASES / "headers" / "hd_r30f70.lib"))
    # 10-90 % rising and 30-70 % falling against the 60 points of a 20-80 % library
    assert thresholds.slew_margin("rise") == pytest.approx(2.5 * 60 / 80)
    assert thresholds.slew_margin("fall") == pytest.approx(2.5 * 60 / 40)
    assert flat_thresholds().slew_margin("rise") == pytest.approx(2.5)


def test_variant_job_has_a_run_folder_of_its_own(tmp_path):
    # make runs the kit job and the variant job of one cell at once, and each empties its folder first
    header = ROOT / "tests" / "cases" / "headers" / "hdll_r70f30.lib"
    kit = CellCharacterizer("sky130_fd_sc_hdll", CORNER, "nand2_1", tmp_path / "build", tmp_path / "cache", log=io.StringIO())
    variant = CellCharacterizer("sky130_fd_sc_hdll", CORNER, "nand2_1", tmp_path / "build", tmp_path / "cache",
                                header_path=header, log=io.StringIO(), variant="r70f30")
    assert kit.runner.run_dir == tmp_path / "build" / "run" / "sky130_fd_sc_hdll" / CORNER / "sky130_fd_sc_hdll__nand2_1"
    assert variant.runner.run_dir == (tmp_path / "build" / "run" / "sky130_fd_sc_hdll" / f"{CORNER}__variant_r70f30"
                                      / "sky130_fd_sc_hdll__nand2_1")
