import io

import pytest

from buoytrip.cell import CellCharacterizer, worst_over_states
from buoytrip.characterize import (
    ArcDeck,
    CharacterizeError,
    Point,
    Result,
    State,
    Thresholds,
    extrapolate,
    first_estimate,
    run_points,
)
from buoytrip.header import read_kit_header
from buoytrip.kits import get_kit
from buoytrip.netlist import extract_subckt, plain_netlist, ports
from buoytrip.spice import ModelSetup, Runner, model_setup, sky130_section

HD = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
BUF = "sky130_fd_sc_hd__buf_8"


class Arc:
    related_pin = "A"
    pin = "X"


@pytest.fixture(scope="module")
def buf8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf8")
    kit = get_kit(HD)
    text = plain_netlist(kit, BUF)
    path = folder / f"{BUF}.sp"
    path.write_text(text)
    header = read_kit_header(HD, CORNER)
    setup = model_setup(kit, CORNER)
    deck = ArcDeck(BUF, path, ports(extract_subckt(text, BUF)), BUF, kit.supplies, setup, header, header.oc_temperature)
    return deck, setup, folder


def simulate(deck, setup, folder, name, slew, load, expect=None, smallest=None):
    state = State(Arc(), {}, "positive")
    if expect is None:
        expect, smallest = first_estimate(deck.thresholds, slew)
    point = Point(0, slew, load, name="p0", expect=expect, smallest_slew=smallest)
    runner = Runner(folder / name, setup, folder / "cache")
    return run_points(deck, runner, state, [point], name, io.StringIO())["p0"]


def piloted(deck, setup, folder, name, slew, load):
    # as the flow does: two small loads at the fastest input set the expectation
    pilot = [(c, simulate(deck, setup, folder, f"{name}_pilot_{n}", 0.01, c)) for n, c in enumerate((0.0005, 0.00232079))]
    expect, smallest = extrapolate(pilot, load, slew, deck.thresholds)
    return simulate(deck, setup, folder, name, slew, load, expect, smallest)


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
    expect, smallest = first_estimate(deck.thresholds, 0.1)
    text = deck.render(State(Arc(), {}, "negative"), [Point(0, 0.1, 0.01, name="p0", expect=expect, smallest_slew=smallest)], "t")
    delay = [line for line in text.splitlines() if line.startswith("meas tran p0_d1")][0]
    assert "trig v(A) val=9.000000e-01 rise=1" in delay
    assert "targ v(X) val=9.000000e-01 fall=1" in delay
    slew = [line for line in text.splitlines() if line.startswith("meas tran p0_s1")][0]
    assert "val=1.440000e+00 fall=1" in slew.split("targ")[0]
    assert "val=3.600000e-01 fall=1" in slew.split("targ")[1]


def test_ramp_follows_derate():
    header = read_kit_header("sky130_fd_sc_hdll", CORNER)
    thresholds = Thresholds.from_header(header)
    # 0.4 ns at derate 0.75 is 0.3 ns between 20 % and 80 %, so 0.5 ns rail to rail
    assert thresholds.ramp(0.4, "rise") == pytest.approx(0.5e-9)


def result(delay_1, slew_1, delay_2, slew_2):
    return Result(delay_1, delay_2, slew_1, slew_2, 0.0, 0.0, 1)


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
    job.simulate(grid, [(s, c) for s in grid.index_1 for c in grid.index_2], "grid")
    checks = job.check_offgrid(grid)
    name, slew, load, kind, error = [c for c in checks if c[0] == "cell_fall" and c[3] == "both"][0]
    assert (slew, load) == (pytest.approx(0.225), pytest.approx(0.0525))

    # negative unate: input rise gives the output fall, delay_1
    corners = [grid.results[(0, s, c)].delay_1 for s in (0.05, 0.4) for c in (0.005, 0.1)]
    hand_table = 0.25 * sum(corners)
    hand_spice = grid.results[(0, slew, load)].delay_1
    assert error.table_s == pytest.approx(hand_table, rel=1e-6)
    assert error.reference_s == pytest.approx(hand_spice, rel=1e-9)
    assert error.error_s == pytest.approx(hand_table - hand_spice, rel=1e-6, abs=1e-16)
    assert error.error_pct == pytest.approx(100 * (hand_table - hand_spice) / abs(hand_spice), rel=1e-6)


class Info:
    related_pin = "A"
    pin = "X"
    timing_sense = "positive_unate"


class Header:
    time_scale = 1e-9
    cap_scale = 1e-12


