"""Magic extraction and netgen comparison of the sky130 cells (plan, "Extracted netlists"; review N1)."""

import re

import pytest

from buoytrip.characterize import extract
from buoytrip.characterize.extract import (DONE, MATCH, ExtractError, compare, devices_only, extracted_netlist,
                                           magic_failures, read_extracted, run_magic, verdict_of)
from buoytrip.characterize.netlist import extract_subckt, plain_netlist, ports
from buoytrip.kits import get_kit

HD = get_kit("sky130_fd_sc_hd")
HDLL = get_kit("sky130_fd_sc_hdll")


def plain_file(tmp_path, kit, cell, rename=None):
    """the plain netlist of a kit cell in tmp_path, as make models writes it, optionally under another name"""
    text = plain_netlist(kit, cell)
    name = kit.full_name(cell)
    if rename:
        text = text.replace(name, rename)
        name = rename
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return path, name


def wanted(path, name):
    return ports(extract_subckt(path.read_text(), name))


@pytest.fixture(scope="module")
def hdll_nand2(tmp_path_factory):
    """one extraction of sky130_fd_sc_hdll__nand2_1, whose GDS labels A as a net only"""
    folder = tmp_path_factory.mktemp("nand2")
    path, name = plain_file(folder, HDLL, "nand2_1")
    text = extracted_netlist(HDLL, name, path, folder / "run", folder / "cache")
    return folder, path, name, text


# the extracted netlist

def test_label_of_a_net_becomes_a_port_in_the_plain_order(hdll_nand2):
    _, path, name, text = hdll_nand2
    assert ports(extract_subckt(text, name)) == wanted(path, name) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    # A is a port only because the script made its label one: Magic's own netlist has it too
    magic = (hdll_nand2[0] / "run" / f"{name}.magic.spice").read_text()
    assert "A" in re.search(rf"^\.subckt {name} (.*)$", magic, re.M).group(1).split()


def test_devices_and_capacitors_only(hdll_nand2):
    _, _, name, text = hdll_nand2
    body = [line for line in text.splitlines() if line and not line.startswith("*")][1:-1]
    transistors = [line for line in body if line.startswith("X")]
    capacitors = [line for line in body if line.startswith("Cp")]
    assert len(transistors) == 4
    assert len(transistors) + len(capacitors) == len(body)
    assert not any(line.startswith("R") for line in body)
    # sorted node pairs, each pair once, no zero and no self capacitor
    pairs = [tuple(line.split()[1:3]) for line in capacitors]
    assert pairs == sorted(pairs) and len(set(pairs)) == len(pairs)
    assert all(a < b for a, b in pairs)
    assert all(float(line.split()[3]) > 0 for line in capacitors)


def test_netgen_matches_the_plain_netlist(hdll_nand2):
    folder = hdll_nand2[0]
    report = (folder / "run" / "netgen.report").read_text()
    assert verdict_of(report) == MATCH


def test_second_call_is_served_from_the_cache(hdll_nand2, tmp_path):
    folder, path, name, text = hdll_nand2
    assert extracted_netlist(HDLL, name, path, tmp_path / "run", folder / "cache") == text
    assert not (tmp_path / "run").exists()


def test_a_changed_plain_netlist_is_extracted_again(hdll_nand2, tmp_path):
    folder, path, name, text = hdll_nand2
    changed = tmp_path / path.name
    changed.write_text(path.read_text().replace("* ", "* changed ", 1))
    assert extracted_netlist(HDLL, name, changed, tmp_path / "run", folder / "cache") == text
    assert (tmp_path / "run" / "magic.log").is_file()


# failures

def test_cell_missing_from_the_gds_fails(tmp_path):
    path, name = plain_file(tmp_path, HD, "inv_1", rename="sky130_fd_sc_hd__nokit_inv_1")
    with pytest.raises(ExtractError, match=r"cell sky130_fd_sc_hd__nokit_inv_1 is not in .*sky130_fd_sc_hd\.gds"):
        extracted_netlist(HD, name, path, tmp_path / "run", tmp_path / "cache")
    assert not (tmp_path / "cache" / "extract").exists()


def test_port_without_label_fails(tmp_path):
    path, name = plain_file(tmp_path, HDLL, "inv_1")
    (tmp_path / "run").mkdir()
    with pytest.raises(ExtractError, match=r"port Q of the plain netlist is not a label of sky130_fd_sc_hdll__inv_1"):
        run_magic(HDLL, name, ["A", "Q", "VGND", "VNB", "VPB", "VPWR", "Y"], tmp_path / "run")


