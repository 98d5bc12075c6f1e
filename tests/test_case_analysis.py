import io
from pathlib import Path

import pytest

from buoytrip.characterize.caseanalysis import (
    SAME_S,
    TABLE_OF_EDGE,
    CaseAnalysisError,
    Figure,
    group_of,
    parse_report,
    review,
    shown,
    spice_states,
    sta_delays,
    state_of,
    timing_groups,
)
from buoytrip.liberty.header import read_header
from buoytrip.liberty.reader import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "case_analysis"
TWO_STATE = CASES / "xor2_two_state.lib"
SAMPLE = ROOT / "liberty" / "buoytrip_sg13g2_stdcell__typ_1p20V_25C.lib"
XOR = "sg13g2_xor2_1"
PS = 1e-12

REPORT = "case_analysis rise delay 48.700001 slew 90.400002\ncase_analysis fall delay 50.500000 slew 79.299995\n"


def grid_point(liberty):
    header = read_header(liberty)
    groups = timing_groups(liberty, XOR, "X", "A")
    free = group_of(groups, {})
    return groups, header, free.index_1[1] * header.time_scale, free.index_2[1] * header.cap_scale


def entry(groups, header, state, edge):
    return group_of(groups, state).tables[TABLE_OF_EDGE[edge]][1][1] * header.time_scale


# mechanics on the made-up library

def test_case_library_groups_all_differ():
    groups, header, _, _ = grid_point(TWO_STATE)
    assert [group.state for group in groups] == [{"B": 0}, {"B": 1}, {}]
    values = [value for group in groups for table in group.tables.values() for row in table for value in row]
    assert len(set(values)) == len(values)


@pytest.mark.parametrize(
    "netlist, hold, state",
    [
        ("xor_b1", None, {"B": 1}),
        ("xor_port", {"B": 1}, {"B": 1}),
        ("xor_b0", None, {"B": 0}),
        ("xor_port", {"B": 0}, {"B": 0}),
        ("xor_port", None, {}),
    ],
)
def test_held_input_selects_its_group(netlist, hold, state):
    groups, header, slew, load = grid_point(TWO_STATE)
    delays = sta_delays(TWO_STATE, CASES / f"{netlist}.v", netlist, slew, load, hold=hold)
    for edge in ("rise", "fall"):
        assert abs(delays[edge].delay_s - entry(groups, header, state, edge)) <= SAME_S, edge


def test_without_case_analysis_the_largest_group_wins(tmp_path):
    # an unconditional fall entry below the B=0 one shows that OpenSTA takes the largest of every group
    # that can hold, so the unconditional group is only reported because it is written as the worst
    lowered = tmp_path / "lowered.lib"
    text = TWO_STATE.read_text()
    assert text.count('"0.0921, 0.1143"') == 1
    lowered.write_text(text.replace('"0.0921, 0.1143"', '"0.0921, 0.0999"'))
    groups, header, slew, load = grid_point(lowered)
    free = sta_delays(lowered, CASES / "xor_port.v", "xor_port", slew, load)
    assert abs(free["fall"].delay_s - entry(groups, header, {"B": 0}, "fall")) <= SAME_S
    held = sta_delays(lowered, CASES / "xor_port.v", "xor_port", slew, load, hold={"B": 1})
    assert abs(held["fall"].delay_s - entry(groups, header, {"B": 1}, "fall")) <= SAME_S


def test_held_output_slew_is_the_largest_of_every_group(tmp_path):
    # with the unconditional fall transition lowered, the B=0 one is the largest and reaches the pin
    # although B is held at 1, so a chain stage after a held input sees the worst slew
    lowered = tmp_path / "lowered.lib"
    text = TWO_STATE.read_text()
    assert text.count('"0.0571, 0.0793"') == 1
    lowered.write_text(text.replace('"0.0571, 0.0793"', '"0.0571, 0.0701"'))
    groups, header, slew, load = grid_point(lowered)
    held = sta_delays(lowered, CASES / "xor_b1.v", "xor_b1", slew, load)
    b0 = group_of(groups, {"B": 0}).tables["fall_transition"][1][1] * header.time_scale
    assert abs(held["fall"].slew_s - b0) <= SAME_S
    assert abs(held["fall"].delay_s - entry(groups, header, {"B": 1}, "fall")) <= SAME_S


# S1 on the committed sample

@pytest.fixture(scope="module")
def s1(tmp_path_factory):
    folder = tmp_path_factory.mktemp("s1")
    return review(SAMPLE, folder / "build", folder / "cache", log=io.StringIO())


