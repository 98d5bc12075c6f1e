import re
import shutil
import subprocess
from pathlib import Path

import pytest

from buoytrip.paths.chain import Stage
from buoytrip.paths.held import Hold, HeldError, held_text, holds
from buoytrip.liberty.reader import parse

ROOT = Path(__file__).resolve().parent.parent
SKY = ROOT / "liberty" / "buoytrip_sky130_fd_sc_hd__tt_025C_1v80.lib"
IHP = ROOT / "liberty" / "buoytrip_sg13g2_stdcell__typ_1p20V_25C.lib"
MUX = "sky130_fd_sc_hd__mux2_1"
XOR = "sg13g2_xor2_1"

_TIMING = re.compile(r"^      timing \(\) \{\n.*?^      \}\n", re.MULTILINE | re.DOTALL)


def cell_text(text, cell):
    start = text.index(f'  cell ("{cell}") {{\n')
    return text[start:text.index("\n  }\n", start) + 5]


def timings(text, cell, related_pin):
    """{when or None: text} of the timing groups of one arc, as the samples lay them out"""
    found = {}
    for block in _TIMING.findall(cell_text(text, cell)):
        if f'related_pin : "{related_pin}";' in block:
            when = re.search(r'when : "([^"]*)";', block)
            found[when.group(1) if when else None] = block
    return found


def note(library, cell, input_pin, state):
    return (f"/* chain-only copy of {library}: {cell} holds only the timing group of {input_pin} at {state}, "
            f"without its condition, written by buoytrip.paths.held */\n")


def unconditioned(text, block):
    """the library with one timing group's when and sdf_cond lines taken out"""
    assert text.count(block) == 1
    plain = re.sub(r'^        (when|sdf_cond) : "[^"]*";\n', "", block, flags=re.MULTILINE)
    assert plain.count("\n") == block.count("\n") - 2
    return text.replace(block, plain)


def without(text, *blocks):
    for block in blocks:
        assert text.count(block) == 1
        text = text.replace(block, "")
    return text


def swapped(text, first, second):
    """the library with two timing groups of an arc in the other order"""
    assert text.count(first + second) == 1
    return text.replace(first + second, second + first)


def stage(instance, cell, ties=(), input_pin="A0", output_pin="X", library="sky130_fd_sc_hd"):
    return Stage(instance=instance, cell=cell, library=library, input=input_pin, output=output_pin, ties=tuple(ties))


# sky130 samples

@pytest.mark.parametrize("order", ["written", "swapped"])
@pytest.mark.parametrize("a1, kept, dropped", [(0, "!A1&!S", "A1&!S"), (1, "A1&!S", "!A1&!S")])
def test_mux_keeps_the_held_group_only(order, a1, kept, dropped):
    text = SKY.read_text()
    groups = timings(text, MUX, "A0")
    assert list(groups) == ["!A1&!S", "A1&!S", None]
    if order == "swapped":
        text = swapped(text, groups["!A1&!S"], groups["A1&!S"])

    hold = Hold(MUX, "A0", "X", (("A1", a1), ("S", 0)))
    result = held_text(text, [hold], str(SKY))

    expected = note("buoytrip_sky130_fd_sc_hd__tt_025C_1v80", MUX, "A0", f"A1={a1} S=0")
    assert result == expected + unconditioned(without(text, groups[dropped], groups[None]), groups[kept])
    assert list(timings(result, MUX, "A0")) == [None]
    parse(result, "held copy")


def test_mux_other_arcs_and_cells_unchanged():
    text = SKY.read_text()
    result = held_text(text, [Hold(MUX, "A0", "X", (("A1", 0), ("S", 0)))], str(SKY))
    for pin in ("A1", "S"):
        assert timings(result, MUX, pin) == timings(text, MUX, pin)
    for cell in re.findall(r'^  cell \("([^"]+)"\)', text, re.MULTILINE):
        if cell != MUX:
            assert cell_text(result, cell) == cell_text(text, cell)


@pytest.mark.parametrize(
    "hold",
    [
        Hold("sky130_fd_sc_hd__nand2_1", "A", "Y", (("B", 1),)),
        Hold("sky130_fd_sc_hd__a21oi_2", "A1", "Y", (("A2", 1), ("B1", 0))),
    ],
)
def test_single_state_cells_unchanged(hold):
    text = SKY.read_text()
    assert held_text(text, [hold], str(SKY)) == text