def test_netlist_missing_a_device_fails_netgen(hdll_nand2, tmp_path):
    _, path, name, text = hdll_nand2
    device_lines, _ = read_extracted(text, name, wanted(path, name))
    assert compare(HDLL, name, devices_only(name, wanted(path, name), device_lines), path, tmp_path) == MATCH
    with pytest.raises(ExtractError, match=rf"netgen: the extracted {name} does not match its plain netlist uniquely: "
                                           r"Final result: "):
        compare(HDLL, name, devices_only(name, wanted(path, name), device_lines[1:]), path, tmp_path)


def test_netlist_with_capacitors_fails_netgen(hdll_nand2, tmp_path):
    """netgen counts capacitors as devices, which is why they are left out of the comparison (review N1)"""
    _, path, name, text = hdll_nand2
    with pytest.raises(ExtractError, match="does not match its plain netlist uniquely"):
        compare(HDLL, name, text, path, tmp_path)


def test_other_device_size_fails_netgen(hdll_nand2, tmp_path):
    _, path, name, text = hdll_nand2
    device_lines, _ = read_extracted(text, name, wanted(path, name))
    wider = [re.sub(r" w=1 ", " w=1.5 ", line) for line in device_lines]
    assert wider != device_lines
    with pytest.raises(ExtractError, match="does not match its plain netlist uniquely"):
        compare(HDLL, name, devices_only(name, wanted(path, name), wider), path, tmp_path)


MAGIC_LOG = "Sourcing design .magicrc for technology sky130A ...\nCIF file read warning: units rescaled\n"


@pytest.mark.parametrize("log", [
    MAGIC_LOG + "BUOYTRIP ERROR: cell x is not in y.gds\n",
    MAGIC_LOG + "Error while reading cell \"x\"\n" + DONE + "\n",
    MAGIC_LOG + "ext2spice error: no such node\n" + DONE + "\n",
    MAGIC_LOG,
    "",
])
def test_magic_log_with_an_error_or_no_end_fails(log):
    assert magic_failures(log)


def test_magic_log_of_a_good_run_passes():
    assert magic_failures(MAGIC_LOG + "Warning: Calma reading is not undoable!  I hope that's OK.\n"
                          "exttospice finished.\n" + DONE + "\n") == []


PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
DEVICE = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15"


def magic_text(body, header_ports=("VPB", "VNB", "VGND", "VPWR", "Y", "A")):
    return f"* NGSPICE file created from x.ext\n.subckt cell {' '.join(header_ports)}\n{body}.ends\n"


@pytest.mark.parametrize("text, words", [
    ("", "not found"),
    (magic_text(""), "holds no transistor"),
    (magic_text("C0 A Y 0.1f\n"), "holds no transistor"),
    (magic_text(DEVICE + "\nC0 A Y 0.1q\n"), "unreadable capacitor value"),
    (magic_text(DEVICE + "\nC0 A Y\n"), "unreadable capacitor line"),
    (magic_text(DEVICE + "\nC0 A Y -0.1f\n"), "negative capacitor"),
    (magic_text(DEVICE + "\nR0 A Y 10\n"), "neither a transistor nor a capacitor"),
    (magic_text(DEVICE + "\n", ("VPB", "VNB", "VGND", "VPWR", "Y")), "the layout lacks the port A"),
    (magic_text(DEVICE + "\n", ("VPB", "VNB", "VGND", "VPWR", "Y", "A", "B")), "port B that the plain netlist lacks"),
    (magic_text(DEVICE.replace("nfet_01v8", "nfet_99v9") + "\n"), "unknown model"),
])
def test_garbled_or_empty_netlist_fails(text, words):
    with pytest.raises(ExtractError, match=words):
        read_extracted(text, "cell", PORTS)


def test_capacitors_are_read_sorted_without_zero_or_self():
    text = magic_text(DEVICE + "\nC2 Y A 0.2f\nC0 VGND A 0\nC1 A A 0.3f\nC3 A VGND 1.5f $ **FLOATING\n")
    devices, capacitors = read_extracted(text, "cell", PORTS)
    assert devices == [DEVICE]
    assert capacitors == [("A", "VGND", pytest.approx(1.5e-15)), ("A", "Y", pytest.approx(0.2e-15))]


def test_kit_without_layout_fails(tmp_path):
    with pytest.raises(ExtractError, match="kit sg13g2_stdcell has no layout to extract"):
        extract.layout_files(get_kit("sg13g2_stdcell"))


@pytest.mark.parametrize("report, verdict", [
    ("Netlists match uniquely.\nFinal result: Circuits match uniquely.\n", MATCH),
    ("Final result: \nCircuits match uniquely.\n.\n", MATCH),
    ("Final result: Circuits match uniquely.\nProperty errors were found.\n\nThe following cells had property errors:\n",
     "Final result: Circuits match uniquely. Property errors were found."),
    ("Final result: Top level cell failed pin matching.\n\n", "Final result: Top level cell failed pin matching."),
    ("Netlists match uniquely.\n", None),
])
def test_netgen_verdict(report, verdict):
    assert verdict_of(report) == verdict
