import dataclasses
import math
import re
from pathlib import Path

import pytest

from buoytrip.paths.chain import library
from buoytrip.paths.chain_sta import ChainStaError
from buoytrip.paths.ring import load_rings, verilog
from buoytrip.paths.ring_sta import RingStaError, iterate_slews, ring_timing, time_ring

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "rings" / "sta"
RING = {ring.name: ring for ring in load_rings(ROOT / "rings" / "rings.toml")}["ring_sg13g2"]
LOG = (CASES / "ring_sg13g2.log").read_text()
DCALC = (CASES / "ring_sg13g2.dcalc").read_text()

# the printed Delay of every stage section of the dcalc fixture, u1 to u5, A rising then A falling, ns
STAGE_DELAYS_NS = [
    0.023622, 0.024584,
    0.023619, 0.024582,
    0.023619, 0.024582,
    0.023619, 0.024582,
    0.023619, 0.024582,
]

# the 50 um of Metal1 on every net, as the log fixture times it, s
WIRE_DELAY_S = 0.6037e-12

# the loop_out points of the log fixture, s
RISE_LAP_S = 1.230425345e-10
FALL_LAP_S = 1.240047509e-10
FALLING_SLEW_S = 1.535736815e-11
RISING_SLEW_S = 1.981398205e-11


def samples(ring):
    """the ring's libraries, read from the committed samples"""
    found = {}
    for ref in ring.libraries:
        written = library(ref, BUILD)
        found[ref] = dataclasses.replace(written, path=ROOT / "liberty" / written.path.name)
    return found


def timing(log=LOG, dcalc=DCALC):
    return ring_timing(RING, samples(RING), log, dcalc)


# slew iteration

FIXED = {"rise": 0.0223, "fall": 0.0172}
START = {"rise": 0.1, "fall": 0.1}


def contraction(factor):
    """a timing whose loop_out slews move toward FIXED by factor of the distance, counting its calls"""
    calls = []

    def time_with(slews):
        calls.append(dict(slews))
        return len(calls), {edge: FIXED[edge] + factor * (slews[edge] - FIXED[edge]) for edge in slews}

    return time_with


def scripted(*changes):
    """a timing whose loop_out slews differ from the given ones by the next (rise, fall) relative change"""
    remaining = list(changes)

    def time_with(slews):
        rise, fall = remaining.pop(0) if remaining else (0.0, 0.0)
        return None, {"rise": slews["rise"] * (1.0 + rise), "fall": slews["fall"] * (1.0 + fall)}

    return time_with


def test_contraction_converges_at_the_last_step():
    result, steps = iterate_slews(contraction(0.2), START)
    assert [step.number for step in steps] == [1, 2, 3, 4, 5]
    assert result == 5
    assert steps[3].change >= 0.01 > steps[4].change
    assert steps[0].given == START
    for before, after in zip(steps, steps[1:]):
        assert after.given == before.produced


def test_contraction_needing_a_sixth_step_fails():
    with pytest.raises(RingStaError, match=r"loop_in slew does not converge in 5 steps \(changes 62\.10 %, .* "
                                           r"1\.38 %, allowed 1 %\)"):
        iterate_slews(contraction(0.25), START)
    result, steps = iterate_slews(contraction(0.25), START, steps=6)
    assert (result, len(steps)) == (6, 6)


@pytest.mark.parametrize("change, count", [(0.00999, 1), (0.01001, 2), (-0.00999, 1), (-0.01001, 2)])
def test_tolerance_boundary(change, count):
    result, steps = iterate_slews(scripted((change, change)), {"rise": 1.0, "fall": 1.0})
    assert len(steps) == count
    assert steps[0].change == pytest.approx(abs(change), rel=1e-9)


@pytest.mark.parametrize("first", [(0.05, 0.001), (0.001, 0.05), (-0.05, 0.001), (0.001, -0.05)])
def test_the_larger_edge_change_decides(first):
    _, steps = iterate_slews(scripted(first), {"rise": 0.02, "fall": 0.03})
    assert len(steps) == 2
    assert steps[0].change == pytest.approx(0.05, rel=1e-9)
    assert steps[1].change == 0.0


