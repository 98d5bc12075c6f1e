import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..characterize.capacitance import CapacitanceError, written_capacitance
from ..characterize.caseanalysis import CaseAnalysisError, timing_groups
from ..characterize.netlist import NetlistError, extract_subckt, ports
from ..characterize.session import LEAD_S, SETTLE_FRACTION, STEP_DIVISOR
from ..characterize.spice import DECKS, Runner, model_setup, simulator_faults, spice_value
from ..kits import BuoytripError, get_kit
from ..liberty import interp
from ..liberty.reader import LibertyError
from .chain import INPUT_PORT, OUTPUT_PORT, ChainError, results_folder
from .extension import ExtensionError, crossing, load_slew
from .spef import elmore_s, rc_line, same_totals

EDGES = ("rise", "fall")
SESSION = "chain"

# the step is set from library edges taken this much faster than written, and checked on the measured ones
EDGE_MARGIN = 0.5
# each half of the run holds its input ramp and this many times the estimated delays and edges of all stages
HOLD_FACTOR = 4.0
# ngspice prints seven significant digits, so one crossing found as first and as last agrees to this
SAME_S = 1e-15

# spice_value writes seven digits, so a deck's wire totals agree with the SPEF's to this share
SAME_WIRE_REL = 1e-5

_REFUSED = re.compile(r"failed|warning", re.IGNORECASE)
_WIRE_ELEMENT = re.compile(r"^([rc])wire_(\S+)_\d+\s+\S+\s+\S+\s+(\S+)$")
_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


class ChainSpiceError(BuoytripError):
    pass


@dataclass(frozen=True)
class NetEdge:
    """one edge of a net, timed at the driver pin at its output trip point and at the load pin at the
    driver's output trip point and the load's input trip point"""

    net: str
    edge: str
    driver: str
    load: str
    driver_time_s: float
    far_time_s: float     # the load pin at the driver's output trip point
    load_time_s: float
    driver_slew: float    # at the driver pin, driver library's units
    far_slew: float       # at the load pin between the driver's slew thresholds, driver library's units
    load_slew: float      # at the load pin, load library's units

    @property
    def delay_s(self):
        return self.load_time_s - self.driver_time_s

    @property
    def wire_s(self):
        return self.far_time_s - self.driver_time_s

    @property
    def term_s(self):
        """the threshold term, all of it at the load pin"""
        return self.load_time_s - self.far_time_s


@dataclass(frozen=True)
class StartEdge:
    """what one edge at port `in` sets off along the chain"""

    edge: str
    input_time_s: float
    input_slew: float     # first library's units
    nets: tuple
    load_pin: str

    def net(self, name):
        for found in self.nets:
            if found.net == name:
                return found
        raise ChainSpiceError(f"no net {name} on the {self.edge} start edge")

    @property
    def load_time_s(self):
        return self.nets[-1].load_time_s

    @property
    def chain_delay_s(self):
        return self.load_time_s - self.input_time_s

    def stage_delay_s(self, index):
        """input trip point to output trip point of a driving stage, on the chain's own waveforms"""
        if not 0 <= index < len(self.nets):
            raise ChainSpiceError(f"stage {index + 1} drives no measured net")
        start = self.input_time_s if index == 0 else self.nets[index - 1].load_time_s
        return self.nets[index].driver_time_s - start


@dataclass(frozen=True)
class ChainRun:
    chain: str
    step_s: float
    stop_s: float
    starts: tuple
    cpu_s: float
    cached: bool

    def start(self, edge):
        for found in self.starts:
            if found.edge == edge:
                return found
        raise ChainSpiceError(f"no start edge {edge!r}")


@dataclass(frozen=True)
class _Net:
    name: str
    driver: int           # stage index, None for the port
    load: int             # stage index, None for port out
    wire: object = None   # spef.Wire

    @property
    def far(self):
        """the node of the load pin, at the far end of the wire"""
        return f"{self.name}_end" if self.wire is not None else self.name


