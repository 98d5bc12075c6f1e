import csv

import pytest

from buoytrip.paths.correlate import CorrelateError, correlate, main, read_table

PREDICTED = """ring,corner,predicted_period_ps,closed_period_ps
ring_hd,tt_025C_1v80,2000,1800
ring_hd_fo4,tt_025C_1v80,4000,4200
ring_hd,typ_1p20V_25C,2500,2400
"""

HEADER = "ring,corner,frequency_mhz\n"


def run(tmp_path, measured=None, predicted=PREDICTED):
    paths = {name: tmp_path / f"{name}.csv" for name in ("measured", "predicted", "out")}
    for name, text in (("measured", measured), ("predicted", predicted)):
        if text is not None:
            paths[name].write_text(text)
    status = main([
        "--measured", str(paths["measured"]), "--predicted", str(paths["predicted"]), "--out", str(paths["out"]),
    ])
    return status, paths


def written(path):
    with open(path, newline="") as handle:
        return list(csv.reader(handle))


# hand calculation

def test_one_ring_by_hand(tmp_path, capsys):
    status, paths = run(tmp_path, HEADER + "ring_hd,tt_025C_1v80,450\n")
    assert status == 0
    # 1e6 / 2000 ps = 500 MHz predicted, 1e6 / 1800 ps = 555.5556 MHz in the closed ring, both against 450
    assert written(paths["out"]) == [
        ["ring", "corner", "predicted_mhz", "measured_mhz", "ratio", "error_pct", "spice_mhz", "spice_error_pct"],
        ["ring_hd", "tt_025C_1v80", "500.0000", "450.0000", "0.9000", "+11.111", "555.5556", "+23.457"],
    ]
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["ring", "corner", "predicted_mhz", "measured_mhz", "ratio", "error_pct", "spice_mhz",
                                "spice_error_pct"]
    assert lines[1].split() == ["ring_hd", "tt_025C_1v80", "500.0000", "450.0000", "0.9000", "+11.111", "555.5556",
                                "+23.457"]
    assert lines[-1] == "correlate: 1 rings compared"


def test_fast_prediction_has_negative_error(tmp_path):
    status, paths = run(tmp_path, HEADER + "ring_hd_fo4,tt_025C_1v80,300\n")
    assert status == 0
    # the closed ring at 4200 ps is slower still: 238.0952 MHz, 20.635 % below the measured 300 MHz
    assert written(paths["out"])[1] == ["ring_hd_fo4", "tt_025C_1v80", "250.0000", "300.0000", "1.2000", "-16.667",
                                        "238.0952", "-20.635"]


def test_columns_in_any_order_with_extras(tmp_path):
    measured = "board , frequency_mhz,corner ,ring\n  b1, 450 ,tt_025C_1v80 ,  ring_hd\n"
    status, paths = run(tmp_path, measured)
    assert status == 0
    assert written(paths["out"])[1] == ["ring_hd", "tt_025C_1v80", "500.0000", "450.0000", "0.9000", "+11.111",
                                        "555.5556", "+23.457"]


def test_aligned_stdout(tmp_path, capsys):
    status, _ = run(tmp_path, HEADER + "ring_hd,tt_025C_1v80,450\nring_hd_fo4,tt_025C_1v80,262.5\n")
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert len({len(line) for line in lines[:3]}) == 1
    assert lines[2].split()[5] == "-4.762"
    assert lines[-1] == "correlate: 2 rings compared"


# row order

@pytest.mark.parametrize("order", [("ring_hd", "ring_hd_fo4"), ("ring_hd_fo4", "ring_hd")])
def test_input_order_kept(tmp_path, order):
    measured = HEADER + "".join(f"{ring},tt_025C_1v80,300\n" for ring in order)
    status, paths = run(tmp_path, measured)
    assert status == 0
    assert [row[0] for row in written(paths["out"])[1:]] == list(order)


