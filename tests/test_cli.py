import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from buoytrip.cli import main, template_sizes


def summary(folder, cell, passes, kit="sky130_fd_sc_hd", corner="tt_025C_1v80"):
    path = folder / "cells" / kit / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{cell}.json").write_text(json.dumps({"cell": cell, "kit": kit, "corner": corner, "passes": passes}))


def run_misses(build, pending_text):
    pending = build / "pending"
    if pending_text is not None:
        pending.write_text(pending_text)
    main(["misses", "--build", str(build), "--pending", str(pending)])


def test_passing_cells_need_no_rows(tmp_path):
    summary(tmp_path, "sky130_fd_sc_hd__buf_8", True)
    run_misses(tmp_path, "# nothing\n")


def test_left_out_cell_must_be_listed(tmp_path, capsys):
    summary(tmp_path, "sky130_fd_sc_hd__buf_8", False)
    with pytest.raises(SystemExit):
        run_misses(tmp_path, "")
    assert "sky130_fd_sc_hd__buf_8 misses the off-grid bound" in capsys.readouterr().out


def test_listed_left_out_cell_passes(tmp_path):
    summary(tmp_path, "sky130_fd_sc_hd__buf_8", False)
    run_misses(tmp_path, "hd:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present  12 ps off at 5 pF\n")


def test_listed_passing_cell_fails(tmp_path):
    summary(tmp_path, "sky130_fd_sc_hd__buf_8", True)
    with pytest.raises(SystemExit):
        run_misses(tmp_path, "hd:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present  old row\n")


def test_missing_pending_file_with_a_miss_fails(tmp_path):
    summary(tmp_path, "sky130_fd_sc_hd__buf_8", False)
    with pytest.raises(SystemExit):
        run_misses(tmp_path, None)


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "cells" / "sky130_fd_sc_hd" / "tt_025C_1v80"
    path.mkdir(parents=True)
    (path / "sky130_fd_sc_hd__buf_8.json").write_text("{not json")
    with pytest.raises(SystemExit, match=r"sky130_fd_sc_hd__buf_8\.json: not JSON"):
        run_misses(tmp_path, "")


def test_nokit_summary_fails(tmp_path):
    summary(tmp_path, "nokit__inv_1", True, kit="nokit")
    with pytest.raises(SystemExit, match=r"nokit__inv_1\.json: unknown kit 'nokit'"):
        run_misses(tmp_path, "")


def test_template_sizes_from_cells():
    text = 'cell_rise (x) { index_1 ("1, 2, 3"); index_2 ("1, 2"); values ("1"); }'
    assert template_sizes([text, text.replace('"1, 2, 3"', '"1, 2, 3, 4"')]) == [(3, 2), (4, 2)]


def test_no_summaries_fails(tmp_path):
    with pytest.raises(SystemExit, match="no cell summary"):
        run_misses(tmp_path, "")


def test_merge_without_cell_result_fails(tmp_path):
    with pytest.raises(SystemExit, match="neither"):
        main(["merge", "--kit", "sky130_fd_sc_hd", "--corner", "tt_025C_1v80", "--cells", str(tmp_path),
              "--out", str(tmp_path / "out.lib"), "buf_8"])
    assert not (tmp_path / "out.lib").exists()


def test_characterize_writes_to_the_kit_and_corner_folder(tmp_path, monkeypatch):
    import buoytrip.characterize.cell

    calls = []

    def fake(kit, corner, cell, build, cache, out_dir, header, variant=None, extracted=False):
        calls.append(out_dir)
        return {"cell": cell, "transients": 0, "sessions": 0, "cached_sessions": 0, "ngspice_cpu_s": 0.0,
                "passes": True, "arcs": []}

    monkeypatch.setattr(buoytrip.characterize.cell, "characterize", fake)
    main(["characterize", "--kit", "sky130_fd_sc_hd", "--corner", "tt_025C_1v80", "--cell", "buf_8", "--build", str(tmp_path)])
    assert calls == [tmp_path / "cells" / "sky130_fd_sc_hd" / "tt_025C_1v80"]