def wire_lines(net, driver_node, far_node, wire):
    """the SPICE lines of a wire's RC line, the same sections as its SPEF"""
    lines = []
    for number, (kind, node, other, value) in enumerate(rc_line(wire, driver_node, far_node, lambda k: f"{net}_{k}"), 1):
        if kind == "R":
            lines.append(f"rwire_{net}_{number} {node} {other} {spice_value(value)}")
        else:
            lines.append(f"cwire_{net}_{number} {node} 0 {spice_value(value)}")
    return lines


def wire_totals(text):
    """{net: (ohms, farads)} of the rwire and cwire lines of a deck"""
    totals = {}
    for line in text.splitlines():
        match = _WIRE_ELEMENT.match(line.strip())
        if match:
            kind, net, value = match.groups()
            totals.setdefault(net, [0.0, 0.0])[0 if kind == "r" else 1] += float(value)
    return {net: tuple(values) for net, values in totals.items()}


def check_wires(text, design, where, error=ChainSpiceError):
    """the RC lines of a deck against the SPEF that OpenSTA reads, net by net"""
    try:
        expected = design.wire_totals()
    except ChainError as problem:
        raise error(f"{where}: {problem}") from None
    problems = same_totals(wire_totals(text), expected, SAME_WIRE_REL, where)
    if problems:
        raise error("; ".join(problems))
    return text


