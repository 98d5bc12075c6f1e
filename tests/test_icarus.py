import shutil
from pathlib import Path

import pytest

from buoytrip.views.icarus import IcarusError, bench_text, parse_output, run_chain, transitions, untaken_values

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
CELLS = CASES / "cells.v"
FINISH = "bench.v:14: $finish called at 30000000 (1fs)"


def run(tmp_path, top, sdf=None, **options):
    sdf = CASES / f"{sdf}.sdf" if sdf else None
    return run_chain(CASES / f"{top}.v", top, [CELLS], tmp_path / "run", sdf=sdf, **options)


def delays(found):
    return {start: (transition.edge, transition.delay_fs) for start, transition in found.items()}


# annotated and plain runs

def test_pair_without_sdf_takes_the_specify_delays(tmp_path):
    # 0.013 ns fall then 0.011 ns rise, and the other way round
    assert delays(run(tmp_path, "pair")) == {"rise": ("rise", 24000), "fall": ("fall", 24000)}


def test_pair_with_sdf_is_the_hand_sum_of_typical_values(tmp_path):
    # rise at in: u1 fall 0.200, net fall 0.020, u2 rise 0.300; fall at in: 0.100, 0.010, 0.700
    found = run(tmp_path, "pair", "pair")
    assert delays(found) == {"rise": ("rise", 520000), "fall": ("fall", 810000)}
    assert found["rise"].delay == pytest.approx(0.52, abs=1e-9)


def test_the_run_folder_keeps_bench_and_logs(tmp_path):
    run(tmp_path, "pair", "pair")
    folder = tmp_path / "run"
    assert f'$sdf_annotate("{CASES / "pair.sdf"}", dut);' in (folder / "bench.v").read_text()
    assert (folder / "vvp.log").read_text().splitlines()[-1].endswith(": $finish called at 30000000 (1fs)")
    assert (folder / "iverilog.log").read_text().startswith("$ iverilog -gspecify -ginterconnect ")


def test_edge_paths_take_their_own_iopath(tmp_path):
    # in rises, so u2.A falls: u1 fall 0.200 and the negedge A entry's rise 0.500;
    # in falls: u1 rise 0.100 and the posedge A entry's fall 0.400
    assert delays(run(tmp_path, "xor_chain")) == {"rise": ("rise", 30000), "fall": ("fall", 30000)}
    found = run(tmp_path / "edges", "xor_chain", "xor_edges")
    assert delays(found) == {"rise": ("rise", 700000), "fall": ("fall", 500000)}


def test_cond_iopath_is_left_out(tmp_path):
    # u2 keeps its specify delays (0.017 rise, 0.019 fall) where the SDF gives it COND entries only
    found = run(tmp_path, "xor_chain", "xor_cond")
    assert delays(found) == {"rise": ("rise", 217000), "fall": ("fall", 119000)}

    # and COND entries after the unconditional ones change nothing
    found = run(tmp_path / "after", "xor_chain", "xor_cond_after")
    assert delays(found) == {"rise": ("rise", 700000), "fall": ("fall", 500000)}


@pytest.mark.parametrize("sdf, passes", [("pair_slow", True), ("pair_late", False)])
def test_out_must_change_before_the_next_edge(tmp_path, sdf, passes):
    # 9.679999 or 9.680000 ns for u1 puts out 1 fs before the falling edge or on it
    if passes:
        assert delays(run(tmp_path, "pair", sdf))["rise"] == ("rise", 9999999)
    else:
        with pytest.raises(IcarusError, match="out changes 0 times after in starts to rise"):
            run(tmp_path, "pair", sdf)


# faults of the SDF

def test_voltage_without_typical_value_fails(tmp_path):
    # OpenSTA writes (VOLTAGE 1.200::1.200), and Icarus cannot choose the typical value
    with pytest.raises(IcarusError, match=r"SDF ERROR: .*pair_voltage.sdf:1: Chosen value not defined\."):
        run(tmp_path, "pair", "pair_voltage")


def test_unknown_instance_fails(tmp_path):
    with pytest.raises(IcarusError, match=r"SDF ERROR: .*pair_unknown.sdf:4: Unable to find u9 in scope chain_bench\.dut\."):
        run(tmp_path, "pair", "pair_unknown")


def test_delay_without_typical_value_fails(tmp_path):
    # Icarus runs this one without a word and keeps u2's specify delays
    with pytest.raises(IcarusError, match=r"line 4 \(0\.300000::0\.300000\), line 4 \(0\.700000::0\.700000\)"):
        run(tmp_path, "pair", "pair_no_typical")


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(IcarusError, match="SDF .*nokit.sdf does not exist"):
        run(tmp_path, "pair", "nokit")


