import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from ..kits import ROOT, BuoytripError, input_file
from ..liberty import interp
from ..liberty.header import read_header, read_table
from ..liberty.reader import parse_cell, read_text
from .cell import CellCharacterizer, edge_values, worst_over_states

STA_SCRIPT = ROOT / "sta" / "case_analysis.tcl"
NETLISTS = ROOT / "tests" / "cases" / "case_analysis"
STA_TIMEOUT_S = 120
EDGES = ("rise", "fall")
TABLE_OF_EDGE = {"rise": "cell_rise", "fall": "cell_fall"}

# OpenSTA keeps delays in single precision and prints them in ps with six decimals
SAME_S = 1e-15

_REPORT = re.compile(r"case_analysis (rise|fall) delay (\S+) slew (\S+)")
_LITERAL = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")


class CaseAnalysisError(BuoytripError):
    pass


@dataclass(frozen=True)
class Edge:
    delay_s: float
    slew_s: float


@dataclass
class TimingGroup:
    when: str
    sense: str
    index_1: list
    index_2: list
    tables: dict

    @property
    def state(self):
        return state_of(self.when)


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CaseAnalysisError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CaseAnalysisError(f"{what} is not finite: {text!r}")
    return value


def parse_report(text):
    """{edge: Edge} from the lines of sta/case_analysis.tcl, in seconds"""
    edges = {}
    for line in text.splitlines():
        match = _REPORT.fullmatch(line.strip())
        if match is None:
            raise CaseAnalysisError(f"unparsed sta line: {line!r}")
        edge = match.group(1)
        if edge in edges:
            raise CaseAnalysisError(f"sta reported the {edge} edge twice")
        delay = _number(match.group(2), f"{edge} delay") * 1e-12
        slew = _number(match.group(3), f"{edge} slew") * 1e-12
        edges[edge] = Edge(delay, slew)
    missing = [edge for edge in EDGES if edge not in edges]
    if missing:
        raise CaseAnalysisError(f"sta reported no {' and no '.join(missing)} edge")
    return edges