def test_correlate_keeps_measured_order(tmp_path):
    (tmp_path / "m.csv").write_text(HEADER + "ring_hd,typ_1p20V_25C,400\nring_hd,tt_025C_1v80,450\n")
    (tmp_path / "p.csv").write_text(PREDICTED)
    rows = correlate(
        read_table(tmp_path / "m.csv", ("ring", "corner", "frequency_mhz")),
        read_table(tmp_path / "p.csv", ("ring", "corner", "predicted_period_ps", "closed_period_ps")),
    )
    assert [row.corner for row in rows] == ["typ_1p20V_25C", "tt_025C_1v80"]
    assert rows[0].predicted_mhz == pytest.approx(400.0)
    assert rows[0].ratio == pytest.approx(1.0)


# limits

def test_zero_frequency_fails(tmp_path, capsys):
    status, paths = run(tmp_path, HEADER + "ring_hd,tt_025C_1v80,0\n")
    assert status == 1
    assert f"{paths['measured']}:2:" in capsys.readouterr().out
    assert not paths["out"].exists()


def test_tiny_frequency_passes(tmp_path):
    status, paths = run(tmp_path, HEADER + "ring_hd,tt_025C_1v80,1e-9\n")
    assert status == 0
    assert written(paths["out"])[1][3] == "0.0000"


def test_comments_and_blank_lines_count(tmp_path, capsys):
    measured = "# bench run\n\n" + HEADER + "  # board b1\n\nring_hd,tt_025C_1v80,450\n\n# end\n"
    status, paths = run(tmp_path, measured)
    assert status == 0
    assert len(written(paths["out"])) == 2

    paths["out"].unlink()
    measured = "# bench run\n\n" + HEADER + "  # board b1\n\nring_hd,tt_025C_1v80,fast\n"
    status, paths = run(tmp_path, measured)
    assert status == 1
    assert f"{paths['measured']}:6:" in capsys.readouterr().out
    assert not paths["out"].exists()


# failures in the measured file

MEASURED_FAULTS = {
    "empty": ("", None, "empty"),
    "comments only": ("# nothing yet\n\n", None, "empty"),
    "header only": ("# bench\n" + HEADER, 2, "no rows"),
    "no ring column": ("corner,frequency_mhz\ntt_025C_1v80,450\n", 1, "'ring'"),
    "no corner column": ("ring,frequency_mhz\nring_hd,450\n", 1, "'corner'"),
    "no frequency column": ("ring,corner,freq\nring_hd,tt_025C_1v80,450\n", 1, "'frequency_mhz'"),
    "unknown ring": (HEADER + "ring_hd,tt_025C_1v80,450\nring_ls,tt_025C_1v80,450\n", 3, "'ring_ls'"),
    "unknown corner": (HEADER + "ring_hd_fo4,typ_1p20V_25C,450\n", 2, "'typ_1p20V_25C'"),
    "duplicate": (HEADER + "ring_hd,tt_025C_1v80,450\n\nring_hd,tt_025C_1v80,451\n", 4, "line 2"),
    "text": (HEADER + "ring_hd,tt_025C_1v80,fast\n", 2, "not a number"),
    "blank cell": (HEADER + "ring_hd,tt_025C_1v80,\n", 2, "not a number"),
    "nan": (HEADER + "ring_hd,tt_025C_1v80,nan\n", 2, "'nan'"),
    "infinite": (HEADER + "ring_hd,tt_025C_1v80,inf\n", 2, "'inf'"),
    "overflow": (HEADER + "ring_hd,tt_025C_1v80,1e400\n", 2, "'1e400'"),
    "zero": (HEADER + "ring_hd,tt_025C_1v80,0.0\n", 2, "'0.0'"),
    "negative": (HEADER + "ring_hd,tt_025C_1v80,-450\n", 2, "'-450'"),
    "too many cells": (HEADER + "ring_hd,tt_025C_1v80,450,b1\n", 2, "header on line 1"),
    "too few cells": ("#\n" + HEADER + "ring_hd,450\n", 3, "header on line 2"),
}


