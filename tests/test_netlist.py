from pathlib import Path

import pytest

from buoytrip import kits
from buoytrip.characterize.netlist import (
    NetlistError,
    cdl_to_spice,
    devices,
    extract_subckt,
    pg_pins,
    plain_netlist,
    ports,
    signal_ports,
    spice_number,
)

CASES = Path(__file__).parent / "cases" / "netlist"

HD = kits.get_kit("sky130_fd_sc_hd")
HDLL = kits.get_kit("sky130_fd_sc_hdll")
SG13G2 = kits.get_kit("sg13g2_stdcell")


def kit_block(kit, cell):
    return extract_subckt(kit.netlist_path().read_text(), kit.full_name(cell))


def case_block(name, cell):
    return extract_subckt((CASES / name).read_text(), cell)


def cdl_transistors(block):
    lines = []
    for raw in block.splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    result = {}
    for line in lines:
        if line[:1] == "M":
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            result[fields[0]] = (tuple(fields[1:5]), fields[5], float(values["w"]), float(values["l"]), int(values["m"]))
    return result


# cdl conversion

@pytest.mark.parametrize("cell", ["nand2_1", "inv_1", "inv_2"])
def test_cdl_conversion_keeps_every_transistor(cell):
    cdl = kit_block(HDLL, cell)
    expected = cdl_transistors(cdl)
    assert expected

    spice = cdl_to_spice(cdl)
    x_lines = [line for line in spice.splitlines() if line.startswith("X")]
    assert len(x_lines) == len(expected)
    assert not any(line.startswith("M") for line in spice.splitlines())

    for line in x_lines:
        fields = line.split()
        terminals, model, w, l, multiplier = expected["M" + fields[0][1:]]
        values = dict(field.split("=") for field in fields[6:])
        assert tuple(fields[1:5]) == terminals
        assert fields[5] == "sky130_fd_pr__" + model
        assert float(values["w"]) == w
        assert float(values["l"]) == l
        assert int(values.get("m", "1")) == multiplier
        assert not {"topography", "area", "perim"} & set(values)


def test_cdl_conversion_layout():
    spice = cdl_to_spice(kit_block(HDLL, "nand2_1"))
    lines = spice.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hdll__nand2_1 A B VGND VNB VPB VPWR Y"
    assert lines[1].startswith("*.PININFO A:I")
    assert lines[-1] == ".ends sky130_fd_sc_hdll__nand2_1"
    assert not any(line.startswith("+") for line in lines)
    assert " m=" not in spice


def test_cdl_multiplier_kept_only_above_one():
    spice = cdl_to_spice(kit_block(HDLL, "inv_2"))
    assert all(" m=2 " in line for line in spice.splitlines() if line.startswith("X"))
    spice = cdl_to_spice(kit_block(HDLL, "inv_1"))
    assert " m=" not in spice


def test_converted_devices_match_cdl():
    found = devices(cdl_to_spice(kit_block(HDLL, "inv_2")))
    assert [(device.name, device.kind, device.w, device.l, device.mult) for device in found] == [
        ("XMIN1", "nfet", 0.65, 0.15, 2),
        ("XMIP1", "pfet", 1.0, 0.18, 2),
    ]


@pytest.mark.parametrize("cell, message", [
    ("tiny_res", "unsupported device line: rR0"),
    ("tiny_diode", "unsupported device line: dD0"),
    ("tiny_model", "unknown model nfet_05v0"),
    ("tiny_param", "parameter trise"),
])
def test_cdl_conversion_rejects(cell, message):
    with pytest.raises(NetlistError, match=message):
        cdl_to_spice(case_block("bad_devices.cdl", cell))


# extraction

def test_missing_cell_is_named():
    with pytest.raises(NetlistError, match="nocell_1"):
        extract_subckt(HD.netlist_path().read_text(), "sky130_fd_sc_hd__nocell_1")


def test_missing_ends():
    with pytest.raises(NetlistError, match="tiny_open"):
        case_block("bad_devices.cdl", "tiny_open")


def test_extract_stops_at_first_ends():
    block = case_block("bad_devices.cdl", "tiny_diode")
    assert block.splitlines()[-1] == ".ENDS tiny_diode"
    assert "tiny_model" not in block


def test_extract_is_case_insensitive():
    text = ".SUBCKT Cell_A A Y\nX0 Y A Y Y sg13_lv_nmos w=1u l=1u\n.ENDS\n"
    assert extract_subckt(text, "cell_a") == text


