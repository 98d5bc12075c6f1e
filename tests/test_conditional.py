import csv
import io

import pytest

from buoytrip.liberty import interp
from buoytrip.characterize.cell import CellCharacterizer, edge_values, group_values, timing_groups, worst_over_states
from buoytrip.characterize.session import Result, State
from buoytrip.liberty.writer import sdf_cond, when, write_cell
from buoytrip.liberty.reader import parse

SLEWS = [0.05, 0.4]
LOADS = [0.005, 0.1]


class Arc:
    related_pin = "A"
    pin = "X"


class Grid:
    def __init__(self, states, results):
        self.states = states
        self.results = results


def result(delay_1, slew_1, delay_2, slew_2):
    return Result(delay_1, delay_2, slew_1, slew_2, 0.0, 0.0, 1, slew_1, slew_2, slew_1, slew_2)


@pytest.fixture(scope="module")
def xor(tmp_path_factory):
    # sg13g2_xor2_1 on a 2 x 2 grid, both states of both inputs, grid and off-grid points in one session
    folder = tmp_path_factory.mktemp("xor")
    job = CellCharacterizer(
        "sg13g2_stdcell", "typ_1p20V_25C", "xor2_1", folder / "build", folder / "cache",
        log=io.StringIO(), axes={("X", "A"): (SLEWS, LOADS), ("X", "B"): (SLEWS, LOADS)},
    )
    job.prepare()
    job.simulate({n: job.grid_pairs(g) | job.offgrid_pairs(g) for n, g in enumerate(job.grids)}, "grid")
    for grid in job.grids:
        job.compare(grid)
    return job, folder


def grid_of(job, related_pin):
    return next(grid for grid in job.grids if grid.info.related_pin == related_pin)


def test_xor_arcs_have_two_states_of_opposite_sense(xor):
    job, _ = xor
    for related_pin, other in (("A", "B"), ("B", "A")):
        grid = grid_of(job, related_pin)
        assert grid.info.timing_sense == "non_unate"
        assert {(state.side[other], state.sense) for state in grid.states} == {(0, "positive"), (1, "negative")}
        assert timing_groups(grid) == [0, 1, None]


def test_conditional_groups_are_written_before_the_worst(xor):
    job, _ = xor
    library = parse("library (x) {\n" + write_cell(job.liberty_cell()) + "}\n", "xor")
    pin = next(pin for pin in library.find_all("cell")[0].find_all("pin") if pin.name == "X")
    groups = [timing for timing in pin.find_all("timing") if timing.attributes["related_pin"] == "A"]
    assert [(g.attributes.get("when"), g.attributes.get("sdf_cond"), g.attributes["timing_sense"]) for g in groups] == [
        ("!B", "B == 1'b0", "positive_unate"),
        ("B", "B == 1'b1", "negative_unate"),
        (None, None, "non_unate"),
    ]


def test_each_group_holds_its_own_state_and_the_last_the_worst(xor):
    job, _ = xor
    grid = grid_of(job, "A")
    arcs = [arc for arc in job.liberty_cell().arcs if arc.related_pin == "A"]
    scale = job.header.time_scale
    derate = job.header.slew_derate_from_library
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            # B=1 inverts: the input rise (delay_1) gives cell_fall
            high = grid.results[(1, slew, load)]
            assert arcs[1].tables["cell_fall"][i][j] * scale == pytest.approx(high.delay_1, rel=1e-6)
            assert arcs[1].tables["fall_transition"][i][j] * scale == pytest.approx(high.slew_1 / derate, rel=1e-6)
            low = grid.results[(0, slew, load)]
            assert arcs[0].tables["cell_fall"][i][j] * scale == pytest.approx(low.delay_2, rel=1e-6)
            assert arcs[2].tables["cell_fall"][i][j] * scale == pytest.approx(max(high.delay_1, low.delay_2), rel=1e-6)
            assert arcs[2].tables["rise_transition"][i][j] * scale == pytest.approx(
                max(high.slew_2, low.slew_1) / derate, rel=1e-6)


def test_states_disagree_enough_to_matter(xor):
    # the case for conditional groups: at the fastest point B=0 and B=1 differ by more than the off-grid bound
    job, _ = xor
    grid = grid_of(job, "A")
    low = group_values(grid, 0, SLEWS[0], LOADS[0], 1.0)["cell_fall"][0]
    high = group_values(grid, 1, SLEWS[0], LOADS[0], 1.0)["cell_fall"][0]
    assert not interp.point_error(high, low).passes


