import csv
import dataclasses
import math
import re
from pathlib import Path

import pytest

from buoytrip.paths.chain import library, on_extracted
from buoytrip.paths.chain_spice import Environment
from buoytrip.paths.correlate import CorrelateError
from buoytrip.paths.correlate import main as correlate_main
from buoytrip.paths.path_spice import convert
from buoytrip.paths.ring import load_rings
from buoytrip.paths.ring_check import LOOP_LOAD, RingResult, lap_spec, plain_figures, write_results
from buoytrip.paths.ring_sta import ring_timing

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
RINGS = {ring.name: ring for ring in load_rings(ROOT / "rings" / "rings.toml")}


def samples(ring):
    found = {}
    for ref in ring.libraries:
        written = library(ref, BUILD)
        found[ref] = dataclasses.replace(written, path=ROOT / "liberty" / written.path.name)
    return found


def result(predicted_ps, rise_ps, fall_ps, closed_ps, laps_ps=None):
    """laps_ps are the predicted laps, by default in the ratio of the write_path_spice laps"""
    if laps_ps is None:
        laps_ps = (predicted_ps * rise_ps / (rise_ps + fall_ps), predicted_ps * fall_ps / (rise_ps + fall_ps))
    return RingResult("ring_hd", "ring_hd", "tt_025C_1v80", 1, predicted_ps * 1e-12,
                      {"rise": rise_ps * 1e-12, "fall": fall_ps * 1e-12}, closed_ps * 1e-12, 2, 1.0,
                      {"rise": laps_ps[0] * 1e-12, "fall": laps_ps[1] * 1e-12})


# period figures

def test_errors_and_offset_by_hand():
    found = result(1000.0, 450.0, 550.0, 1050.0).check()
    assert math.isclose(found.path_spice_s, 1000.0e-12)
    assert math.isclose(found.path_spice_error_pct, 0.0, abs_tol=1e-12)
    assert math.isclose(found.closed_error_pct, -50.0 / 1050.0 * 100.0)
    assert math.isclose(found.offset_pct, -50.0 / 1050.0 * 100.0)
    assert not found.failures


def test_period_limits_just_inside_and_just_past_for_each_reference():
    assert not result(1099.0, 500.0, 500.0, 1000.0).check().failures
    assert not result(901.0, 500.0, 500.0, 1000.0).check().failures

    # the laps miss and the closed ring passes, then the other way round
    laps = result(1000.0, 450.0, 450.0, 1000.0).check()
    assert len(laps.failures) == 3 and "write_path_spice laps 900.00 ps, +11.11 %" in laps.failures[2]
    assert not result(1000.0, 500.0, 500.0, 1110.0).check().failures
    closed = result(1000.0, 500.0, 500.0, 1112.0).check()
    assert len(closed.failures) == 1 and "closed ring 1112.00 ps, -10.07 %" in closed.failures[0]


def test_swapped_laps_fail_where_the_period_passes():
    # ring_hd's laps, 506.94 and 560.18 ps, predicted the other way round: the period is right
    swapped = result(1067.12, 506.94, 560.18, 1067.12, (560.18, 506.94)).check()
    assert len(swapped.failures) == 1 and "rise lap 560.18 ps" in swapped.failures[0] and "+10.50 %" in swapped.failures[0]

    # each lap just inside and just past, on the rise lap and on the fall lap
    assert not result(1067.12, 506.94, 560.18, 1067.12, (506.94 * 1.099, 1067.12 - 506.94 * 1.099)).check().failures
    low = result(1067.12, 506.94, 560.18, 1067.12, (506.94 * 0.899, 1067.12 - 506.94 * 0.899)).check()
    assert len(low.failures) == 1 and "rise lap" in low.failures[0] and "-10.10 %" in low.failures[0]
    inside = 506.94 + 560.18 * 0.901
    assert not result(inside, 506.94, 560.18, inside, (506.94, 560.18 * 0.901)).check().failures
    past = 506.94 + 560.18 * 0.899
    fall = result(past, 506.94, 560.18, past, (506.94, 560.18 * 0.899)).check()
    assert len(fall.failures) == 1 and "fall lap" in fall.failures[0] and "-10.10 %" in fall.failures[0]


# a lap deck