def test_single_state_cell_beside_a_held_mux():
    text = SKY.read_text()
    mux = Hold(MUX, "A0", "X", (("A1", 0), ("S", 0)))
    nand = Hold("sky130_fd_sc_hd__nand2_1", "A", "Y", (("B", 1),))
    assert held_text(text, [nand, mux], str(SKY)) == held_text(text, [mux], str(SKY))


# sg13g2 samples

@pytest.mark.parametrize("b, kept, dropped", [(1, "B", "!B"), (0, "!B", "B")])
def test_xor_keeps_the_held_group_only(b, kept, dropped):
    text = IHP.read_text()
    groups = timings(text, XOR, "A")
    result = held_text(text, [Hold(XOR, "A", "X", (("B", b),))], str(IHP))
    expected = note("buoytrip_sg13g2_stdcell__typ_1p20V_25C", XOR, "A", f"B={b}")
    assert result == expected + unconditioned(without(text, groups[dropped], groups[None]), groups[kept])
    assert list(timings(result, XOR, "A")) == [None]
    assert timings(result, XOR, "B") == timings(text, XOR, "B")


def test_braces_in_comments_and_strings():
    text = IHP.read_text()
    groups = timings(text, XOR, "A")
    dropped = groups["!B"].replace("        timing_type", '        /* } timing () { */\n        comment : "}";\n        timing_type')
    kept = groups["B"].replace("        timing_type", "        /* { */\n        timing_type")
    text = text.replace(groups["!B"], dropped).replace(groups["B"], kept)
    result = held_text(text, [Hold(XOR, "A", "X", (("B", 1),))], "braces.lib")
    expected = note("buoytrip_sg13g2_stdcell__typ_1p20V_25C", XOR, "A", "B=1")
    assert result == expected + unconditioned(without(text, dropped, groups[None]), kept)


# the copy in OpenSTA

CHAIN = """module held_chain (in, out);
  input in;
  output out;
  wire n1, n2;

  sg13g2_inv_4 u1 (.A(in), .Y(n1));
  sg13g2_xor2_1 u2 (.A(n1), .B(1'b1), .X(n2));
  sg13g2_nand2_1 u3 (.A(n2), .B(1'b1), .Y(out));
endmodule
"""

SCRIPT = """read_liberty {{{library}}}
read_verilog chain.v
link_design held_chain
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_nets n1]
set_load 0.01 [get_nets n2]
foreach edge {{rise fall}} {{
  puts [format "vertex %s %.9e" $edge [[lindex [[get_pins u2/X] vertices] 0] slew $edge max]]
}}
report_dcalc -from u2/A -to u2/X -max -digits 6
"""


def sta_slews(tmp_path, library):
    """u2/X slews in seconds, and {output edge: [slew in ns]} of every arc that report_dcalc prints"""
    executable = shutil.which("sta")
    assert executable is not None, "OpenSTA (sta) is not on PATH"
    (tmp_path / "chain.v").write_text(CHAIN)
    script = tmp_path / "held.tcl"
    script.write_text(SCRIPT.format(library=library))
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", script.name], cwd=tmp_path,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0 and not result.stderr.strip(), result.stdout + result.stderr

    vertex = {}
    arcs = {"rise": [], "fall": []}
    edge = None
    for line in result.stdout.splitlines():
        if match := re.fullmatch(r"vertex (rise|fall) (\S+)", line):
            vertex[match.group(1)] = float(match.group(2))
        elif match := re.fullmatch(r"A [v^] -> X ([v^])", line):
            edge = "rise" if match.group(1) == "^" else "fall"
        elif match := re.fullmatch(r"Slew = (\S+)", line):
            arcs[edge].append(float(match.group(1)))
            edge = None
    assert set(vertex) == {"rise", "fall"}, result.stdout
    return vertex, arcs


def test_copy_gives_the_held_slew(tmp_path):
    copy = tmp_path / "held.lib"
    copy.write_text(held_text(IHP.read_text(), [Hold(XOR, "A", "X", (("B", 1),))], str(IHP)))
    original, _ = sta_slews(tmp_path, IHP)
    held, arcs = sta_slews(tmp_path, copy)

    # the unconditional group is non_unate, so the original also lets a rising A raise X
    assert abs(original["rise"] - held["rise"]) > 2e-15

    # report_dcalc prints six decimals in ns
    for edge in ("rise", "fall"):
        assert len(arcs[edge]) == 1, arcs
        assert abs(held[edge] * 1e9 - arcs[edge][0]) <= 0.6e-6, edge