@pytest.mark.parametrize(
    "slew",
    [0.0, -0.02, math.nan, None, True],
)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bad_given_slew_fails(slew, edge):
    start = dict(START)
    if slew is None:
        del start[edge]
    else:
        start[edge] = slew
    with pytest.raises(RingStaError, match=f"slew step 1: the {edge} slew at loop_in is"):
        iterate_slews(contraction(0.2), start)


@pytest.mark.parametrize(
    "slew",
    [0.0, -0.02, math.nan, None, True],
)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bad_produced_slew_fails(slew, edge):
    def time_with(slews):
        produced = dict(slews)
        if slew is None:
            del produced[edge]
        else:
            produced[edge] = slew
        return None, produced

    with pytest.raises(RingStaError, match=f"slew step 1: the {edge} slew at loop_out is"):
        iterate_slews(time_with, START)


# the period from the fixtures

def test_period_is_the_sum_of_stage_and_wire_delays():
    found = timing()
    assert found.time_scale == 1e-9
    wires = 0.0
    for start in ("rise", "fall"):
        assert list(found.project_terms(start).values()) == [0.0] * 5
        for delay, opensta, project in found.net_figures(start).values():
            assert (opensta, project) == (0.0, 0.0)
            assert delay == pytest.approx(WIRE_DELAY_S, abs=0.0002e-12)
            wires += delay
    expected = sum(delay * 1e-9 for delay in STAGE_DELAYS_NS) + wires
    assert found.period_s == pytest.approx(expected, abs=1e-16)


def test_laps_match_the_loop_out_arrival():
    found = timing()
    assert found.arrival_s("rise") == RISE_LAP_S
    assert found.arrival_s("fall") == FALL_LAP_S
    for start in ("rise", "fall"):
        assert found.lap_s(start) == pytest.approx(found.arrival_s(start), abs=1e-15)
    assert found.period_s == pytest.approx(RISE_LAP_S + FALL_LAP_S, abs=2e-15)


def test_loop_out_slews_come_from_the_other_lap():
    found = timing()
    assert (found.end_edge("rise"), found.end_edge("fall")) == ("fall", "rise")
    slews = found.loop_out_slews()
    assert slews["rise"] == pytest.approx(RISING_SLEW_S / 1e-9, rel=1e-12)
    assert slews["fall"] == pytest.approx(FALLING_SLEW_S / 1e-9, rel=1e-12)


# garbled fixtures

def lines_of(text, start):
    return [line for line in text.splitlines(keepends=True) if line.startswith(f"point {start} ")]


def shifted_after_loop_in(text, start, shift_s):
    """the log with every arrival of one lap but loop_in's moved by shift_s"""
    out = []
    for line in text.splitlines(keepends=True):
        fields = line.split()
        if line.startswith(f"point {start} ") and fields[2] != "loop_in":
            fields[4] = f"{float(fields[4]) + shift_s:.9e}"
            line = " ".join(fields) + "\n"
        out.append(line)
    return "".join(out)


def test_lap_skipping_a_pin_fails():
    line, = [line for line in lines_of(LOG, "rise") if " u3/A " in line]
    with pytest.raises(RingStaError, match="the rise lap runs loop_in u1/A u1/Y u2/A u2/Y u3/Y "):
        timing(log=LOG.replace(line, ""))


def test_laps_ending_on_one_edge_fail():
    # every edge of the fall lap made a fall, so its nets stay whole and only the end edge gives it away
    flat = re.sub(r"^(point fall \S+) rise ", r"\1 fall ", LOG, flags=re.MULTILINE)
    assert flat.count(" rise ") < LOG.count(" rise ")
    with pytest.raises(RingStaError, match="both laps end on one edge, so the ring does not invert"):
        timing(log=flat)


@pytest.mark.parametrize("start", ["rise", "fall"])
def test_loop_in_term_fails(start):
    with pytest.raises(RingStaError, match=f"OpenSTA gives loop_in a term of \\+1.0000 ps on the {start} lap"):
        timing(log=shifted_after_loop_in(LOG, start, 1e-12))


def test_dcalc_delay_one_ps_off_fails():
    assert DCALC.count("Delay = 0.023622") == 1
    with pytest.raises(RingStaError, match="u1: rise lap delay 23.621582 ps, report_dcalc 22.622000 ps"):
        timing(dcalc=DCALC.replace("Delay = 0.023622", "Delay = 0.022622"))