def logged_values(output, names, done, where, error=ChainSpiceError):
    """{name: value} of every expected measurement in an ngspice log, names in lower case

    A fault or refused line, a control block that does not end once with done, a value missing,
    given twice, not a number or not finite raises error."""
    faults = simulator_faults(output) + [line.strip() for line in output.splitlines() if _REFUSED.search(line)]
    if faults:
        raise error(f"{where}: ngspice reported {faults[:3]}")
    if sum(line.strip() == done for line in output.splitlines()) != 1:
        raise error(f"{where}: the log does not end its control block once ({done!r})")
    expected = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        match = _VALUE.match(line)
        if not match or match.group(1).lower() not in expected:
            continue
        name = match.group(1).lower()
        if name in found:
            raise error(f"{where}: {name} is in the log twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise error(f"{where}: {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise error(f"{where}: {name} is not finite: {line.strip()!r}")
        found[name] = value
    missing = sorted(expected - set(found))
    if missing:
        raise error(f"{where}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''} in the log")
    return found


def _span(header, edge):
    return getattr(header, f"slew_upper_threshold_pct_{edge}") - getattr(header, f"slew_lower_threshold_pct_{edge}")


def _same(values, what):
    values = set(values)
    if len(values) != 1:
        raise ChainSpiceError(f"the chain's libraries disagree on {what}: {sorted(map(str, values))}")
    return values.pop()


class Environment:
    """one supply, temperature, kit set-up and model set for cells of several libraries, and their netlists"""

    def __init__(self, name, refs, libraries, cells, build):
        self.name = name
        self.build = Path(build)
        missing = [ref for ref in refs if ref not in libraries]
        if missing:
            raise ChainSpiceError(f"{name}: no library given for {', '.join(missing)}")
        self.libraries = {ref: libraries[ref] for ref in refs}
        try:
            self.headers = {ref: library.header() for ref, library in self.libraries.items()}
        except ChainError as error:
            raise ChainSpiceError(f"{name}: {error}") from None
        self.first = self.headers[refs[0]]

        self.vdd = _same((header.oc_voltage for header in self.headers.values()), "oc_voltage")
        self.temperature = _same((header.oc_temperature for header in self.headers.values()), "oc_temperature")
        kits = {ref: get_kit(library.kit) for ref, library in self.libraries.items()}
        self.supplies = _same((tuple(sorted(kit.supplies.items())) for kit in kits.values()), "supply ports")
        setups = [model_setup(kits[ref], library.corner) for ref, library in self.libraries.items()]
        self.setup = _same(setups, "device models")
        self.rails = {}
        for port, role in self.supplies:
            if role in ("power", "ground"):
                self.rails.setdefault(role, port)
        if set(self.rails) != {"power", "ground"}:
            raise ChainSpiceError(f"{name}: supplies {self.supplies} name no power and ground rail")

        # netlists and pin order
        self.netlists, self.ports = {}, {}
        for ref, cell in cells:
            path = self.libraries[ref].netlist(self.build, cell)
            if not path.is_file():
                raise ChainSpiceError(f"{name}: netlist {path} is missing (make models writes it)")
            try:
                self.ports[cell] = ports(extract_subckt(path.read_text(), cell))
            except NetlistError as error:
                raise ChainSpiceError(f"{name}: {path}: {error}") from None
            self.netlists[cell] = path

    def supply_lines(self):
        return [f"v{port.lower()} {port} 0 {self.vdd if role in ('power', 'nwell') else 0.0:g}"
                for port, role in self.supplies]

    def include_lines(self, run_dir):
        lines = []
        for path in self.netlists.values():
            line = f".include {os.path.relpath(path, run_dir)}"
            if line not in lines:
                lines.append(line)
        return lines

    def nodes(self, cell, pins, where):
        """the instance's nodes in the cell's port order: pins {pin: node}, ties {pin: 0 or 1}, supplies by name"""
        pins = dict(pins)
        supply_ports = {port for port, _ in self.supplies}
        nodes = []
        for port in self.ports[cell]:
            if port in pins:
                nodes.append(pins.pop(port))
            elif port in supply_ports:
                nodes.append(port)
            else:
                raise ChainSpiceError(f"{where}: port {port} is not connected")
        if pins:
            raise ChainSpiceError(f"{where}: the cell has no port {', '.join(sorted(pins))}")
        return nodes

    def tie_node(self, value):
        return self.rails["power" if value else "ground"]

    def instance(self, name, cell, pins, ties, where):
        """the deck line of one cell: pins {pin: node} and ties ((pin, 0 or 1), ...)"""
        pins = dict(pins)
        for pin, value in ties:
            pins[pin] = self.tie_node(value)
        return f"x{name} {' '.join(self.nodes(cell, pins, where))} {cell}"


class ChainDeck:
    def __init__(self, chain, libraries, build):
        self.chain = chain
        self.build = Path(build)
        self.run_dir = results_folder(build, "chains", libraries) / chain.name / "spice"
        self.environment = Environment(f"chain {chain.name}", chain.libraries, libraries,
                                       [(stage.library, stage.cell) for stage in chain.stages], build)
        environment = self.environment
        self.libraries = environment.libraries
        self.headers = environment.headers
        self.first = environment.first
        self.vdd = environment.vdd
        self.temperature = environment.temperature
        self.supplies = environment.supplies
        self.setup = environment.setup
        self.rails = environment.rails
        self.netlists = environment.netlists
        self.ports = environment.ports

        last = len(chain.stages) - 1
        try:
            wires = [chain.stage_wire(stage) for stage in chain.stages]
        except ChainError as error:
            raise ChainSpiceError(str(error)) from None
        self.nets = [_Net(net, driver, load, None if driver is None else wires[driver]) for net, driver, load in chain.nets()]
        self.open = _Net(OUTPUT_PORT, last, None, wires[last])
        self.open_net = self.open.name
        # every node settles at the rail of its net, the open net's by its level before the first edge
        self.node_nets = {}
        for net in self.nets + [self.open]:
            for node in {net.name, net.far}:
                self.node_nets[node] = None if net is self.open else net.name
        # an extra load's open output settles like the open net, by its level before the first edge
        for index in range(len(chain.stages)):
            if chain.loads(index) and wires[index] is not None:
                raise ChainSpiceError(f"chain {chain.name}: the output net of {chain.stages[index].instance} carries a wire "
                                      f"and extra loads")
            for load in chain.loads(index):
                self.node_nets[f"{load.instance}_out"] = None
        self.nodes = sorted(self.node_nets)

        # input ramps and run length
        between = chain.input_slew_ns * 1e-9 * self.first.slew_derate_from_library
        self.ramps = {edge: between * 100.0 / _span(self.first, edge) for edge in EDGES}
        fastest_s, hold_s = self.estimate()
        self.step_s = min(self.ramps["rise"], self.ramps["fall"], fastest_s) / STEP_DIVISOR
        self.hold_s = hold_s
        self.t0 = LEAD_S
        self.t1 = self.t0 + self.ramps["rise"]
        self.t2 = self.t1 + hold_s
        self.t3 = self.t2 + self.ramps["fall"]
        self.stop_s = self.t3 + hold_s

    def where(self, stage):
        return f"chain {self.chain.name} {stage.instance} ({stage.cell})"

    def estimate(self):
        """(fastest net edge between its slew thresholds, hold after each input ramp) in seconds, from the tables"""
        chain = self.chain
        stages = chain.stages
        slow = fast = chain.input_slew_ns * 1e-9 / self.first.time_scale
        fastest, total = math.inf, 0.0
        for index, stage in enumerate(stages):
            header = self.headers[stage.library]
            path = self.libraries[stage.library].path
            try:
                wire = (self.nets[index + 1] if index + 1 < len(stages) else self.open).wire
                load = wire.capacitance_f / header.cap_scale if wire is not None else 0.0
                if index + 1 == len(stages):
                    load += chain.out_load_ff * 1e-15 / header.cap_scale
                if index + 1 < len(stages):
                    following = stages[index + 1]
                    following_header = self.headers[following.library]
                    rise, fall, _ = written_capacitance(self.libraries[following.library].path, following.cell, following.input)
                    copies = 1 + len(chain.loads(index))
                    load += copies * max(rise, fall) * following_header.cap_scale / header.cap_scale
                groups = timing_groups(path, stage.cell, stage.output, stage.input)

                def lookup(names, slew):
                    return [interp.bilinear(group.index_1, group.index_2, group.tables[name], slew, load)
                            for group in groups for name in names]

                delay = max(lookup(("cell_rise", "cell_fall"), slow))
                slow_out = max(lookup(("rise_transition", "fall_transition"), slow))
                fast_out = min(lookup(("rise_transition", "fall_transition"), fast))
                if not fast_out > 0.0:
                    raise ChainSpiceError(f"{self.where(stage)}: {path} gives a transition of {fast_out:.4g} at slew {fast:.4g}")
                derate = header.slew_derate_from_library
                longest = max(100.0 / _span(header, edge) for edge in EDGES)
                total += (max(delay, 0.0) + slow_out * derate * longest) * header.time_scale
                if wire is not None:
                    total += elmore_s(wire, load * header.cap_scale - wire.capacitance_f)
                if index + 1 < len(stages):
                    fastest = min(fastest, EDGE_MARGIN * fast_out * derate * header.time_scale)
                    slow = max(load_slew(crossing(header, following_header, edge), slow_out) for edge in EDGES)
                    fast = min(load_slew(crossing(header, following_header, edge), fast_out) for edge in EDGES)
            except (CapacitanceError, CaseAnalysisError, ExtensionError, LibertyError, ValueError) as error:
                raise ChainSpiceError(f"{self.where(stage)}: {error}") from None
        return fastest, HOLD_FACTOR * total

    # deck
    def levels(self, net, edge):
        """{role: (node, percent of the supply)} that a net edge is timed at: the driver pin at the driver's
        output trip point (out), the load pin at it (far) and at the load's input trip point (in), and the
        slew thresholds of the load at the load pin (l), of the driver at the load pin (d) and at the
        driver pin (p)"""
        load = self.headers[self.chain.stages[net.load].library]
        found = {
            "in": (net.far, getattr(load, f"input_threshold_pct_{edge}")),
            "llower": (net.far, getattr(load, f"slew_lower_threshold_pct_{edge}")),
            "lupper": (net.far, getattr(load, f"slew_upper_threshold_pct_{edge}")),
        }
        if net.driver is not None:
            driver = self.headers[self.chain.stages[net.driver].library]
            output = getattr(driver, f"output_threshold_pct_{edge}")
            lower = getattr(driver, f"slew_lower_threshold_pct_{edge}")
            upper = getattr(driver, f"slew_upper_threshold_pct_{edge}")
            found.update({"out": (net.name, output), "far": (net.far, output),
                          "dlower": (net.far, lower), "dupper": (net.far, upper),
                          "plower": (net.name, lower), "pupper": (net.name, upper)})
        return found

    def slews(self, net):
        return ("l", "d", "p") if net.driver is not None else ("l",)

    def names(self):
        """every value the log must hold"""
        names = [f"{node}_v{number}" for node in self.nodes for number in range(3)]
        for net in self.nets:
            for edge in EDGES:
                names += [f"{net.name}_{edge}_{role}_{which}" for role in self.levels(net, edge) for which in ("first", "last")]
                names += [f"{net.name}_{edge}_{prefix}slew" for prefix in self.slews(net)]
        return names

    def measures(self):
        lines = []
        for node in self.nodes:
            for number, time in enumerate((self.t0, self.t2, self.stop_s)):
                lines.append(f"meas tran {node}_v{number} find v({node}) at={spice_value(time)}")
        for net in self.nets:
            for edge in EDGES:
                roles = self.levels(net, edge)
                for role, (node, pct) in roles.items():
                    level = spice_value(self.vdd * pct / 100.0)
                    name = f"{net.name}_{edge}_{role}"
                    lines.append(f"meas tran {name}_first when v({node})={level} {edge}=1")
                    lines.append(f"meas tran {name}_last when v({node})={level} {edge}=last")
                for prefix in self.slews(net):
                    (node, first), (_, second) = roles[f"{prefix}lower"], roles[f"{prefix}upper"]
                    if edge == "fall":
                        first, second = second, first
                    lines.append(
                        f"meas tran {net.name}_{edge}_{prefix}slew trig v({node}) val={spice_value(self.vdd * first / 100.0)} "
                        f"{edge}=1 targ v({node}) val={spice_value(self.vdd * second / 100.0)} {edge}=1"
                    )
        return lines

    def render(self):
        chain = self.chain
        environment = self.environment
        instances, wires = [], []
        for index, stage in enumerate(chain.stages):
            output = chain.output_net(index) or self.open_net
            pins = {stage.input: self.nets[index].far, stage.output: output}
            instances.append(environment.instance(stage.instance, stage.cell, pins, stage.ties, self.where(stage)))
        for index in range(len(chain.stages)):
            for load in chain.loads(index):
                pins = {load.input: self.nets[index + 1].name, load.output: f"{load.instance}_out"}
                instances.append(environment.instance(load.instance, load.cell, pins, load.ties,
                                                      f"chain {chain.name} {load.instance} ({load.cell})"))
        for net in self.nets + [self.open]:
            if net.wire is not None:
                wires += wire_lines(net.name, net.name, net.far, net.wire)
        if chain.out_load_ff > 0.0:
            wires.append(f"cload_{self.open_net} {self.open.far} 0 {spice_value(chain.out_load_ff * 1e-15)}")
        supplies = environment.supply_lines()
        includes = environment.include_lines(self.run_dir)
        text = Template((DECKS / "chain.sp").read_text()).substitute(
            chain=chain.name,
            stages=", ".join(f"{stage.instance} {stage.cell}" for stage in chain.stages),
            models="\n".join(self.setup.deck_lines),
            includes="\n".join(includes),
            temperature=self.temperature,
            supplies="\n".join(supplies),
            t0=spice_value(self.t0),
            t1=spice_value(self.t1),
            t2=spice_value(self.t2),
            t3=spice_value(self.t3),
            vdd=f"{self.vdd:g}",
            instances="\n".join(instances),
            wires="\n".join(wires),
            step=spice_value(self.step_s),
            # two steps past the last measurement, which ngspice can miss by a rounding at the run's end
            stop=spice_value(self.stop_s + 2.0 * self.step_s),
            measures="\n".join(self.measures()),
        )
        return check_wires(text, chain, f"chain {chain.name}")

    # log
    def values(self, output):
        """{name: value} of every expected measurement; any fault, failure or missing line raises"""
        name = self.chain.name
        return logged_values(output, self.names(), f"buoytrip chain {name} done", f"chain {name}")

    def slew(self, values, net, edge, prefix, header):
        """a measured edge between slew thresholds as the library's slew, in its units"""
        return values[f"{net.name}_{edge}_{prefix}slew"] / header.slew_derate_from_library / header.time_scale

    def read(self, output, code):
        values = self.values(output)
        where = f"chain {self.chain.name}"
        windows = {"rise": (self.t0, self.t2), "fall": (self.t2, self.stop_s)}
        tolerance = SETTLE_FRACTION * self.vdd

        # one crossing each way at every level, and which start edge it follows
        times, follows = {}, {}
        for net in self.nets:
            for edge in EDGES:
                for role in self.levels(net, edge):
                    name = f"{net.name}_{edge}_{role}"
                    first, last = values[f"{name}_first"], values[f"{name}_last"]
                    if abs(first - last) > SAME_S:
                        raise ChainSpiceError(f"{where}: {net.name} {edge}s through its {role} level more than once "
                                              f"({first:.6g} s, {last:.6g} s)")
                    times[(net.name, edge, role)] = first
                inside = [start for start, (begin, end) in windows.items()
                          if all(begin <= times[(net.name, edge, role)] <= end for role in self.levels(net, edge))]
                if len(inside) != 1:
                    raise ChainSpiceError(f"{where}: the {edge} edge of {net.name} lies in no single input edge's window")
                follows[(net.name, inside[0])] = edge
            if (net.name, "rise") not in follows or (net.name, "fall") not in follows:
                raise ChainSpiceError(f"{where}: {net.name} moves both ways within one input edge")
        if follows[(INPUT_PORT, "rise")] != "rise":
            raise ChainSpiceError(f"{where}: port {INPUT_PORT} falls on its rising edge")

        # settled at its rail before each input edge and at the end
        for node in self.nodes:
            levels = [values[f"{node}_v{number}"] for number in range(3)]
            net = self.node_nets[node]
            if net is None:
                low = abs(levels[0]) <= tolerance
                rails = (0.0, self.vdd, 0.0) if low else (self.vdd, 0.0, self.vdd)
            else:
                rails = (0.0, self.vdd, 0.0) if follows[(net, "rise")] == "rise" else (self.vdd, 0.0, self.vdd)
            for level, rail, time in zip(levels, rails, (self.t0, self.t2, self.stop_s)):
                if abs(level - rail) > tolerance:
                    raise ChainSpiceError(f"{where}: {node} is at {level:.4g} V at {time:.4g} s, not within 1 % of {rail:g} V")

        # every net edge slower than twenty steps, at the driver pin where it is fastest
        for net in self.nets[1:]:
            for edge in EDGES:
                between = values[f"{net.name}_{edge}_pslew"]
                if between < STEP_DIVISOR * self.step_s * (1.0 - 1e-9):
                    raise ChainSpiceError(f"{where}: the {edge} edge of {net.name} takes {between:.4g} s between its slew "
                                          f"thresholds, under {STEP_DIVISOR:g} steps of {self.step_s:.4g} s")

        starts = []
        for start in EDGES:
            port = self.nets[0]
            first = self.headers[self.chain.stages[0].library]
            input_time = times[(port.name, start, "in")]
            input_slew = values[f"{port.name}_{start}_lslew"] / first.slew_derate_from_library / first.time_scale
            found = []
            for net in self.nets[1:]:
                edge = follows[(net.name, start)]
                driver, load = self.chain.stages[net.driver], self.chain.stages[net.load]
                driver_header, load_header = self.headers[driver.library], self.headers[load.library]
                found.append(NetEdge(
                    net=net.name,
                    edge=edge,
                    driver=f"{driver.instance}/{driver.output}",
                    load=f"{load.instance}/{load.input}",
                    driver_time_s=times[(net.name, edge, "out")],
                    far_time_s=times[(net.name, edge, "far")],
                    load_time_s=times[(net.name, edge, "in")],
                    driver_slew=self.slew(values, net, edge, "p", driver_header),
                    far_slew=self.slew(values, net, edge, "d", driver_header),
                    load_slew=self.slew(values, net, edge, "l", load_header),
                ))
            if found[-1].load != self.chain.load_pin:
                raise ChainSpiceError(f"{where}: the last net ends at {found[-1].load}, not at {self.chain.load_pin}")
            starts.append(StartEdge(start, input_time, input_slew, tuple(found), self.chain.load_pin))
        return tuple(starts)


def simulate_chain(chain, libraries, build, cache):
    """ChainRun of one ngspice session over the chain, both input edges, every net at both trip points"""
    deck = ChainDeck(chain, libraries, build)
    runner = Runner(deck.run_dir, deck.setup, cache, extra_files=tuple(deck.netlists.values()))
    starts = runner.run(deck.render(), SESSION, read=deck.read)
    return ChainRun(chain.name, deck.step_s, deck.stop_s, starts, runner.cpu_seconds, runner.cached > 0)