def test_characterize_writes_a_variant_to_its_own_folder_with_its_header(tmp_path, monkeypatch):
    import buoytrip.characterize.cell

    calls = []

    def fake(kit, corner, cell, build, cache, out_dir, header, variant=None, extracted=False):
        calls.append((out_dir, header.name, variant))
        return {"cell": cell, "transients": 0, "sessions": 0, "cached_sessions": 0, "ngspice_cpu_s": 0.0,
                "passes": True, "arcs": []}

    monkeypatch.setattr(buoytrip.characterize.cell, "characterize", fake)
    main(["characterize", "--kit", "sky130_fd_sc_hdll", "--corner", "tt_025C_1v80", "--variant", "r70f30",
          "--cell", "inv_1", "--build", str(tmp_path)])
    assert calls == [(tmp_path / "cells" / "sky130_fd_sc_hdll" / "tt_025C_1v80__variant_r70f30", "hdll_r70f30.lib", "r70f30")]


def test_characterize_writes_an_extracted_cell_to_its_own_folder(tmp_path, monkeypatch):
    import buoytrip.characterize.cell

    calls = []

    def fake(kit, corner, cell, build, cache, out_dir, header, variant=None, extracted=False):
        calls.append((out_dir, header, variant, extracted))
        return {"cell": cell, "transients": 0, "sessions": 0, "cached_sessions": 0, "ngspice_cpu_s": 0.0,
                "passes": True, "arcs": []}

    monkeypatch.setattr(buoytrip.characterize.cell, "characterize", fake)
    main(["characterize", "--kit", "sky130_fd_sc_hdll", "--corner", "tt_025C_1v80", "--extracted",
          "--cell", "nand2_1", "--build", str(tmp_path)])
    assert calls == [(tmp_path / "cells" / "sky130_fd_sc_hdll" / "tt_025C_1v80__extracted", None, None, True)]


@pytest.mark.parametrize("arguments, words", [
    (["--kit", "sg13g2_stdcell", "--corner", "typ_1p20V_25C", "--cell", "inv_4", "--extracted"],
     "--extracted: .*has no \\[extracted\\] table"),
    (["--kit", "sky130_fd_sc_hd", "--corner", "tt_025C_1v80", "--cell", "inv_1", "--extracted", "--variant", "r30f70"],
     "not both"),
])
def test_extracted_characterisation_that_cannot_be_fails(arguments, words):
    with pytest.raises(SystemExit, match=words):
        main(["characterize", *arguments])


def test_extracted_cells_and_their_sample_are_listed(capsys):
    main(["cells", "sky130_fd_sc_hd", "--extracted"])
    assert capsys.readouterr().out.split() == [f"sky130_fd_sc_hd__{cell}" for cell in
                                               ("a21oi_2", "mux2_1", "buf_8", "inv_1", "nand2_1", "buf_1")]
    main(["cells", "sky130_fd_sc_hd", "--extracted", "--sample"])
    assert capsys.readouterr().out.split() == [f"sky130_fd_sc_hd__{cell}" for cell in ("inv_1", "nand2_1", "buf_1")]
    with pytest.raises(SystemExit, match="give --extracted"):
        main(["cells", "sky130_fd_sc_hd", "--sample"])


def test_a_left_out_extracted_cell_is_listed_under_its_own_configuration(tmp_path, capsys):
    path = tmp_path / "cells" / "sky130_fd_sc_hd" / "tt_025C_1v80__extracted"
    path.mkdir(parents=True)
    (path / "sky130_fd_sc_hd__inv_1.json").write_text(json.dumps(
        {"cell": "sky130_fd_sc_hd__inv_1", "kit": "sky130_fd_sc_hd", "corner": "tt_025C_1v80", "variant": None,
         "netlist": "extracted", "passes": False}))
    with pytest.raises(SystemExit):
        run_misses(tmp_path, "hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  kit row\n")
    assert "hd_extracted*:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        run_misses(tmp_path, "hd_extracted:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  the sample's only\n")
    run_misses(tmp_path, "hd_extracted*:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  extracted row\n")