def test_s1_held_b_reports_the_b1_group(s1):
    _, _, figures = s1
    for figure in figures:
        assert abs(figure.constant - figure.held_table) <= SAME_S, figure
        assert abs(figure.case - figure.held_table) <= SAME_S, figure


def test_s1_held_b_agrees_with_ngspice_at_b1(s1):
    _, _, figures = s1
    for figure in figures:
        assert figure.held_error.passes, figure


def test_s1_free_reports_the_unconditional_group(s1):
    _, _, figures = s1
    for figure in figures:
        assert abs(figure.free - figure.free_table) <= SAME_S, figure


def test_s1_free_agrees_with_ngspice_worst_state(s1):
    _, _, figures = s1
    for figure in figures:
        assert figure.free_error.passes, figure


def test_s1_groups_differ_clearly(s1):
    _, _, figures = s1
    assert any(not figure.apart.passes for figure in figures), figures
    assert shown(figures), figures


# failures of the sta run

def test_missing_library_fails(tmp_path):
    with pytest.raises(CaseAnalysisError, match="exited with status"):
        sta_delays(tmp_path / "absent.lib", CASES / "xor_port.v", "xor_port", 100 * PS, 10e-15)


def test_cell_missing_from_the_library_fails():
    with pytest.raises(CaseAnalysisError, match="0 paths from A"):
        sta_delays(TWO_STATE, CASES / "xor_unknown_cell.v", "xor_unknown_cell", 100 * PS, 10e-15)


def test_held_port_missing_from_the_netlist_fails():
    with pytest.raises(CaseAnalysisError, match="no port C"):
        sta_delays(TWO_STATE, CASES / "xor_port.v", "xor_port", 100 * PS, 10e-15, hold={"C": 1})


def test_missing_sta_fails():
    with pytest.raises(CaseAnalysisError, match="not on PATH"):
        sta_delays(TWO_STATE, CASES / "xor_port.v", "xor_port", 100 * PS, 10e-15, sta="nokit-sta")


def fake_sta(tmp_path, body):
    script = tmp_path / "sta"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize(
    "body, message",
    [
        (f"printf '{REPORT}Warning: made up\\n'", "unparsed sta line"),
        (f"printf '{REPORT}'; exit 1", "exited with status 1"),
        (f"printf '{REPORT}'; echo noise >&2", "wrote to stderr"),
        ("sleep 5", "did not finish"),
        ("true", "no rise and no fall edge"),
    ],
)
def test_sta_run_failures(tmp_path, body, message):
    with pytest.raises(CaseAnalysisError, match=message):
        sta_delays(TWO_STATE, CASES / "xor_port.v", "xor_port", 100 * PS, 10e-15, sta=fake_sta(tmp_path, body), timeout=1)


def test_report_is_read_in_seconds():
    edges = parse_report(REPORT)
    assert edges["rise"].delay_s == pytest.approx(48.7 * PS)
    assert edges["fall"].slew_s == pytest.approx(79.3 * PS)


@pytest.mark.parametrize(
    "text",
    [
        "",
        REPORT.splitlines()[0],
        REPORT + REPORT.splitlines()[0],
        REPORT.replace("48.700001", "abc"),
        REPORT.replace("48.700001", "nan"),
        REPORT.replace("slew 79.299995", "slew"),
        REPORT + "\n",
        "Error: made up\n" + REPORT,
    ],
)
def test_garbled_report_fails(text):
    with pytest.raises(CaseAnalysisError):
        parse_report(text)


# the S1 verdict

def figure_with(**changes):
    values = dict(edge="fall", held={"B": 1}, constant=43.3 * PS, case=43.3 * PS, free=85.7 * PS,
                  held_table=43.3 * PS, free_table=85.7 * PS, spice_held=43.3 * PS, spice_worst=85.7 * PS,
                  worst_side={"B": 0})
    values.update(changes)
    return Figure(**values)


def test_matching_figures_pass():
    assert figure_with().passes