def sta_delays(liberty, netlist, top, slew_s, load_f, hold=None, instance="u1", from_port="A", to_port="X",
               sta="sta", timeout=STA_TIMEOUT_S):
    """rise and fall delay of instance from_port to to_port that OpenSTA times, with the ports in hold held"""
    executable = shutil.which(sta)
    if executable is None:
        raise CaseAnalysisError(f"{sta} is not on PATH")
    environment = dict(
        os.environ,
        CASE_LIBERTY=str(liberty),
        CASE_NETLIST=str(netlist),
        CASE_TOP=top,
        CASE_INSTANCE=instance,
        CASE_FROM=from_port,
        CASE_TO=to_port,
        CASE_SLEW=f"{slew_s * 1e12:.9g}",
        CASE_LOAD=f"{load_f * 1e15:.9g}",
        CASE_HOLD=" ".join(f"{port} {value}" for port, value in sorted((hold or {}).items())),
    )
    command = [executable, "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CaseAnalysisError(f"sta on {netlist} did not finish in {timeout} s") from None
    where = f"sta on {netlist} with {liberty}"
    if result.returncode != 0:
        raise CaseAnalysisError(f"{where} exited with status {result.returncode}: {(result.stdout + result.stderr).strip()}")
    if result.stderr.strip():
        raise CaseAnalysisError(f"{where} wrote to stderr: {result.stderr.strip()}")
    try:
        return parse_report(result.stdout)
    except CaseAnalysisError as error:
        raise CaseAnalysisError(f"{where}: {error}") from None


def state_of(when):
    """side state of a when expression that is one product of literals, {} for no condition"""
    if when is None:
        return {}
    state = {}
    for literal in re.split(r"\s*[&*]\s*|\s+", when.strip().strip("()").strip()):
        match = _LITERAL.fullmatch(literal)
        if match is None:
            raise CaseAnalysisError(f"when {when!r} is not a product of pins")
        negated, pin = match.groups()
        if pin in state:
            raise CaseAnalysisError(f"when {when!r} names {pin} twice")
        state[pin] = 0 if negated else 1
    return state


def timing_groups(liberty, cell, pin, related_pin):
    """every timing group of cell from related_pin to pin, tables in library units"""
    source = str(liberty)
    cell_group = parse_cell(read_text(liberty), cell, source)
    pin_group = next((group for group in cell_group.find_all("pin") if group.name == pin), None)
    if pin_group is None:
        raise CaseAnalysisError(f"{source}: {cell} has no pin {pin}")
    groups = []
    for timing in pin_group.find_all("timing"):
        if timing.attributes.get("related_pin") != related_pin:
            continue
        what = f"{source}: {cell} {related_pin}->{pin} when {timing.attributes.get('when', '-')}"
        tables = {}
        axes = None
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            group = timing.find(name)
            if group is None:
                raise CaseAnalysisError(f"{what} has no {name}")
            axis_1, axis_2, rows = read_table(group, source)
            if axes is not None and axes != (axis_1, axis_2):
                raise CaseAnalysisError(f"{what} {name} has other axes than cell_rise")
            axes = (axis_1, axis_2)
            tables[name] = rows
        groups.append(TimingGroup(timing.attributes.get("when"), timing.attributes.get("timing_sense"), *axes, tables))
    if not groups:
        raise CaseAnalysisError(f"{source}: {cell} has no timing from {related_pin} to {pin}")
    return groups


def group_of(groups, state):
    """the one group whose when is exactly state, the unconditional one for {}"""
    found = [group for group in groups if group.state == state]
    if len(found) != 1:
        raise CaseAnalysisError(f"{len(found)} timing groups hold in state {state or 'unconditional'}")
    return found[0]


def spice_states(slew, load, index_1, index_2, build, cache, log=sys.stderr, kit="sg13g2_stdcell",
                 corner="typ_1p20V_25C", cell="xor2_1", pin="X", related_pin="A", inputs=("A", "B")):
    """[(side state, {edge: delay_s})] of every state of one arc at one point, from one ngspice session,
    and {edge: (delay_s, side state)} of the worst state, picked as the writer picks it

    slew and load are in library units. Every arc of the cell takes the axes index_1 and index_2, whose first
    slew and first two loads hold the pilot points. The characteriser clears its run folder, so build must never
    be the build of the libraries."""
    axes = {(pin, name): (list(index_1), list(index_2)) for name in inputs}
    job = CellCharacterizer(kit, corner, cell, build, cache, log=log, axes=axes)
    job.prepare()
    numbers = [number for number, grid in enumerate(job.grids) if (grid.info.pin, grid.info.related_pin) == (pin, related_pin)]
    if len(numbers) != 1:
        raise CaseAnalysisError(f"{job.cell} has {len(numbers)} arcs from {related_pin} to {pin}")
    number = numbers[0]
    job.simulate({number: {(slew, load)}}, "case analysis")

    grid = job.grids[number]
    derate = job.header.slew_derate_from_library
    states = []
    for index, state in enumerate(grid.states):
        rise, _, fall, _ = edge_values(state, grid.results[(index, slew, load)], derate)
        states.append((dict(state.side), {"rise": rise, "fall": fall}))
    best = worst_over_states(grid, slew, load, derate)
    worst = {edge: (best[table][0], dict(grid.states[best[table][1]].side)) for edge, table in TABLE_OF_EDGE.items()}
    return states, worst


@dataclass
class Figure:
    edge: str
    held: dict
    constant: float
    case: float
    free: float
    held_table: float
    free_table: float
    spice_held: float
    spice_worst: float
    worst_side: dict

    @property
    def held_error(self):
        return interp.point_error(self.case, self.spice_held)

    @property
    def free_error(self):
        return interp.point_error(self.free, self.spice_worst)

    @property
    def apart(self):
        return interp.point_error(self.held_table, self.free_table)

    @property
    def passes(self):
        same = (abs(self.constant - self.held_table) <= SAME_S and abs(self.case - self.held_table) <= SAME_S
                and abs(self.free - self.free_table) <= SAME_S)
        return same and self.held_error.passes and self.free_error.passes


def shown(figures):
    """every edge passes, and on at least one the held and unconditional groups differ by more than the bound"""
    figures = list(figures)
    if not figures:
        raise CaseAnalysisError("no figures")
    return all(figure.passes for figure in figures) and any(not figure.apart.passes for figure in figures)


def review(liberty, build, cache, held=None, log=sys.stderr, cell="sg13g2_xor2_1", kit="sg13g2_stdcell",
           corner="typ_1p20V_25C"):
    """OpenSTA on the written library against ngspice, at index_1[1] and index_2[1] of the A to X tables"""
    held = held or {"B": 1}
    (port, value), = held.items()
    header = read_header(liberty)
    groups = timing_groups(liberty, cell, "X", "A")
    held_group = group_of(groups, held)
    free_group = group_of(groups, {})
    if (held_group.index_1, held_group.index_2) != (free_group.index_1, free_group.index_2):
        raise CaseAnalysisError(f"{liberty}: {cell} A->X groups of {held} and of no condition have other axes")
    slew, load = free_group.index_1[1], free_group.index_2[1]
    slew_s, load_f = slew * header.time_scale, load * header.cap_scale

    constant = sta_delays(liberty, NETLISTS / f"xor_{port.lower()}{value}.v", f"xor_{port.lower()}{value}", slew_s, load_f)
    case = sta_delays(liberty, NETLISTS / "xor_port.v", "xor_port", slew_s, load_f, hold=held)
    free = sta_delays(liberty, NETLISTS / "xor_port.v", "xor_port", slew_s, load_f)

    states, worst = spice_states(slew, load, free_group.index_1, free_group.index_2, build, cache, log, kit, corner,
                          cell, "X", "A", ("A", "B"))
    spice_held = [delays for side, delays in states if side == held]
    if len(spice_held) != 1:
        raise CaseAnalysisError(f"ngspice has {len(spice_held)} states {held} of {cell} A->X")

    figures = []
    for edge in EDGES:
        table = TABLE_OF_EDGE[edge]
        figures.append(Figure(
            edge=edge,
            held=dict(held),
            constant=constant[edge].delay_s,
            case=case[edge].delay_s,
            free=free[edge].delay_s,
            held_table=held_group.tables[table][1][1] * header.time_scale,
            free_table=free_group.tables[table][1][1] * header.time_scale,
            spice_held=spice_held[0][edge],
            spice_worst=worst[edge][0],
            worst_side=worst[edge][1],
        ))
    return slew, load, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buoytrip caseanalysis")
    parser.add_argument("--library", required=True)
    parser.add_argument("--build", required=True, help="a folder of its own, never the build of the libraries")
    parser.add_argument("--cache", required=True)
    arguments = parser.parse_args(argv)
    input_file(arguments.library, "--library")

    slew, load, figures = review(arguments.library, arguments.build, arguments.cache)
    print(f"sg13g2_xor2_1 A->X at slew {slew:g} and load {load:g} in library units, delays in ps")
    for figure in figures:
        held = " ".join(f"{pin}={value}" for pin, value in sorted(figure.held.items()))
        worst = " ".join(f"{pin}={value}" for pin, value in sorted(figure.worst_side.items()))
        print(
            f"{figure.edge}: {held} group {figure.held_table * 1e12:.3f}, netlist constant {figure.constant * 1e12:.3f}, "
            f"case analysis {figure.case * 1e12:.3f}, ngspice at {held} {figure.spice_held * 1e12:.3f} "
            f"({figure.held_error.error_pct:+.2f} %); unconditional group {figure.free_table * 1e12:.3f}, "
            f"no case analysis {figure.free * 1e12:.3f}, ngspice worst {figure.spice_worst * 1e12:.3f} at {worst} "
            f"({figure.free_error.error_pct:+.2f} %); groups apart by {figure.apart.error_pct:+.1f} %; "
            f"{'passes' if figure.passes else 'FAILS'}"
        )
    verdict = shown(figures)
    print("S1 shown" if verdict else "S1 NOT shown")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