def test_merge_names_an_extracted_library(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sky130_fd_sc_hd__inv_1.lib").write_text("")
    out = tmp_path / "extracted.lib"
    main(["merge", "--kit", "sky130_fd_sc_hd", "--corner", "tt_025C_1v80", "--extracted",
          "--cells", str(cells), "--out", str(out), "inv_1"])
    text = out.read_text()
    assert "library (buoytrip_sky130_fd_sc_hd__tt_025C_1v80__extracted)" in text
    # the kit's own trip points
    assert "output_threshold_pct_rise : 50.000000000;" in text


def test_extracted_cell_lists_that_are_wrong_fail(tmp_path):
    from buoytrip.kits import KitError, _extracted_cells, get_kit

    kit = get_kit("sky130_fd_sc_hd")
    data = {"corners": ["tt_025C_1v80"], "cells": ["inv_1", "nand2_1"]}
    good = dict(data, extracted={"cells": ["inv_1", "nand2_1"], "sample": ["nand2_1"]})
    assert _extracted_cells(kit, tmp_path, good, sample=True).cells == ["nand2_1"]
    assert _extracted_cells(kit, tmp_path, good, sample=False).cells == ["inv_1", "nand2_1"]
    for entry, words in (
        (None, "has no \\[extracted\\] table"),
        ({"cells": ["inv_1"]}, "has no sample"),
        ({"cells": ["inv_1", "buf_1"], "sample": ["inv_1"]}, "buf_1 are not cells of the kit's list"),
        ({"cells": ["inv_1"], "sample": ["nand2_1"]}, "sample nand2_1 are not among its cells"),
        ({"cells": ["inv_1", "inv_1"], "sample": ["inv_1"]}, "not a list of distinct cells"),
        ({"cells": [], "sample": []}, "not a list of distinct cells"),
        ({"cells": "inv_1", "sample": ["inv_1"]}, "not a list of distinct cells"),
    ):
        with pytest.raises(KitError, match=words):
            _extracted_cells(kit, tmp_path, dict(data, extracted=entry) if entry else data, sample=False)
    with pytest.raises(KitError, match="no layout to extract"):
        _extracted_cells(get_kit("sg13g2_stdcell"), tmp_path, good, sample=False)


def test_unknown_variant_fails(capsys):
    with pytest.raises(SystemExit, match="no variant 'nokit'"):
        main(["cells", "sky130_fd_sc_hd", "--variant", "nokit"])
    with pytest.raises(SystemExit, match="not both"):
        main(["characterize", "--kit", "sky130_fd_sc_hd", "--corner", "tt_025C_1v80", "--variant", "r30f70",
              "--header", "x.lib", "--cell", "inv_1"])


def test_variant_cells_are_listed(capsys):
    main(["cells", "sky130_fd_sc_hd", "--variant", "r30f70"])
    assert capsys.readouterr().out.split() == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]


def test_a_left_out_variant_cell_is_listed_under_its_own_configuration(tmp_path, capsys):
    path = tmp_path / "cells" / "sky130_fd_sc_hd" / "tt_025C_1v80__variant_r30f70"
    path.mkdir(parents=True)
    (path / "sky130_fd_sc_hd__inv_1.json").write_text(json.dumps(
        {"cell": "sky130_fd_sc_hd__inv_1", "kit": "sky130_fd_sc_hd", "corner": "tt_025C_1v80", "variant": "r30f70",
         "passes": False}))
    with pytest.raises(SystemExit):
        run_misses(tmp_path, "hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  kit row\n")
    assert "hd_r30f70:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present" in capsys.readouterr().out
    run_misses(tmp_path, "hd_r30f70:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  variant row\n")