def test_untaken_values():
    text = "(IOPATH A Y () (0.1:0.2:0.3))\n(IOPATH B Y (0.1::0.3) ( 0.2 ))\n(INSTANCE)"
    assert untaken_values(text) == [(1, "()"), (2, "(0.1::0.3)")]


# faults of the run

def test_two_changes_after_an_edge_fail(tmp_path):
    with pytest.raises(IcarusError, match="out changes 2 times after in starts to rise"):
        run(tmp_path, "glitch")


def test_constant_out_fails(tmp_path):
    with pytest.raises(IcarusError, match="out changes 0 times after in starts to rise"):
        run(tmp_path, "constant")


def test_unknown_cell_fails_to_compile(tmp_path):
    with pytest.raises(IcarusError, match="iverilog exits .*Unknown module type: nokit_inv"):
        run(tmp_path, "unknown_cell")


def test_unparsed_line_fails(tmp_path):
    with pytest.raises(IcarusError, match="unparsed line: 'chain ready'"):
        run(tmp_path, "chatter")


def test_time_out_fails(tmp_path):
    with pytest.raises(IcarusError, match="vvp took more than 2 s"):
        run(tmp_path, "spin", timeout=2)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(IcarusError, match="iverilog is not on PATH"):
        run(tmp_path, "pair")


def test_missing_vvp_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(IcarusError, match="vvp is not on PATH"):
        run(tmp_path, "pair")


def test_used_run_folder_fails(tmp_path):
    run(tmp_path, "pair")
    with pytest.raises(IcarusError, match="already holds files"):
        run(tmp_path, "pair")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(IcarusError, match="netlist .*nokit.v does not exist"):
        run(tmp_path, "nokit")


# output reading

def lines(*changes):
    return "\n".join([*changes, FINISH]) + "\n"


PLAIN = ("in 0 0.000000", "out 1 0.020000", "in 1 10.000000", "out 0 10.123456", "in 0 20.000000", "out 1 20.000001")


def test_parsed_run():
    found = transitions(parse_output(lines(*PLAIN)))
    assert delays(found) == {"rise": ("fall", 123456), "fall": ("rise", 1)}


@pytest.mark.parametrize("line, says", [
    ("SDF WARNING: a.sdf:3: something", "vvp complains: SDF WARNING"),
    ("SDF ERROR: a.sdf:3: something", "vvp complains: SDF ERROR"),
    ("Warning: something else", "vvp complains: Warning"),
    ("VCD info: dumpfile bench.vcd opened for output.", "unparsed line"),
    ("out 1 20.00001", "unparsed line"),
])
def test_unexpected_lines_fail(line, says):
    with pytest.raises(IcarusError, match=says):
        parse_output(lines(*PLAIN[:3], line, *PLAIN[3:]))


def test_missing_or_early_finish_fails():
    with pytest.raises(IcarusError, match=r"no \$finish line"):
        parse_output("\n".join(PLAIN))
    with pytest.raises(IcarusError, match=r"\$finish at 20000000 fs"):
        parse_output("\n".join(PLAIN) + "\nbench.v:14: $finish called at 20000000 (1fs)\n")


@pytest.mark.parametrize("changes, says", [
    (("in 0 0.000000", "in 1 10.000000", "out 0 10.100000", "in 0 20.000000", "out 1 20.100000"), "out is x when in starts to rise"),
    (("in 0 0.000000", "out 1 0.020000", "in 1 10.000000", "out x 10.100000", "in 0 20.000000", "out 1 20.100000"),
     "out goes from 1 to x"),
    (("in 0 0.000000", "out 1 0.020000", "in 1 10.000000", "in 0 20.000000", "out 0 20.100000"), "changes 0 times"),
    (("in 0 0.000000", "out 1 0.020000", "in 1 11.000000", "out 0 11.100000", "in 0 20.000000", "out 1 20.100000"),
     "in changes"),
])
def test_wrong_changes_fail(changes, says):
    with pytest.raises(IcarusError, match=says):
        transitions(parse_output(lines(*changes)))


def test_bench_drives_both_edges():
    text = bench_text("pair")
    assert "$sdf_annotate" not in text
    assert "  pair dut (.in(in), .out(out));" in text
    assert "#10 in = 1'b1;" in text and "#10 in = 1'b0;" in text and "#10 $finish;" in text