def test_ports_across_continuation():
    block = kit_block(HD, "sdfbbn_1")
    assert ports(block) == ["CLK_N", "D", "RESET_B", "SCD", "SCE", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]


# devices

def test_devices_hd_scaled_microns():
    found = devices(kit_block(HD, "buf_8"))
    assert len(found) == 22
    first = found[0]
    assert (first.name, first.kind, first.drain, first.gate, first.source, first.bulk) == (
        "X0", "nfet", "X", "a_27_47#", "VGND", "VNB")
    assert (first.w, first.l, first.nf, first.mult) == (0.65, 0.15, 1, 1)
    assert {device.w for device in found if device.kind == "pfet"} == {1.0}


def test_devices_sg13g2_metres_to_microns():
    found = devices(kit_block(SG13G2, "inv_4"))
    assert [(device.name, device.kind, device.terminals, device.w, device.l, device.nf) for device in found] == [
        ("XP0", "pfet", ("Y", "A", "VDD", "VDD"), 4.48, 0.13, 4),
        ("XN0", "nfet", ("Y", "A", "VSS", "VSS"), 2.96, 0.13, 4),
    ]


def test_devices_spaced_equals_and_multiplier():
    found = devices(case_block("pg_errors.spice", "tiny_fingers"))
    assert [(device.w, device.mult) for device in found] == [(4.48, 2), (2.96, 1)]


@pytest.mark.parametrize("cell, message", [
    ("tiny_hier", "expected 4 terminals"),
    ("tiny_garbled", "not a number"),
])
def test_devices_reject(cell, message):
    with pytest.raises(NetlistError, match=message):
        devices(case_block("pg_errors.spice", cell))


def test_devices_reject_model_without_ngspice_definition():
    with pytest.raises(NetlistError, match="special_nfet_01v8"):
        devices(kit_block(HD, "dfxtp_1"))


@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65), ("1e+06u", 1.0), ("130.00n", 130e-9), ("2Meg", 2e6), ("0.28", 0.28), ("4.48U", 4.48e-6),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "65o000u", "{w}"])
def test_spice_number_garbled(text):
    with pytest.raises(NetlistError):
        spice_number(text)


# supply pins

def test_pg_pins_hd_buf_8():
    block = kit_block(HD, "buf_8")
    assert pg_pins(block, HD.supplies) == [
        ("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
    assert signal_ports(block, HD.supplies) == ["A", "X"]


def test_pg_pins_hdll_nand2_1():
    block = plain_netlist(HDLL, "nand2_1")
    assert pg_pins(block, HDLL.supplies) == [
        ("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
    assert signal_ports(block, HDLL.supplies) == ["A", "B", "Y"]


def test_pg_pins_sg13g2_inv_4():
    block = kit_block(SG13G2, "inv_4")
    assert pg_pins(block, SG13G2.supplies) == [("VDD", "primary_power"), ("VSS", "primary_ground")]
    assert signal_ports(block, SG13G2.supplies) == ["Y", "A"]


@pytest.mark.parametrize("cell, message", [
    ("tiny_floating_vpb", "VPB reaches no"),
    ("tiny_swapped", "VGND is wired as primary_power"),
    ("tiny_shared_well", "VPB reaches both"),
    ("tiny_well_as_rail", "VPB is wired as primary_power"),
    ("tiny_no_vnb", "no port for supply VNB"),
])
def test_pg_pins_reject(cell, message):
    with pytest.raises(NetlistError, match=message):
        pg_pins(case_block("pg_errors.spice", cell), HD.supplies)


def test_pg_pins_unknown_role():
    with pytest.raises(NetlistError, match="unknown role"):
        pg_pins(kit_block(SG13G2, "inv_4"), {"VDD": "power", "VSS": "substrate"})


# plain netlist

def test_plain_netlist_names_kit_file():
    for kit, cell in [(HD, "buf_8"), (HDLL, "nand2_1"), (SG13G2, "sg13g2_inv_4")]:
        text = plain_netlist(kit, cell)
        first = text.splitlines()[0]
        assert first.startswith("* ")
        assert "$PDK_ROOT/" in first
        assert kits.pdk_root() not in text
        assert ports(text) == ports(kit_block(kit, cell))


def test_plain_netlist_missing_cell():
    with pytest.raises(NetlistError, match="nocell_1"):
        plain_netlist(HDLL, "nocell_1")