def test_merge_names_a_variant_library(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sky130_fd_sc_hd__inv_1.lib").write_text("")
    out = tmp_path / "variant.lib"
    main(["merge", "--kit", "sky130_fd_sc_hd", "--corner", "tt_025C_1v80", "--variant", "r30f70",
          "--cells", str(cells), "--out", str(out), "inv_1"])
    text = out.read_text()
    assert "library (buoytrip_sky130_fd_sc_hd__tt_025C_1v80__variant_r30f70)" in text
    assert "output_threshold_pct_rise : 30.000000000;" in text
    assert "output_threshold_pct_fall : 70.000000000;" in text


def test_cell_list_of_a_variant_names_its_header():
    from buoytrip.kits import KitError, cell_list

    found = cell_list("sky130_fd_sc_hdll", "r70f30")
    assert found.header.name == "hdll_r70f30.lib" and found.corners == ["tt_025C_1v80"]
    assert cell_list("sky130_fd_sc_hdll").header is None
    with pytest.raises(KitError, match="no variant 'nokit'"):
        cell_list("sky130_fd_sc_hdll", "nokit")
    with pytest.raises(KitError, match="unknown kit"):
        cell_list("nokit")


ROOT = Path(__file__).resolve().parent.parent
KIT = ("--kit", "sky130_fd_sc_hd", "--corner", "tt_025C_1v80")
COMMANDS = ("cells", "characterize", "merge", "misses", "capcheck", "capsplit", "chains", "sdf", "rings", "correlate",
            "caseanalysis", "datasheet", "shift", "mapcheck", "verilog")


def run_command(*arguments):
    environment = dict(os.environ)
    return subprocess.run([sys.executable, "-m", "buoytrip", *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def one_line(*arguments):
    """the one line, stdout and stderr together, of a command that ends with status 1"""
    result = run_command(*arguments)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    assert result.returncode == 1, lines
    assert len(lines) == 1, lines
    return lines[0]


def test_help_lists_every_subcommand_with_a_help_line():
    result = run_command("--help")
    assert result.returncode == 0
    listed = re.findall(r"^    (\w+) +\S", result.stdout, re.MULTILINE)
    assert sorted(listed) == sorted(COMMANDS)


def test_cells_unknown_kit():
    line = one_line("cells", "nokit")
    assert line.startswith("buoytrip cells: unknown kit 'nokit'")


def test_characterize_unknown_kit(tmp_path):
    line = one_line("characterize", "--kit", "nokit", "--corner", "tt_025C_1v80", "--cell", "inv_1",
                    "--build", tmp_path / "build", "--cache", tmp_path / "cache")
    assert line.startswith("buoytrip characterize: --kit nokit: unknown kit 'nokit'")
    assert not (tmp_path / "build").exists()


def test_characterize_unknown_corner(tmp_path):
    line = one_line("characterize", "--kit", "sky130_fd_sc_hd", "--corner", "tt_999C", "--cell", "inv_1",
                    "--build", tmp_path / "build", "--cache", tmp_path / "cache")
    assert line.startswith("buoytrip characterize: --corner tt_999C: ")
    assert not (tmp_path / "build").exists()


def test_characterize_unknown_cell(tmp_path):
    line = one_line("characterize", *KIT, "--cell", "nokit_inv", "--build", tmp_path / "build",
                    "--cache", tmp_path / "cache")
    assert line.startswith("buoytrip characterize: --cell nokit_inv: ")
    assert not (tmp_path / "build").exists()


def test_characterize_unknown_variant(tmp_path):
    line = one_line("characterize", *KIT, "--variant", "nokit", "--cell", "inv_1", "--build", tmp_path / "build",
                    "--cache", tmp_path / "cache")
    assert line.startswith("buoytrip characterize: --variant nokit: ")
    assert not (tmp_path / "build").exists()


def test_merge_missing_cells_folder(tmp_path):
    folder, out = tmp_path / "absent", tmp_path / "out.lib"
    line = one_line("merge", *KIT, "--cells", folder, "--out", out, "inv_1")
    assert line.startswith(f"buoytrip merge: --cells {folder}: ")
    assert not out.exists()


def test_misses_missing_build_folder(tmp_path):
    line = one_line("misses", "--build", tmp_path / "absent")
    assert line.startswith(f"buoytrip misses: --build {tmp_path / 'absent'}: ")


def test_capcheck_missing_library(tmp_path):
    library = tmp_path / "absent.lib"
    line = one_line("capcheck", *KIT, "--cell", "inv_1", "--pin", "A", "--library", library,
                    "--build", tmp_path / "build", "--cache", tmp_path / "cache")
    assert line.startswith(f"buoytrip capcheck: --library {library}: ")
    assert not (tmp_path / "build").exists()


def test_capsplit_garbled_library(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text("library (garbled) { cell (\n")
    line = one_line("capsplit", "--library", library)
    assert line.startswith(f"buoytrip capsplit: {library}:")


def test_mapcheck_missing_design(tmp_path):
    design = tmp_path / "absent.v"
    line = one_line("mapcheck", "--library", "liberty/buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib", "--design", design,
                    "--top", "absent", "--build", tmp_path / "build")
    assert line.startswith("mapcheck FAILS: ") and str(design) in line


def test_verilog_missing_library(tmp_path):
    library, out = tmp_path / "absent.lib", tmp_path / "out.v"
    line = one_line("verilog", "--library", library, "--out", out)
    assert line.startswith("verilog FAILS: ") and str(library) in line
    assert not out.exists()


def test_chains_missing_build_folder(tmp_path):
    line = one_line("chains", "--build", tmp_path / "absent", "--cache", tmp_path / "cache")
    assert line == f"buoytrip chains: --build {tmp_path / 'absent'}: no such folder"


def test_chains_missing_pending_list(tmp_path):
    (tmp_path / "build").mkdir()
    pending = tmp_path / "pending"
    line = one_line("chains", "--build", tmp_path / "build", "--cache", tmp_path / "cache", "--pending", pending)
    assert line == f"buoytrip chains: --pending {pending}: no such file"


def test_rings_missing_build_folder(tmp_path):
    line = one_line("rings", "--build", tmp_path / "absent", "--cache", tmp_path / "cache")
    assert line == f"buoytrip rings: --build {tmp_path / 'absent'}: no such folder"
    assert not (tmp_path / "absent").exists()


def test_correlate_missing_measured_file(tmp_path):
    measured = tmp_path / "absent.csv"
    line = one_line("correlate", "--measured", measured, "--out", tmp_path / "correlation.csv")
    assert line == f"correlate FAILS: {measured}: no such file"


def test_sdf_missing_specification(tmp_path):
    spec = tmp_path / "absent.toml"
    line = one_line("sdf", "--spec", "rings/chains.toml", spec, "--build", tmp_path)
    assert line.startswith("sdf FAILS: ") and str(spec) in line
    assert not (tmp_path / "sdf").exists()


def test_caseanalysis_missing_library(tmp_path):
    library = tmp_path / "absent.lib"
    line = one_line("caseanalysis", "--library", library, "--build", tmp_path / "build", "--cache", tmp_path / "cache")
    assert line.startswith(f"buoytrip caseanalysis: --library {library}: ")


def test_capcheck_unknown_pin_ends_before_ngspice(tmp_path):
    line = one_line("capcheck", *KIT, "--cell", "inv_1", "--pin", "Z",
                    "--library", "liberty/buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib",
                    "--build", tmp_path / "build", "--cache", tmp_path / "cache")
    assert line.startswith("capcheck FAILS: ") and " Z" in line
    assert not list(tmp_path.rglob("*.log")) and not (tmp_path / "cache").exists()


def test_sdf_missing_build_folder(tmp_path):
    line = one_line("sdf", "--build", tmp_path / "absent")
    assert line == f"buoytrip sdf: --build {tmp_path / 'absent'}: no such folder"


def test_datasheet_unknown_kit(tmp_path):
    result = run_command("datasheet", "nokit", "--build", tmp_path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["datasheet FAILS: nokit: unknown kit 'nokit'; known kits: sky130_fd_sc_hd, "
                                          "sky130_fd_sc_hdll, sg13g2_stdcell"]