def test_lap_deck_drives_a_copy_of_stage_one_at_loop_out(tmp_path):
    ring = RINGS["ring_sg13g2"]
    libraries = samples(ring)
    log = (CASES / "rings" / "sta" / "ring_sg13g2.log").read_text()
    dcalc = (CASES / "rings" / "sta" / "ring_sg13g2.dcalc").read_text()
    timing = ring_timing(ring, libraries, log, dcalc)
    environment = Environment("ring ring_sg13g2", ring.libraries, libraries,
                              [(stage.library, stage.cell) for stage in ring.stages], BUILD)
    spec = lap_spec(ring, environment, timing, "rise", tmp_path)
    assert [(crossing.name, crossing.node, crossing.edge) for crossing in spec.crossings] == [
        ("start", "loop_in", "rise"), ("end", "loop_out", "fall")]
    assert all(math.isclose(crossing.level_v, 0.6) for crossing in spec.crossings)

    # OpenSTA writes loop_in's converged slew, 19.820 ps between 20 % and 80 %, as a 33.03 ps ramp, and the
    # copy of u5 that drives loop_in takes u5/A's falling slew of the fall lap, 15.357 ps, as a 25.60 ps ramp
    assert math.isclose(spec.ramp_s[0], 19.820e-12 / 0.6, rel_tol=1e-4)
    assert math.isclose(spec.ramp_s[1], 15.35736989e-12 / 0.6, rel_tol=1e-6)
    assert spec.source == ("loop_source", "fall")

    text = (CASES / "paths" / "ring_sg13g2_wired_rise.sp").read_text()
    deck, _ = convert(spec, text, (CASES / "paths" / "ring_sg13g2_wired_rise.subckt").read_text())
    lines = deck.splitlines()
    assert f"x{LOOP_LOAD} {LOOP_LOAD}_out loop_out VDD VSS sg13g2_inv_4" in lines
    assert "xloop_driver loop_driver_out loop_source VDD VSS sg13g2_inv_4" in lines
    assert "v1 loop_source 0 pwl(\n+0.000000e+00 1.200000e+00\n+2.559562e-11 0.000000e+00\n" in deck
    assert "vvdd VDD 0 1.2" in lines and "vvss VSS 0 0" in lines
    assert "meas tran end_first when v(loop_out)=6.000000e-01 fall=1" in lines

    # the ring's nets keep the parasitics of the export, and the copy reaches loop_in through the same wire
    parasitics = [line for line in text.splitlines() if re.match(r"[RC]\d+ ", line) and not line.endswith(" 1.000e-04")]
    assert len(parasitics) == 5 * 21
    assert all(line in lines for line in parasitics)
    assert not [line for line in lines if line.startswith("cwire")]
    wire = ring.stage_wire(ring.last)
    resistors = [line.split() for line in lines if line.startswith("rnet")]
    capacitors = [line.split() for line in lines if line.startswith("cnet")]
    nodes = ["loop_driver_out"] + [f"loop_in_{number}" for number in range(1, 10)] + ["loop_in"]
    assert [fields[1:3] for fields in resistors] == [list(pair) for pair in zip(nodes, nodes[1:])]
    assert sum(float(fields[3]) for fields in resistors) == pytest.approx(wire.resistance_ohm, rel=1e-6)
    assert sorted(fields[1] for fields in capacitors) == sorted(nodes)
    assert sum(float(fields[3]) for fields in capacitors) == pytest.approx(wire.capacitance_f, rel=1e-6)


# measured frequencies read back

def test_ngspice_frequencies_correlate_as_the_ring_check_gives(tmp_path):
    """the closed-ring frequencies of tests/cases/rings, written by make rings and copied by make ring-cases"""
    out = tmp_path / "correlation.csv"
    assert correlate_main(["--measured", str(CASES / "rings" / "frequencies.csv"),
                           "--predicted", str(CASES / "rings" / "rings.csv"), "--out", str(out)]) == 0
    with open(CASES / "rings" / "rings.csv") as handle:
        rings = {row["ring"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    with open(out) as handle:
        rows = list(csv.DictReader(handle))
    assert [row["ring"] for row in rows] == list(rings)
    for row in rows:
        period_error = float(rings[row["ring"]]["closed_error_pct"]) / 100.0
        # a period error e is a frequency error 1 / (1 + e) - 1
        assert math.isclose(float(row["error_pct"]), (1.0 / (1.0 + period_error) - 1.0) * 100.0, abs_tol=2e-3)
        assert math.isclose(float(row["predicted_mhz"]), 1e6 / float(rings[row["ring"]]["predicted_period_ps"]),
                            rel_tol=1e-6)


# rings on extracted netlists

def test_the_sky130_rings_run_extracted_and_ci_takes_those_of_its_sample():
    rings = list(RINGS.values())
    chosen, left = on_extracted(rings)
    assert {ring.name for ring in chosen} == {"ring_hd", "ring_hd_fo4", "ring_hdll", "ring_hdll_fo4", "ring_mixed",
                                              "ring_mixed_fo4"}
    chosen, left = on_extracted(rings, sample=True)
    assert {ring.name for ring in chosen} == {"ring_hdll", "ring_hdll_fo4", "ring_mixed", "ring_mixed_fo4"}
    assert "sky130_fd_sc_hd__a21oi_2 not in CI's sample" in dict(left)["ring_hd_fo4"]


PLAIN = ("ring,corner,predicted_period_ps,closed_period_ps\n"
         "ring_hd,tt_025C_1v80,1100,1000\n"
         "ring_hd_fo4,tt_025C_1v80,1900,2000\n")


def test_plain_figures_beside_the_extracted_ones_by_hand(tmp_path):
    (tmp_path / "rings.csv").write_text(PLAIN)
    extracted = [result(1200.0, 600.0, 610.0, 1210.0)]
    figures = plain_figures(tmp_path / "rings.csv", extracted)
    assert figures == {"ring_hd": (1100.0, 1000.0, pytest.approx(10.0))}
    write_results(extracted, tmp_path / "out", figures)
    with open(tmp_path / "out" / "rings.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    assert rows[0]["predicted_period_ps"] == "1200.0000" and rows[0]["closed_period_ps"] == "1210.0000"
    assert (rows[0]["plain_predicted_period_ps"], rows[0]["plain_closed_period_ps"],
            rows[0]["plain_closed_error_pct"]) == ("1100.0000", "1000.0000", "10.000")


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ("ring,corner,predicted_period_ps\nring_hd,tt_025C_1v80,1100\n", "'closed_period_ps'"),
    (PLAIN.replace("1000", "slow"), "not a number"),
    (PLAIN + "ring_hd,tt_025C_1v80,1100,1000\n", "repeats"),
    (PLAIN.replace("ring_hd,", "ring_ls,"), "has no ring ring_hd"),
])
def test_missing_or_garbled_plain_table_fails(tmp_path, text, words):
    if text is not None:
        (tmp_path / "rings.csv").write_text(text)
    with pytest.raises(CorrelateError, match=words):
        plain_figures(tmp_path / "rings.csv", [result(1200.0, 600.0, 610.0, 1210.0)])