def test_stage_slews_are_the_driver_waveform_slews():
    # into an RC net the pin takes the waveform's slew, which differs from the table's at Ceff
    found = timing()
    for (start, instance), arc in found.arcs.items():
        slew_s = found.point(start, f"{instance}/Y").slew_s
        assert arc.waveform_slew is not None and arc.pin_slew == arc.waveform_slew
        assert slew_s == pytest.approx(arc.waveform_slew * 1e-9, abs=0.5e-15)
        assert abs(slew_s - arc.slew * 1e-9) > 0.01e-12


def test_second_driver_waveform_slew_fails():
    line = "Driver waveform slew = 0.015321\n"
    assert DCALC.count(line) == 1
    with pytest.raises(ChainStaError, match=r"arc A \^ Y v has 1 delays, 1 slews and 2 driver waveform slews"):
        timing(dcalc=DCALC.replace(line, line + line))


def test_unparsed_log_line_fails():
    # parse_report raises the chain error, which time_ring turns into a ring error
    line, = [line for line in lines_of(LOG, "fall") if " u2/Y " in line]
    with pytest.raises(ChainStaError, match="unparsed sta line"):
        timing(log=LOG.replace(line, line + "point fall u2/Y\n"))


def test_missing_dcalc_stage_fails():
    start, end = DCALC.index("stage u3/A u3/Y\n"), DCALC.index("net u3/Y u4/A\n")
    with pytest.raises(RingStaError, match="ring_sg13g2 u3: no report_dcalc of A to Y"):
        timing(dcalc=DCALC[:start] + DCALC[end:])


# OpenSTA on the committed samples

def netlist(folder):
    path = folder / f"{RING.name}.v"
    path.write_text(verilog(RING, "rings/rings.toml"))
    return path


def test_time_ring_converges_on_the_fixture_period(tmp_path):
    found, steps = time_ring(RING, samples(RING), netlist(tmp_path), tmp_path / "run")
    assert 1 <= len(steps) <= 5
    assert steps[-1].change < 0.01
    assert steps[0].given == {"rise": 0.1, "fall": 0.1}
    assert found.period_s == pytest.approx(timing().period_s, rel=1e-3)


def test_time_ring_in_one_step_fails(tmp_path):
    # the 0.1 ns start slew is about four times the converged one
    with pytest.raises(RingStaError, match=r"ring_sg13g2: the loop_in slew does not converge in 1 steps \(changes "
                                           r"[0-9]{2}\.[0-9]{2} %"):
        time_ring(RING, samples(RING), netlist(tmp_path), tmp_path / "run", steps=1)


def test_project_term_at_unequal_trip_points_comes_from_the_load_slew():
    # the same lap read with the sg13g2 r70f30 sample, timed at 70 % rising and 30 % falling at its outputs and
    # at 50 % over 20 to 80 % at its inputs: every net, the closing one into loop_out too, takes -S / 3 from
    # the slew at its load pin, and OpenSTA adds no term within one library
    ref = RING.libraries[0]
    variant = dataclasses.replace(library(ref, BUILD), variant="r70f30",
                                  path=ROOT / "liberty" / "buoytrip_sg13g2_stdcell__typ_1p20V_25C__variant_r70f30.lib")
    dcalc = DCALC.replace("Library: buoytrip_sg13g2_stdcell__typ_1p20V_25C\n",
                          "Library: buoytrip_sg13g2_stdcell__typ_1p20V_25C__variant_r70f30\n")
    found = ring_timing(RING, {ref: variant}, LOG, dcalc)
    for start in ("rise", "fall"):
        figures = found.net_figures(start)
        assert [load for _, load in figures] == ["u2/A", "u3/A", "u4/A", "u5/A", "loop_out"]
        for (driver, load), (delay, opensta, project) in figures.items():
            assert opensta == 0.0
            assert project == pytest.approx(-found.point(start, load).slew_s / 3, abs=1e-20)
            # the driver pin's slew would give another term, by more than the rounding of the log
            assert abs(project + found.point(start, driver).slew_s / 3) > 5e-15
        expected = found.arrival_s(start) + sum(project for _, _, project in figures.values())
        assert found.lap_s(start) == pytest.approx(expected, abs=1e-15)