@pytest.mark.parametrize("name", MEASURED_FAULTS)
def test_measured_fault(tmp_path, capsys, name):
    measured, line, words = MEASURED_FAULTS[name]
    status, paths = run(tmp_path, measured)
    assert status == 1
    out = capsys.readouterr().out
    assert out.startswith("correlate FAILS: ")
    place = str(paths["measured"]) + ("" if line is None else f":{line}")
    assert f"FAILS: {place}:" in out
    assert words in out
    assert not paths["out"].exists()


def test_measured_file_missing(tmp_path, capsys):
    status, paths = run(tmp_path)
    assert status == 1
    assert f"correlate FAILS: {paths['measured']}: no such file" in capsys.readouterr().out
    assert not paths["out"].exists()


def test_failure_keeps_old_table(tmp_path):
    (tmp_path / "out.csv").write_text("old\n")
    status, paths = run(tmp_path, HEADER + "ring_hd,tt_025C_1v80,-1\n")
    assert status == 1
    assert paths["out"].read_text() == "old\n"


def test_error_names_file_and_line(tmp_path):
    (tmp_path / "m.csv").write_text(HEADER + "ring_hd,tt_025C_1v80,450\nring_hd,tt_025C_1v80,450\n")
    (tmp_path / "p.csv").write_text(PREDICTED)
    with pytest.raises(CorrelateError, match=r"m\.csv:3: .*repeats line 2"):
        correlate(
            read_table(tmp_path / "m.csv", ("ring", "corner", "frequency_mhz")),
            read_table(tmp_path / "p.csv", ("ring", "corner", "predicted_period_ps", "closed_period_ps")),
        )


# failures in the predicted file

PREDICTED_FAULTS = {
    "no period column": ("ring,corner,period_ps,closed_period_ps\nring_hd,tt_025C_1v80,2000,1800\n", 1,
                         "'predicted_period_ps'"),
    "no closed-ring column": ("ring,corner,predicted_period_ps\nring_hd,tt_025C_1v80,2000\n", 1, "'closed_period_ps'"),
    "header only": ("ring,corner,predicted_period_ps,closed_period_ps\n", 1, "no rows"),
    "duplicate": (PREDICTED + "# again\nring_hd_fo4,tt_025C_1v80,4100,4000\n", 6, "line 3"),
    "text": (PREDICTED + "ring_ls,tt_025C_1v80,slow,2000\n", 5, "not a number"),
    "nan": (PREDICTED + "ring_ls,tt_025C_1v80,NaN,2000\n", 5, "'NaN'"),
    "infinite": (PREDICTED + "ring_ls,tt_025C_1v80,-inf,2000\n", 5, "'-inf'"),
    "zero": (PREDICTED + "ring_ls,tt_025C_1v80,0,2000\n", 5, "'0'"),
    "negative": (PREDICTED + "ring_ls,tt_025C_1v80,-2000,2000\n", 5, "'-2000'"),
    "closed ring text": (PREDICTED + "ring_ls,tt_025C_1v80,2000,slow\n", 5, "not a number"),
    "closed ring zero": (PREDICTED + "ring_ls,tt_025C_1v80,2000,0\n", 5, "'0'"),
    "too few cells": (PREDICTED + "ring_ls,2000,2000\n", 5, "header on line 1"),
}


@pytest.mark.parametrize("name", PREDICTED_FAULTS)
def test_predicted_fault(tmp_path, capsys, name):
    predicted, line, words = PREDICTED_FAULTS[name]
    status, paths = run(tmp_path, HEADER + "ring_hd,tt_025C_1v80,450\n", predicted)
    assert status == 1
    out = capsys.readouterr().out
    assert f"correlate FAILS: {paths['predicted']}:{line}:" in out
    assert words in out
    assert not paths["out"].exists()


def test_predicted_file_missing(tmp_path, capsys):
    status, paths = run(tmp_path, HEADER + "ring_hd,tt_025C_1v80,450\n", None)
    assert status == 1
    assert f"correlate FAILS: {paths['predicted']}: no such file" in capsys.readouterr().out
    assert not paths["out"].exists()


def test_measured_needs_argument(tmp_path):
    with pytest.raises(SystemExit):
        main(["--predicted", str(tmp_path / "predicted.csv")])