def test_conditional_offgrid_check_uses_its_own_state(xor):
    job, _ = xor
    grid = grid_of(job, "A")
    centre = [c for c in grid.offgrid if c.kind == "both" and c.table == "cell_fall"]
    assert sorted(c.group for c in centre) == ["!B", "-", "B"]
    high = next(c for c in centre if c.group == "B")
    worst = next(c for c in centre if c.group == "-")

    # hand calculation: the centre of a 2 x 2 table is the mean of its corners
    corners = [grid.results[(1, s, c)].delay_1 for s in SLEWS for c in LOADS]
    assert high.error.table_s == pytest.approx(sum(corners) / 4, rel=1e-6)
    assert high.error.reference_s == pytest.approx(grid.results[(1, high.slew, high.load)].delay_1, rel=1e-9)
    both = (grid.results[(1, high.slew, high.load)].delay_1, grid.results[(0, high.slew, high.load)].delay_2)
    assert worst.error.reference_s == pytest.approx(max(both), rel=1e-9)


def test_measurement_csv_names_the_state_of_each_worst(xor):
    job, folder = xor
    path = folder / "xor.csv"
    job.write_measurements(path)
    rows = [row for row in csv.DictReader(path.open()) if row["related_pin"] == "A"]
    grid = grid_of(job, "A")
    derate = job.header.slew_derate_from_library
    for slew in SLEWS:
        for load in LOADS:
            here = [row for row in rows if float(row["slew"]) == slew and float(row["load"]) == load]
            assert [row["state"] for row in here] == ["B=0", "B=1"]
            assert all(row["on_grid"] == "1" for row in here)
            best = worst_over_states(grid, slew, load, derate)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert [int(row[f"worst_{name}"]) for row in here] == [int(best[name][1] == 0), int(best[name][1] == 1)]
    assert {row["on_grid"] for row in rows} == {"0", "1"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_opposite_senses_in_both_orders(order):
    states = [State(Arc(), {"B": 0}, "positive"), State(Arc(), {"B": 1}, "negative")]
    # positive: input rise (delay_1) is cell_rise; negative: input rise is cell_fall
    values = [result(10e-12, 30e-12, 20e-12, 40e-12), result(12e-12, 25e-12, 18e-12, 45e-12)]
    states = [states[i] for i in order]
    values = [values[i] for i in order]
    grid = Grid(states, {(i, 0.1, 0.01): values[i] for i in range(2)})
    best = worst_over_states(grid, 0.1, 0.01, 1.0)
    positive = order.index(0)
    negative = order.index(1)
    assert best["cell_rise"] == (pytest.approx(18e-12), negative)
    assert best["cell_fall"] == (pytest.approx(20e-12), positive)
    assert best["rise_transition"] == (pytest.approx(45e-12), negative)
    assert best["fall_transition"] == (pytest.approx(40e-12), positive)
    assert group_values(grid, positive, 0.1, 0.01, 1.0)["cell_rise"] == (pytest.approx(10e-12), positive)


def test_tie_goes_to_the_first_state():
    states = [State(Arc(), {"B": 0}, "positive"), State(Arc(), {"B": 1}, "positive")]
    same = result(10e-12, 30e-12, 20e-12, 40e-12)
    grid = Grid(states, {(0, 0.1, 0.01): same, (1, 0.1, 0.01): same})
    assert {index for _, index in worst_over_states(grid, 0.1, 0.01, 1.0).values()} == {0}


def test_single_state_arc_is_one_group():
    grid = Grid([State(Arc(), {"A2": 1, "B1": 0}, "negative")], {})
    assert timing_groups(grid) == [None]


def test_condition_texts():
    assert when({"A1": 0, "A2": 1}) == "!A1&A2"
    assert sdf_cond({"A1": 0, "A2": 1}) == "A1 == 1'b0 && A2 == 1'b1"


def test_group_without_result_fails():
    from buoytrip.characterize.session import CharacterizeError

    grid = Grid([State(Arc(), {"B": 0}, "positive"), State(Arc(), {"B": 1}, "negative")],
                {(0, 0.1, 0.01): result(1e-11, 1e-11, 1e-11, 1e-11)})
    with pytest.raises(CharacterizeError, match="no result"):
        group_values(grid, 1, 0.1, 0.01, 1.0)
    with pytest.raises(CharacterizeError, match="no result"):
        group_values(grid, None, 0.1, 0.01, 1.0)
    assert edge_values(grid.states[0], grid.results[(0, 0.1, 0.01)], 1.0)[0] == 1e-11