def analytic_job(function):
    from buoytrip.cell import ArcGrid

    job = CellCharacterizer.__new__(CellCharacterizer)
    job.cell = "made_up_cell"
    job.header = Header()
    job.derate = 1.0
    job.log = io.StringIO()

    def simulate(grid, pairs, purpose):
        for slew, load in pairs:
            value = function(slew, load)
            grid.results[(0, slew, load)] = Result(value, value, value, value, 0.0, 0.0, 1)

    job.simulate = simulate
    grid = ArcGrid(Info(), [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [State(Info(), {}, "positive")])
    simulate(grid, [(s, c) for s in grid.index_1 for c in grid.index_2], "grid")
    return job, grid


@pytest.mark.parametrize("bent", ["load", "slew"])
def test_refinement_splits_only_the_bent_axis(bent):
    # delay bends like a square root along one axis and is straight along the other
    def function(slew, load):
        bend, straight = (load, slew) if bent == "load" else (slew, load)
        return 1e-9 * (0.5 * (bend / 0.1) ** 0.5 + 0.2 * straight)

    job, grid = analytic_job(function)
    failing = job.refine(grid)
    assert not failing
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
    failing = job.refine(grid)
    assert failing
    assert grid.load_rounds == 3
    assert grid.slew_rounds == 0


def test_split_is_geometric_inside_and_arithmetic_from_zero():
    from buoytrip.cell import split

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
    from buoytrip.truth import classify

    assert classify(0.9 * 1.8, 1.8) == 1
    assert classify(0.9 * 1.8 - 1e-6, 1.8) is None
    assert classify(0.1 * 1.8, 1.8) == 0
    assert classify(0.1 * 1.8 + 1e-6, 1.8) is None


def test_missing_operating_point_fails():
    from buoytrip.truth import TruthError, truth_rows

    with pytest.raises(TruthError):
        truth_rows("row0_y = 1.8\nrow1_y = 0.0\n", ["A", "B"], ["Y"], 1.8)


def flat_thresholds():
    return Thresholds(1.8, 50, 50, 50, 50, 20, 80, 20, 80, 1.0, 1e-9, 1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_expectation_takes_the_nearest_slower_row(reverse):
    from buoytrip.characterize import expectation

    measured = {
        (0.1, 0.01): result(10e-12, 20e-12, 11e-12, 21e-12),
        (0.1, 0.03): result(30e-12, 40e-12, 31e-12, 41e-12),
        (0.01, 0.01): result(1e-12, 2e-12, 1e-12, 2e-12),
        (0.01, 0.03): result(3e-12, 4e-12, 3e-12, 4e-12),
    }
    if reverse:
        measured = dict(reversed(list(measured.items())))
    expect, smallest = expectation(measured, 0.1, 0.02, flat_thresholds(), pilot=None)
    # halfway between the two loads of the 0.1 row, no extra ramp
    assert expect == pytest.approx((20e-12, 30e-12, 21e-12, 31e-12))
    assert smallest == pytest.approx(30e-12)


@pytest.mark.parametrize("slews", [(5e-12, 9e-12), (9e-12, 5e-12)])
def test_expectation_steps_by_the_faster_edge(slews):
    from buoytrip.characterize import expectation

    first, second = slews
    measured = {(0.1, 0.01): result(10e-12, first, 10e-12, second), (0.1, 0.02): result(10e-12, first, 10e-12, second)}
    _, smallest = expectation(measured, 0.1, 0.015, flat_thresholds(), pilot=None)
    assert smallest == pytest.approx(5e-12)


def test_expectation_adds_half_the_longer_ramp():
    from buoytrip.characterize import expectation

    measured = {(0.06, 0.01): result(10e-12, 20e-12, 10e-12, 20e-12), (0.06, 0.02): result(10e-12, 20e-12, 10e-12, 20e-12)}
    expect, smallest = expectation(measured, 0.12, 0.01, flat_thresholds(), pilot=None)
    # ramps of 0.06 ns and 0.12 ns between 20 % and 80 % last 0.1 ns and 0.2 ns rail to rail
    assert expect[0] == pytest.approx(10e-12 + 50e-12)
    assert smallest == pytest.approx(20e-12)


def test_expectation_without_a_bracketing_row_uses_the_pilot():
    from buoytrip.characterize import expectation

    pilot = [(0.01, result(10e-12, 20e-12, 10e-12, 20e-12)), (0.02, result(20e-12, 40e-12, 20e-12, 40e-12))]
    measured = {(0.1, 0.01): pilot[0][1], (0.1, 0.02): pilot[1][1]}
    expect, smallest = expectation(measured, 0.1, 0.04, flat_thresholds(), pilot)
    assert smallest == pytest.approx(80e-12)
    assert expect[0] == pytest.approx(40e-12 + 0.5 * 0.1e-9 / 0.6)