# errors

def test_undecided_when():
    with pytest.raises(HeldError, match=r"sky130_fd_sc_hd__mux2_1 A0->X.*names A1, which is not tied"):
        held_text(SKY.read_text(), [Hold(MUX, "A0", "X", (("S", 0),))], str(SKY))


def test_no_group_holds():
    text = IHP.read_text()
    groups = timings(text, XOR, "A")
    false_twice = groups["B"].replace('when : "B";', 'when : "!B";').replace("B == 1'b1", "B == 1'b0")
    text = text.replace(groups["B"], false_twice)
    with pytest.raises(HeldError, match=r"sg13g2_xor2_1 A->X at B=1: 0 timing groups hold"):
        held_text(text, [Hold(XOR, "A", "X", (("B", 1),))], "false_twice.lib")
    with pytest.raises(HeldError, match=r"2 timing groups hold in this state: '!B', '!B'"):
        held_text(text, [Hold(XOR, "A", "X", (("B", 0),))], "false_twice.lib")


def test_unknown_cell_pin_and_arc():
    text = SKY.read_text()
    with pytest.raises(HeldError, match=rf"{SKY}: sg13g2_xor2_1 A->X at B=1: the library has no cells"):
        held_text(text, [Hold(XOR, "A", "X", (("B", 1),))], str(SKY))
    with pytest.raises(HeldError, match=r"has no pins Y"):
        held_text(text, [Hold(MUX, "A0", "Y", (("A1", 0), ("S", 0)))], str(SKY))
    with pytest.raises(HeldError, match=r"no timing from A2 to X"):
        held_text(text, [Hold(MUX, "A2", "X", (("A1", 0), ("S", 0)))], str(SKY))


def test_garbled_library():
    text = SKY.read_text()
    cut = text.index('  cell ("sky130_fd_sc_hd__nand2_1")')
    with pytest.raises(HeldError, match=r"^garbled\.lib:\d+: .*holding sky130_fd_sc_hd__mux2_1 A0->X at A1=0 S=0"):
        held_text(text[:cut], [Hold(MUX, "A0", "X", (("A1", 0), ("S", 0)))], "garbled.lib")


def test_holds_by_library_and_cell():
    stages = [
        stage("u1", "sky130_fd_sc_hd__inv_1", input_pin="A"),
        stage("u2", MUX, (("S", 0), ("A1", 0))),
        stage("u3", "sky130_fd_sc_hd__nand2_1", (("B", 1),), input_pin="A", output_pin="Y"),
        stage("u4", MUX, (("A1", 0), ("S", 0))),
    ]
    assert holds(stages, "chain") == {
        ("sky130_fd_sc_hd", MUX): Hold(MUX, "A0", "X", (("A1", 0), ("S", 0))),
        ("sky130_fd_sc_hd", "sky130_fd_sc_hd__nand2_1"): Hold("sky130_fd_sc_hd__nand2_1", "A", "Y", (("B", 1),)),
    }


def test_holds_two_states_of_one_cell():
    stages = [stage("u1", MUX, (("A1", 0), ("S", 0))), stage("u2", MUX, (("A1", 1), ("S", 0)))]
    with pytest.raises(HeldError, match=r"^mux chain: .*A0->X at A1=0 S=0 and at A0->X at A1=1 S=0"):
        holds(stages, "mux chain")


def test_holds_held_and_free_instance():
    stages = [stage("u1", MUX), stage("u2", MUX, (("A1", 0), ("S", 0)))]
    with pytest.raises(HeldError, match=r"^mux chain: .*held at A0->X at A1=0 S=0 in one stage and not held"):
        holds(stages, "mux chain")


def test_holds_apart_by_library():
    nand = "sky130_fd_sc_hd__nand2_1"
    stages = [stage("u1", nand, (("B", 1),), input_pin="A", output_pin="Y"),
              stage("u2", nand, (("A", 1),), input_pin="B", output_pin="Y", library="sky130_fd_sc_hd:r30f70")]
    assert holds(stages, "chain") == {
        ("sky130_fd_sc_hd", nand): Hold(nand, "A", "Y", (("B", 1),)),
        ("sky130_fd_sc_hd:r30f70", nand): Hold(nand, "B", "Y", (("A", 1),)),
    }
