import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..kits import ROOT, BuoytripError
from .chain import INPUT_PORT, OUTPUT_PORT, ChainError, liberty_paths
from .extension import EDGES

STA_SCRIPT = ROOT / "sta" / "chain.tcl"
STA_TIMEOUT_S = 30
DCALC_REPORT = "dcalc.rpt"
STA_LOG = "sta.log"

_NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
_UNITS = re.compile(rf"units time {_NUMBER} capacitance {_NUMBER} digits (\d+)")
_POINT = re.compile(rf"point (rise|fall) (\S+) (rise|fall) {_NUMBER} {_NUMBER}")
_END = re.compile(r"end (rise|fall)")
_DCALC = re.compile(r"dcalc (\S.*)")

_SECTION = re.compile(r"(stage|net) (\S+) (\S+)")
_GRAPH_EDGE = re.compile(r"edge (\S+) ([01]) (\S.*)")
_ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
_RESULT = re.compile(rf"(Delay|Slew|Driver waveform slew) = {_NUMBER}")
_SYMBOL = {"^": "rise", "v": "fall"}


class ChainStaError(BuoytripError):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    arrival_s: float
    slew_s: float


@dataclass(frozen=True)
class Report:
    time_scale: float
    cap_scale: float
    digits: int
    paths: dict        # start edge -> (Point, ...)
    dcalc_path: str


@dataclass(frozen=True)
class DcalcArc:
    library: str
    cell: str
    sense: str
    from_pin: str
    from_edge: str
    to_pin: str
    to_edge: str
    delay: float       # printed, in the report's time unit
    slew: float        # the table's, at the effective capacitance
    waveform_slew: float = None   # the driver pin's, from the waveform into an RC net

    @property
    def pin_slew(self):
        """the slew that the driver pin takes"""
        return self.slew if self.waveform_slew is None else self.waveform_slew


@dataclass(frozen=True)
class DcalcSection:
    kind: str          # stage or net
    from_pin: str
    to_pin: str
    edges: tuple       # ((sense, disabled, condition), ...) in report order
    groups: tuple      # (DcalcArc, ...) per graph edge, in report order


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ChainStaError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ChainStaError(f"{what} is not finite: {text!r}")
    return value


def float_ulp(value):
    """spacing of single-precision numbers at value, the precision of OpenSTA's arrivals"""
    if value == 0.0:
        return 0.0
    return 2.0 ** (math.frexp(abs(value))[1] - 24)


def parse_report(text):
    """Report from the lines that sta/chain.tcl prints"""
    units = None
    paths = {}
    ended = set()
    dcalc_path = None
    for line in text.splitlines():
        stripped = line.strip()
        if "Warning" in stripped or "Error" in stripped:
            raise ChainStaError(f"sta printed: {stripped}")
        match = _UNITS.fullmatch(stripped)
        if match:
            if units is not None or paths:
                raise ChainStaError("sta printed its units twice or after a path")
            units = (_number(match.group(1), "time unit"), _number(match.group(2), "capacitance unit"),
                     int(match.group(3)))
            continue
        match = _POINT.fullmatch(stripped)
        if match:
            start, pin, edge = match.group(1, 2, 3)
            if start in ended:
                raise ChainStaError(f"point {pin} after the end of the {start} path")
            arrival = _number(match.group(4), f"arrival at {pin}")
            slew = _number(match.group(5), f"slew at {pin}")
            if any(point.pin == pin for point in paths.get(start, [])):
                raise ChainStaError(f"{start} path passes {pin} twice")
            paths.setdefault(start, []).append(Point(pin, edge, arrival, slew))
            continue
        match = _END.fullmatch(stripped)
        if match:
            start = match.group(1)
            if start in ended or start not in paths:
                raise ChainStaError(f"unexpected end of the {start} path")
            ended.add(start)
            continue
        match = _DCALC.fullmatch(stripped)
        if match:
            if dcalc_path is not None:
                raise ChainStaError("sta named two dcalc reports")
            dcalc_path = match.group(1)
            continue
        raise ChainStaError(f"unparsed sta line: {line!r}")
    if units is None:
        raise ChainStaError("sta printed no units")
    missing = [start for start in EDGES if start not in ended]
    if missing:
        raise ChainStaError(f"sta printed no complete {' and no '.join(missing)} path")
    if dcalc_path is None:
        raise ChainStaError("sta named no dcalc report")
    time_scale, cap_scale, digits = units
    return Report(time_scale, cap_scale, digits, {start: tuple(paths[start]) for start in EDGES}, dcalc_path)


