import json
import re
from pathlib import Path

import pytest

from buoytrip.views import mapping
from buoytrip.cli import main
from buoytrip.liberty.reader import parse
from buoytrip.views.mapping import MappingError, judge_proof, library_cells, map_design, netlist_counts, prove, run_yosys

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mapping"
SMALL = CASES / "small.v"
FLOP = CASES / "flop.v"
NAND_NETLIST = CASES / "small_nand2.v"
SAMPLES = {
    "hd": ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib",
    "hdll": ROOT / "liberty" / "buoytrip_sky130_fd_sc_hdll__tt_025C_1v80.lib",
    "sg13g2": ROOT / "liberty" / "buoytrip_sg13g2_stdcell__typ_1p20V_25C.lib",
}
HDLL = SAMPLES["hdll"]
HDLL_NAND = "sky130_fd_sc_hdll__nand2_1"
HDLL_INVERTER = "sky130_fd_sc_hdll__inv_1"

def keep_cells(text, names):
    """Liberty text without the cell groups whose names are not listed"""
    pieces, position = [], 0
    for match in re.finditer(r'^[ \t]*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text, re.MULTILINE):
        if match.start() < position:
            continue
        depth, end = 0, match.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
            if depth == 0:
                break
        if match.group(1) not in names:
            pieces.append(text[position:match.start()])
            position = end
    pieces.append(text[position:])
    return "".join(pieces)


def netlist_json(netlist, folder):
    out = folder / "netlist.json"
    run_yosys(f'read_verilog "{netlist}"\nwrite_json "{out}"\n', "json", folder, netlist.name)
    return out


@pytest.mark.parametrize("kit", sorted(SAMPLES))
def test_small_design_maps_onto_the_sample(kit, tmp_path):
    result = map_design(SAMPLES[kit], SMALL, "small", tmp_path)
    cells = library_cells(SAMPLES[kit], kit)
    types = [cell["type"] for cell in json.loads((tmp_path / "mapped.json").read_text())["modules"]["small"]["cells"].values()]
    assert types and set(types) <= cells
    assert result.counts == {name: types.count(name) for name in sorted(set(types))}
    assert result.equivalences > 0


def test_mapcheck_prints_the_counts(tmp_path, capsys):
    main(["mapcheck", "--library", str(HDLL), "--design", str(SMALL), "--top", "small", "--build", str(tmp_path)])
    out = capsys.readouterr().out
    assert "small.v onto buoytrip_sky130_fd_sc_hdll__tt_025C_1v80.lib" in out
    assert re.search(rf"^  {HDLL_NAND}\s+\d+$", out, re.MULTILINE)


def test_mapcheck_with_a_relative_build_folder(tmp_path, monkeypatch, capsys):
    # make passes build/ relative to the project, and yosys runs inside the run folder
    monkeypatch.chdir(tmp_path)
    main(["mapcheck", "--library", str(HDLL), "--design", str(SMALL), "--top", "small", "--build", "build"])
    assert "small.v onto buoytrip_sky130_fd_sc_hdll__tt_025C_1v80.lib" in capsys.readouterr().out


@pytest.mark.parametrize("term", [None, "dumb"])
def test_mapping_without_a_terminal_type(term, tmp_path, monkeypatch, capsys):
    # CI runs with TERM unset, where yosys and its abc process used to wait on each other
    monkeypatch.setattr(mapping, "TIMEOUT_S", 30.0)
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    main(["mapcheck", "--library", str(HDLL), "--design", str(SMALL), "--top", "small", "--build", str(tmp_path)])
    assert "equal to the design" in capsys.readouterr().out


def test_mapcheck_exits_on_a_missing_library(tmp_path):
    with pytest.raises(SystemExit, match="mapcheck FAILS: small.v onto none.lib: library .* does not exist"):
        main(["mapcheck", "--library", str(tmp_path / "none.lib"), "--design", str(SMALL), "--top", "small",
              "--build", str(tmp_path)])


def test_flip_flop_without_a_sequential_cell_fails(tmp_path):
    library = parse(HDLL.read_text(), str(HDLL))
    assert not [cell.name for cell in library.find_all("cell") if cell.find("ff") or cell.find("latch")]
    with pytest.raises(MappingError, match=r"flop.v onto buoytrip_sky130_fd_sc_hdll__tt_025C_1v80.lib: yosys map failed in DFFLIBMAP"):
        map_design(HDLL, FLOP, "flop", tmp_path)
    assert not (tmp_path / "mapped.v").exists()


def test_nand_and_inverter_alone_fail(tmp_path):
    cut = tmp_path / "nand_inverter.lib"
    cut.write_text(keep_cells(HDLL.read_text(), {HDLL_NAND, HDLL_INVERTER}))
    assert library_cells(cut, cut.name) == {HDLL_NAND, HDLL_INVERTER}
    with pytest.raises(MappingError, match=r"small.v onto nand_inverter.lib: yosys map failed in ABC .*not available"):
        map_design(cut, SMALL, "small", tmp_path / "run")


def test_library_rewritten_in_place_is_read_again(tmp_path):
    library = tmp_path / "rewritten.lib"
    library.write_text(HDLL.read_text())
    map_design(library, SMALL, "small", tmp_path / "run")
    library.write_text(keep_cells(HDLL.read_text(), {HDLL_NAND, HDLL_INVERTER}))
    with pytest.raises(MappingError, match="yosys map failed in ABC"):
        map_design(library, SMALL, "small", tmp_path / "run")


def test_cut_keeps_only_the_named_cells(tmp_path):
    text = HDLL.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(keep_cells(text, library_cells(HDLL, "sample")))
    assert cut.read_text() == text
    cut.write_text(keep_cells(text, {HDLL_NAND, "nokit__inv_1"}))
    assert library_cells(cut, cut.name) == {HDLL_NAND}
    cut.write_text(keep_cells(text, set()))
    with pytest.raises(MappingError, match="holds no cell"):
        library_cells(cut, cut.name)


def test_hand_netlist_counts(tmp_path):
    counts = netlist_counts(netlist_json(NAND_NETLIST, tmp_path), library_cells(HDLL, "sample"), "small", "case")
    assert counts == {HDLL_NAND: 12}


def test_foreign_cell_fails(tmp_path):
    netlist = tmp_path / "foreign.v"
    netlist.write_text(NAND_NETLIST.read_text().replace(f"{HDLL_NAND} g4 ", "sky130_fd_sc_hd__nand2_1 g4 "))
    cells = library_cells(HDLL, "sample")
    with pytest.raises(MappingError, match=re.escape("not in the library: g4 (sky130_fd_sc_hd__nand2_1) in small")):
        netlist_counts(netlist_json(netlist, tmp_path), cells, "small", "case")
    with pytest.raises(MappingError, match="yosys equiv failed"):
        prove(HDLL, SMALL, netlist, "small", tmp_path / "proof")


def test_unmapped_gates_fail(tmp_path):
    out = tmp_path / "generic.json"
    run_yosys(f'read_verilog "{SMALL}"\nsynth -flatten -top small\nwrite_json "{out}"\n', "generic", tmp_path, "case")
    with pytest.raises(MappingError, match=r"not in the library: .*\(\$_XOR_\) in small"):
        netlist_counts(out, library_cells(HDLL, "sample"), "small", "case")


def test_netlist_json_must_hold_the_top_module(tmp_path):
    cells = library_cells(HDLL, "sample")
    with pytest.raises(MappingError, match="has no module nokit"):
        netlist_counts(netlist_json(NAND_NETLIST, tmp_path), cells, "nokit", "case")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"small": ')
    with pytest.raises(MappingError, match="is not a yosys JSON netlist"):
        netlist_counts(garbled, cells, "small", "case")
    with pytest.raises(MappingError, match="wrote no netlist"):
        netlist_counts(tmp_path / "none.json", cells, "small", "case")


def test_equal_netlist_is_proven(tmp_path):
    proven, _ = prove(HDLL, SMALL, NAND_NETLIST, "small", tmp_path)
    assert proven >= 3


@pytest.mark.parametrize(
    "old, new",
    [("select ? parity : c", "select ? parity : d"), ("(a & b) | (c & d)", "(a & b) & (c & d)"), ("~either", "either")],
)
def test_changed_design_fails(old, new, tmp_path):
    design = tmp_path / "changed.v"
    design.write_text(SMALL.read_text().replace(old, new))
    assert design.read_text() != SMALL.read_text()
    with pytest.raises(MappingError, match=r"changed.v onto .*: yosys equiv failed .*unproven"):
        prove(HDLL, design, NAND_NETLIST, "small", tmp_path / "proof")


def test_changed_netlist_fails(tmp_path):
    netlist = tmp_path / "changed.v"
    netlist.write_text(NAND_NETLIST.read_text().replace(".A(c), .B(e)", ".A(c), .B(d)"))
    assert netlist.read_text() != NAND_NETLIST.read_text()
    with pytest.raises(MappingError, match="unproven"):
        prove(HDLL, SMALL, netlist, "small", tmp_path / "proof")


def test_netlist_without_an_output_fails(tmp_path):
    netlist = tmp_path / "no_z.v"
    netlist.write_text(NAND_NETLIST.read_text().replace(", x, y, z);", ", x, y);").replace("output x, y, z;", "output x, y;")
                       .replace("  assign z = x;\n", ""))
    with pytest.raises(MappingError, match="Can't match gold port"):
        prove(HDLL, SMALL, netlist, "small", tmp_path / "proof")


REPORT = """Found {total} $equiv cells in equiv:
  Of those cells {proven} are proven and {unproven} are unproven.
{last}
"""


def report(total, proven, unproven, last="  Equivalence successfully proven!"):
    return REPORT.format(total=total, proven=proven, unproven=unproven, last=last)


def test_proof_report_is_judged():
    assert judge_proof(report(5, 5, 0), "case") == 5
    assert judge_proof(report(1, 1, 0), "case") == 1
    with pytest.raises(MappingError, match="1 of 5 equivalences are unproven"):
        judge_proof(report(5, 4, 1, last=""), "case")
    with pytest.raises(MappingError, match="unproven"):
        judge_proof(report(5, 4, 0), "case")
    with pytest.raises(MappingError, match="unproven"):
        judge_proof(report(5, 5, 0, last=""), "case")
    with pytest.raises(MappingError, match="nothing is proven"):
        judge_proof(report(0, 0, 0), "case")
    with pytest.raises(MappingError, match="0 equiv_status reports"):
        judge_proof("End of script.\n", "case")
    with pytest.raises(MappingError, match="2 equiv_status reports"):
        judge_proof(report(5, 5, 0) + report(5, 5, 0), "case")
    with pytest.raises(MappingError, match="equiv_status reports"):
        judge_proof(report(5, 5, 0).replace("Of those cells 5", "Of those cells five"), "case")


def test_missing_library_or_design_fails(tmp_path):
    with pytest.raises(MappingError, match="small.v onto none.lib: library .* does not exist"):
        map_design(tmp_path / "none.lib", SMALL, "small", tmp_path)
    with pytest.raises(MappingError, match="none.v onto buoytrip_sky130_fd_sc_hdll__tt_025C_1v80.lib: design .* does not exist"):
        map_design(HDLL, tmp_path / "none.v", "small", tmp_path)
    with pytest.raises(MappingError, match="not a plain identifier"):
        map_design(HDLL, SMALL, "small; shell", tmp_path)
    with pytest.raises(MappingError, match="not a plain identifier"):
        prove(HDLL, SMALL, NAND_NETLIST, "small; shell", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(HDLL.read_text()[:2000])
    with pytest.raises(MappingError, match="truncated.lib is not valid Liberty"):
        map_design(truncated, SMALL, "small", tmp_path / "run")

    # text that the project's parser reads but yosys cannot
    function = tmp_path / "function.lib"
    function.write_text(HDLL.read_text().replace('function : "(!A) | (!B)";', 'function : "(!A) | (!B";'))
    assert function.read_text() != HDLL.read_text()
    with pytest.raises(MappingError, match="yosys equiv failed in Liberty .*Parser error in function"):
        prove(function, SMALL, NAND_NETLIST, "small", tmp_path / "proof")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        prove(HDLL, SMALL, NAND_NETLIST, "small", tmp_path)


def test_tool_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "YOSYS", "true")
    with pytest.raises(MappingError, match="wrote no log"):
        prove(HDLL, SMALL, NAND_NETLIST, "small", tmp_path)


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "TIMEOUT_S", 0.001)
    with pytest.raises(MappingError, match="did not finish"):
        prove(HDLL, SMALL, NAND_NETLIST, "small", tmp_path)


def test_error_line_with_zero_exit_fails(tmp_path):
    with pytest.raises(MappingError, match=r"yosys forced failed in an unknown pass \(exit 0\): ERROR: forced"):
        run_yosys("log ERROR: forced\n", "forced", tmp_path, "case")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    (scripts / "map.ys").write_text('read_verilog "${design}"\n')
    monkeypatch.setattr(mapping, "SCRIPTS", scripts)
    with pytest.raises(MappingError, match="yosys wrote no netlist"):
        map_design(HDLL, SMALL, "small", tmp_path / "run")