@pytest.mark.parametrize("reference", [100 * PS, 20 * PS])
@pytest.mark.parametrize("sign", [1, -1])
def test_delay_just_past_the_bound_fails(reference, sign):
    # 5 % of 100 ps, and the 2 ps floor at 20 ps
    allowed = max(0.05 * reference, 2 * PS)
    inside = reference + sign * 0.999 * allowed
    past = reference + sign * 1.001 * allowed

    def held(value):
        return dict(held_table=value, constant=value, case=value, spice_held=reference,
                    free_table=4 * reference, free=4 * reference, spice_worst=4 * reference)

    def free(value):
        return dict(free_table=value, free=value, spice_worst=reference,
                    held_table=reference / 4, constant=reference / 4, case=reference / 4, spice_held=reference / 4)

    assert figure_with(**held(inside)).passes
    assert not figure_with(**held(past)).passes
    assert figure_with(**free(inside)).passes
    assert not figure_with(**free(past)).passes


@pytest.mark.parametrize("name", ["constant", "case", "free"])
def test_sta_off_its_table_entry_fails(name):
    table = "free_table" if name == "free" else "held_table"
    value = getattr(figure_with(), table)
    assert figure_with(**{name: value + 0.9 * SAME_S}).passes
    assert not figure_with(**{name: value + 2 * SAME_S}).passes
    assert not figure_with(**{name: value - 2 * SAME_S}).passes


@pytest.mark.parametrize("reference", [100 * PS, 20 * PS])
def test_groups_just_past_the_bound_show_the_case(reference):
    allowed = max(0.05 * reference, 2 * PS)

    def held_at(value):
        return figure_with(held_table=value, constant=value, case=value, spice_held=value,
                           free_table=reference, free=reference, spice_worst=reference)

    near = held_at(reference - 0.999 * allowed)
    apart = held_at(reference - 1.001 * allowed)
    assert near.passes and apart.passes
    assert not shown([near])
    assert shown([near, apart])
    assert shown([apart, near])
    assert not shown([near, figure_with(case=50 * PS)])
    with pytest.raises(CaseAnalysisError):
        shown([])


def test_spice_point_of_a_missing_arc_fails(tmp_path):
    axes = ([0.0186, 0.0966], [0.001, 0.0234])
    with pytest.raises(CaseAnalysisError, match="0 arcs from C to X"):
        spice_states(0.0966, 0.0234, *axes, tmp_path / "build", tmp_path / "cache", log=io.StringIO(), related_pin="C")


# reading the library

@pytest.mark.parametrize(
    "when, state",
    [(None, {}), ("B", {"B": 1}), ("!B", {"B": 0}), ("(A&!B)", {"A": 1, "B": 0}), ("A1 & !A2", {"A1": 1, "A2": 0})],
)
def test_when_is_read_as_a_side_state(when, state):
    assert state_of(when) == state


@pytest.mark.parametrize("when", ["A|B", "!", "B&!B", "", "A^B"])
def test_garbled_when_fails(when):
    with pytest.raises(CaseAnalysisError):
        state_of(when)


def test_library_without_conditional_groups_fails(tmp_path):
    plain = tmp_path / "plain.lib"
    lines = TWO_STATE.read_text().splitlines(keepends=True)
    plain.write_text("".join(line for line in lines if "when :" not in line and "sdf_cond :" not in line))
    with pytest.raises(CaseAnalysisError, match="0 timing groups hold in state {'B': 1}"):
        review(plain, tmp_path / "build", tmp_path / "cache", log=io.StringIO())


def test_group_of_a_state_must_be_unique():
    groups = timing_groups(TWO_STATE, XOR, "X", "A")
    with pytest.raises(CaseAnalysisError, match="0 timing groups"):
        group_of(groups, {"B": 2})
    with pytest.raises(CaseAnalysisError, match="2 timing groups"):
        group_of(groups + groups[:1], {"B": 0})


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        timing_groups(tmp_path / "absent.lib", XOR, "X", "A")
    with pytest.raises(LibertyError, match="no cell"):
        timing_groups(TWO_STATE, "nokit_xor2_1", "X", "A")
    with pytest.raises(CaseAnalysisError, match="no timing from C"):
        timing_groups(TWO_STATE, XOR, "X", "C")
    with pytest.raises(CaseAnalysisError, match="no pin Y"):
        timing_groups(TWO_STATE, XOR, "Y", "A")
    text = TWO_STATE.read_text()
    short = tmp_path / "short.lib"
    short.write_text(text.replace('"0.0856, 0.1078"', '"0.0856"'))
    with pytest.raises(LibertyError, match="values do not fit"):
        timing_groups(short, XOR, "X", "A")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('"0.0856, 0.1078"', '"0.0856, x"'))
    with pytest.raises(LibertyError, match="not a list of numbers"):
        timing_groups(garbled, XOR, "X", "A")