def _group(lines, where):
    """DcalcArc list of one graph edge's report_dcalc section"""
    heads = {}
    for key in ("Library", "Cell", "Arc sense"):
        found = [line[len(key) + 2:] for line in lines if line.startswith(f"{key}: ")]
        if len(found) != 1:
            raise ChainStaError(f"{where}: {len(found)} '{key}:' lines in one group")
        heads[key] = found[0]
    arcs = []
    current = None
    for line in lines:
        match = _ARC.fullmatch(line)
        if match:
            current = {"pins": match.groups(), "Delay": [], "Slew": [], "Driver waveform slew": []}
            arcs.append(current)
            continue
        match = _RESULT.fullmatch(line)
        if match:
            if current is None:
                raise ChainStaError(f"{where}: {line!r} ahead of any arc")
            current[match.group(1)].append(_number(match.group(2), f"{where}: {line}"))
    if not arcs:
        raise ChainStaError(f"{where}: a group without arcs")
    result = []
    for arc in arcs:
        from_pin, from_symbol, to_pin, to_symbol = arc["pins"]
        waveform = arc["Driver waveform slew"]
        if len(arc["Delay"]) != 1 or len(arc["Slew"]) != 1 or len(waveform) > 1:
            raise ChainStaError(f"{where}: arc {' '.join(arc['pins'])} has {len(arc['Delay'])} delays, "
                                f"{len(arc['Slew'])} slews and {len(waveform)} driver waveform slews")
        result.append(DcalcArc(heads["Library"], heads["Cell"], heads["Arc sense"], from_pin, _SYMBOL[from_symbol],
                               to_pin, _SYMBOL[to_symbol], arc["Delay"][0], arc["Slew"][0],
                               waveform[0] if waveform else None))
    return tuple(result)


def parse_dcalc(text):
    """DcalcSection list from the report file of sta/chain.tcl"""
    sections = []
    current = None
    for line in text.splitlines() + [None]:
        match = _SECTION.fullmatch(line) if line is not None else None
        if line is None or match:
            if current is not None:
                sections.append(_section(*current))
            if match:
                current = (match.group(1), match.group(2), match.group(3), [], [])
            continue
        if current is None:
            raise ChainStaError(f"dcalc report starts with {line!r}")
        edge = _GRAPH_EDGE.fullmatch(line)
        if edge and not current[4]:
            current[3].append((edge.group(1), edge.group(2) == "1", edge.group(3)))
        else:
            current[4].append(line)
    if not sections:
        raise ChainStaError("dcalc report is empty")
    return sections


def _section(kind, from_pin, to_pin, edges, lines):
    where = f"dcalc {kind} {from_pin} to {to_pin}"
    if not edges:
        raise ChainStaError(f"{where}: no graph edge")
    body = [line for line in lines if line.strip()]
    if kind == "net":
        # OpenSTA 3.1 prints nothing for a wire edge
        if body:
            raise ChainStaError(f"{where}: report_dcalc printed a net report, which is not read: {body[0]!r}")
        return DcalcSection(kind, from_pin, to_pin, tuple(edges), ())
    starts = [index for index, line in enumerate(body) if line.startswith("Library: ")]
    if not starts or starts[0] != 0:
        raise ChainStaError(f"{where}: report does not start with a Library line")
    if len(starts) != len(edges):
        raise ChainStaError(f"{where}: {len(edges)} graph edges but {len(starts)} reported groups")
    groups = tuple(_group(body[start:end], where) for start, end in zip(starts, starts[1:] + [len(body)]))
    return DcalcSection(kind, from_pin, to_pin, tuple(edges), groups)


def live_group(by_pins, stage, where, error=ChainStaError):
    """the arcs of the one timing group of a stage's switching arc that its tied inputs leave enabled"""
    section = by_pins.get((f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"))
    if section is None or section.kind != "stage":
        raise error(f"{where}: no report_dcalc of {stage.input} to {stage.output}")
    live = [group for group, (_, disabled, _) in zip(section.groups, section.edges) if not disabled]
    if len(live) != 1:
        raise error(f"{where}: {len(live)} timing groups of {stage.input} to {stage.output} are enabled; "
                    f"the side inputs must select one")
    return live[0]


def dcalc_arc(group, stage, from_edge, to_edge, expected, where, error=ChainStaError):
    """the arc of one edge in a report_dcalc group, which must time the expected (library, cell)"""
    arcs = [arc for arc in group if (arc.from_pin, arc.from_edge, arc.to_pin, arc.to_edge)
            == (stage.input, from_edge, stage.output, to_edge)]
    if len(arcs) != 1:
        raise error(f"{where}: report_dcalc has {len(arcs)} arcs {stage.input} {from_edge} to {stage.output} {to_edge}")
    arc = arcs[0]
    if (arc.library, arc.cell) != expected:
        raise error(f"{where}: report_dcalc times {arc.library} {arc.cell}, not {expected[0]} {expected[1]}")
    return arc


class ChainTiming:
    """OpenSTA's path of each start edge at port `in`, cut at the load pin"""

    def __init__(self, chain, libraries, report, sections, run_dir=None, slew_check=True):
        self.chain = chain
        self.run_dir = run_dir
        self.report = report
        self.paths = report.paths
        self.dcalc = {}
        header = _first_header(chain, libraries)
        if not math.isclose(report.time_scale, header.time_scale, rel_tol=1e-6):
            raise ChainStaError(f"sta time unit {report.time_scale:g} s is not that of {chain.libraries[0]}")
        if not math.isclose(report.cap_scale, header.cap_scale, rel_tol=1e-6):
            raise ChainStaError(f"sta capacitance unit {report.cap_scale:g} F is not that of {chain.libraries[0]}")
        self.time_scale = header.time_scale

        # path against the chain
        pins = [INPUT_PORT]
        for index, stage in enumerate(chain.stages):
            pins.append(f"{stage.instance}/{stage.input}")
            if index < len(chain.stages) - 1:
                pins.append(f"{stage.instance}/{stage.output}")
        for start, points in self.paths.items():
            found = [point.pin for point in points]
            for pin in pins:
                if pin not in found:
                    raise ChainStaError(f"{chain.name}: the {start} path has no pin {pin}")
            if found != pins:
                raise ChainStaError(f"{chain.name}: the {start} path runs {' '.join(found)}, not {' '.join(pins)}")
            if points[0].edge != start:
                raise ChainStaError(f"{chain.name}: the {start} path starts on a {points[0].edge} edge")
            for net, _, _ in chain.nets():
                driver, load = self.point(start, self.driver_pin(net)), self.point(start, self.load_pin(net))
                if driver.edge != load.edge:
                    raise ChainStaError(f"{chain.name}: net {net} turns a {driver.edge} edge into {load.edge}")

        # report_dcalc against the path
        by_pins = {(section.from_pin, section.to_pin): section for section in sections}
        for stage in chain.stages[:-1]:
            where = f"{chain.name} {stage.instance}"
            group = live_group(by_pins, stage, where)
            expected_library = chain_library(chain, libraries, stage.library).name
            for start in EDGES:
                from_edge = self.point(start, f"{stage.instance}/{stage.input}").edge
                to_edge = self.point(start, f"{stage.instance}/{stage.output}").edge
                arc = dcalc_arc(group, stage, from_edge, to_edge, (expected_library, chain.model_name(stage)), where)
                self._check(where, start, "delay", self.stage_delay(start, stage.instance), arc.delay)
                # a held stage read from its own library takes the worst group's slew (review X2)
                if slew_check:
                    self._check(where, start, "output slew", self.point(start, f"{stage.instance}/{stage.output}").slew_s,
                                arc.pin_slew)
                self.dcalc[(start, stage.instance)] = arc
        for net, _, _ in chain.nets():
            section = by_pins.get((self.driver_pin(net), self.load_pin(net)))
            if section is None or section.kind != "net":
                raise ChainStaError(f"{chain.name}: no report_dcalc section of net {net}")

    def _check(self, where, start, what, value_s, printed):
        # half a unit of the last printed digit, plus the single-precision spacing of the arrivals
        bound = 0.5 * 10.0 ** -self.report.digits * self.time_scale
        bound += 2.0 * float_ulp(max(abs(point.arrival_s) for point in self.paths[start]))
        if abs(value_s - printed * self.time_scale) > bound:
            raise ChainStaError(f"{where}: {start} path {what} {value_s * 1e12:.6f} ps, report_dcalc "
                                f"{printed * self.time_scale * 1e12:.6f} ps")

    def _stage(self, instance):
        found = [stage for stage in self.chain.stages if stage.instance == instance]
        if len(found) != 1:
            raise ChainStaError(f"{self.chain.name} has no stage {instance}")
        return found[0]

    def _net(self, net):
        found = [entry for entry in self.chain.nets() if entry[0] == net]
        if len(found) != 1:
            raise ChainStaError(f"{self.chain.name} has no net {net} on its path")
        return found[0]

    def point(self, start, pin):
        if start not in self.paths:
            raise ChainStaError(f"no {start} path")
        found = [point for point in self.paths[start] if point.pin == pin]
        if len(found) != 1:
            raise ChainStaError(f"{self.chain.name}: the {start} path has no pin {pin}")
        return found[0]

    def driver_pin(self, net):
        _, driver, _ = self._net(net)
        if driver is None:
            return INPUT_PORT
        stage = self.chain.stages[driver]
        return f"{stage.instance}/{stage.output}"

    def load_pin(self, net):
        _, _, load = self._net(net)
        stage = self.chain.stages[load]
        return f"{stage.instance}/{stage.input}"

    def load_arrival(self, start):
        return self.point(start, self.chain.load_pin).arrival_s

    def net_delay(self, start, net):
        return self.point(start, self.load_pin(net)).arrival_s - self.point(start, self.driver_pin(net)).arrival_s

    def net_delays(self, start):
        return {net: self.net_delay(start, net) for net, _, _ in self.chain.nets()}

    def net_edge(self, start, net):
        return self.point(start, self.driver_pin(net)).edge

    def stage_delay(self, start, instance):
        stage = self._stage(instance)
        if stage is self.chain.load:
            raise ChainStaError(f"{self.chain.name}: {instance} is the load cell, timed at its input only")
        return (self.point(start, f"{instance}/{stage.output}").arrival_s
                - self.point(start, f"{instance}/{stage.input}").arrival_s)

    def stage_delays(self, start):
        return {stage.instance: self.stage_delay(start, stage.instance) for stage in self.chain.stages[:-1]}

    def driver_slew(self, start, net):
        return self.point(start, self.driver_pin(net)).slew_s

    def load_slew(self, start, net):
        return self.point(start, self.load_pin(net)).slew_s


def _first_header(chain, libraries):
    return _header(chain, libraries, chain.libraries[0])


def _header(chain, libraries, ref):
    try:
        return chain_library(chain, libraries, ref).header()
    except ChainError as error:
        raise ChainStaError(str(error)) from None


def chain_library(chain, libraries, ref):
    if ref not in libraries:
        raise ChainStaError(f"{chain.name}: library {ref} is not given")
    return libraries[ref]


def chain_timing(chain, libraries, report_text, dcalc_text, run_dir=None):
    """ChainTiming from the printed lines and the dcalc report, checked against the chain"""
    return ChainTiming(chain, libraries, parse_report(report_text), parse_dcalc(dcalc_text), run_dir)


def setup_environment(chain, libraries, netlist, run_dir, held=False):
    """the variables of sta/chain_setup.tcl: the libraries in the chain's order, netlist, input slew, the
    SPEF of the wires and the pin load on port out

    With held, a cell held in a side state is read from a chain-only copy that keeps only that
    state's timing groups (review X2)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ChainStaError(f"no netlist {netlist}")
    run_dir = Path(run_dir)
    try:
        paths = [str(path.absolute()) for path in liberty_paths(chain, libraries, run_dir / "liberty", held)]
        spef = chain.spef()
    except ChainError as error:
        raise ChainStaError(str(error)) from None
    header = _first_header(chain, libraries)
    spef_path = ""
    if spef is not None:
        run_dir.mkdir(parents=True, exist_ok=True)
        spef_path = str((run_dir / f"{chain.name}.spef").absolute())
        Path(spef_path).write_text(spef)

    # pin load on port out in the units of the library read first, which OpenSTA takes as its own
    variables = dict(
        CHAIN_LIBERTY=_tcl_list(paths),
        CHAIN_NETLIST=str(netlist.absolute()),
        CHAIN_TOP=chain.name,
        CHAIN_INPUT=INPUT_PORT,
        CHAIN_SLEW=f"{chain.input_slew_ns * 1e-9 / header.time_scale:.12g}",
        CHAIN_SPEF=spef_path,
    )
    if chain.out_load_ff > 0.0:
        load = f"{chain.out_load_ff * 1e-15 / header.cap_scale:.12g}"
        variables["CHAIN_PORT_LOADS"] = f"{OUTPUT_PORT} {load} {load}"
    return variables


def time_chain(chain, libraries, verilog_path, run_dir, sta="sta", timeout=STA_TIMEOUT_S, held=False, slew_check=True):
    """ChainTiming of one chain from OpenSTA, the libraries read in the chain's order"""
    executable = shutil.which(sta)
    if executable is None:
        raise ChainStaError(f"{sta} is not on PATH")
    run_dir = Path(run_dir)
    setup = setup_environment(chain, libraries, verilog_path, run_dir, held)
    run_dir.mkdir(parents=True, exist_ok=True)
    dcalc_path = run_dir / DCALC_REPORT
    dcalc_path.unlink(missing_ok=True)
    environment = dict(os.environ, **setup, CHAIN_LOAD_PIN=chain.load_pin, CHAIN_DCALC=str(dcalc_path.absolute()))
    command = [executable, "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)]
    where = f"sta on {chain.name}"
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=run_dir,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ChainStaError(f"{where} did not finish in {timeout} s") from None
    (run_dir / STA_LOG).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ChainStaError(f"{where} exited with status {result.returncode}: {(result.stdout + result.stderr).strip()}")
    if result.stderr.strip():
        raise ChainStaError(f"{where} wrote to stderr: {result.stderr.strip()}")
    try:
        report = parse_report(result.stdout)
        if Path(report.dcalc_path) != dcalc_path.absolute() or not dcalc_path.is_file():
            raise ChainStaError(f"no dcalc report {dcalc_path}")
        return ChainTiming(chain, libraries, report, parse_dcalc(dcalc_path.read_text()), run_dir, slew_check)
    except ChainStaError as error:
        raise ChainStaError(f"{where}: {error}") from None


def _tcl_list(items):
    for item in items:
        if re.search(r"[\s{}\\\"\[\]$;]", item):
            raise ChainStaError(f"path {item!r} holds a character that the Tcl list would split or expand")
    return " ".join(items)
