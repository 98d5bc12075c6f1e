import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kits import BuoytripError, KitError, get_kit

SEGMENTS = 10

DIRECTIONS = ("I", "O")

# top-level LEF blocks that close with END and their own name, and those that close with END and the keyword
_NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SITE", "MACRO", "ARRAY"}
_KEYWORD_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}

# LEF attribute -> Layer field
_ATTRIBUTES = {
    ("WIDTH",): "width_um",
    ("RESISTANCE", "RPERSQ"): "rpersq_ohm",
    ("CAPACITANCE", "CPERSQDIST"): "cpersqdist_pf_um2",
    ("EDGECAPACITANCE",): "edge_pf_um",
}
_UNITS = (("CAPACITANCE", "PICOFARADS"), ("RESISTANCE", "OHMS"))

_TOKEN = re.compile(r'"[^"]*"|;|[^\s;"]+')
_COMMENT = re.compile(r'("[^"]*")|#.*')


class SpefError(BuoytripError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    source: str
    width_um: float
    rpersq_ohm: float
    cpersqdist_pf_um2: float
    edge_pf_um: float

    @property
    def r_ohm_per_um(self):
        return self.rpersq_ohm / self.width_um

    @property
    def c_f_per_um(self):
        return (self.cpersqdist_pf_um2 * self.width_um + 2.0 * self.edge_pf_um) * 1e-12


@dataclass(frozen=True)
class Wire:
    layer: Layer
    length_um: float

    @property
    def resistance_ohm(self):
        return self.layer.r_ohm_per_um * self.length_um

    @property
    def capacitance_f(self):
        return self.layer.c_f_per_um * self.length_um


# LEF reading

def _tokens(text):
    for line in text.splitlines():
        yield from _TOKEN.findall(_COMMENT.sub(lambda match: match.group(1) or "", line))


def _statements(tokens):
    statement = []
    for token in tokens:
        if token == ";":
            if statement:
                yield statement
            statement = []
        else:
            statement.append(token)
    if statement:
        yield statement


def _blocks(tokens, fail):
    """(keyword, name, body tokens) of every top-level block of a LEF file

    Vias and rules name their layers too (LAYER met1 ;), so a LAYER block is taken only at the top level
    and only when its name is not followed by a semicolon.
    """
    position = 0
    while position < len(tokens):
        keyword = tokens[position].upper()
        if keyword == "END":
            return
        if keyword in _NAMED_BLOCKS and position + 2 < len(tokens) and tokens[position + 2] != ";":
            name = tokens[position + 1]
            start = position + 2
            closing = name
        elif keyword in _KEYWORD_BLOCKS:
            name = keyword
            start = position + 1
            closing = keyword
        else:
            while position < len(tokens) and tokens[position] != ";":
                position += 1
            position += 1
            continue
        end = start
        while end + 1 < len(tokens) and not (tokens[end].upper() == "END" and tokens[end + 1] == closing):
            end += 1
        if end + 1 >= len(tokens):
            fail(f"{keyword} {name} has no END {closing}")
        yield keyword, name, tokens[start:end]
        position = end + 2


def _number(text, what, fail):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        fail(f"{what} {text!r} is not a number")
    return value


def read_layer(path, name):
    path = Path(path)

    def fail(problem):
        raise SpefError(f"{path}: layer {name}: {problem}")

    if not path.is_file():
        fail("no such LEF file")
    tokens = list(_tokens(path.read_text(errors="replace")))
    blocks = list(_blocks(tokens, fail))

    # units
    for keyword, _, body in blocks:
        if keyword != "UNITS":
            continue
        for statement in _statements(body):
            unit = tuple(word.upper() for word in statement[:2])
            if unit not in _UNITS:
                continue
            label = " ".join(statement[:2])
            if len(statement) != 3:
                fail(f"garbled units statement {' '.join(statement)!r}")
            if _number(statement[2], label, fail) != 1.0:
                fail(f"{label} {statement[2]} in UNITS, and only a factor of 1 is read")

    # layer block
    bodies = [body for keyword, block, body in blocks if keyword == "LAYER" and block == name]
    if not bodies:
        fail("not found")
    if len(bodies) > 1:
        fail(f"given {len(bodies)} times")

    # attributes
    found = {}
    for statement in _statements(bodies[0]):
        for words, field in _ATTRIBUTES.items():
            if tuple(word.upper() for word in statement[:len(words)]) != words:
                continue
            label = " ".join(words)
            if field in found:
                fail(f"{label} is given twice")
            if len(statement) != len(words) + 1:
                fail(f"garbled {label} statement {' '.join(statement)!r}")
            value = _number(statement[-1], label, fail)
            if value <= 0.0:
                fail(f"{label} {statement[-1]} is not positive")
            found[field] = value
    for words, field in _ATTRIBUTES.items():
        if field not in found:
            fail(f"no {' '.join(words)}")
    return Layer(name=name, source=str(path), **found)


def kit_layer(kit_name, name):
    try:
        path = get_kit(kit_name).tech_lef_path()
    except KitError as error:
        raise SpefError(f"layer {name}: {error}") from None
    return read_layer(path, name)


# distributed line

def rc_line(wire, start, end, inner, segments=SEGMENTS):
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise SpefError(f"{segments!r} segments: a line needs a whole number of at least 1")
    if not (math.isfinite(wire.length_um) and wire.length_um > 0.0):
        raise SpefError(f"a wire on {wire.layer.name} of length {wire.length_um!r} um: the length must be positive")
    nodes = [start] + [inner(number) for number in range(1, segments)] + [end]
    if len(set(nodes)) != len(nodes):
        raise SpefError(f"the nodes of a line from {start} to {end} repeat")
    resistance = wire.resistance_ohm / segments
    capacitance = wire.capacitance_f / segments
    resistors = [("R", nodes[index], nodes[index + 1], resistance) for index in range(segments)]
    capacitors = [("C", node, None, capacitance) for node in nodes]
    capacitors[0] = ("C", start, None, capacitance / 2.0)
    capacitors[-1] = ("C", end, None, capacitance / 2.0)
    return resistors + capacitors


def elmore_s(wire, load_f):
    return wire.resistance_ohm * (wire.capacitance_f / 2.0 + load_f)


# SPEF writing

def _value(number):
    return f"{number:.9g}"


def spef_text(design, ports, nets):
    directions = {}
    for port, direction in ports:
        if direction not in DIRECTIONS:
            raise SpefError(f"{design}: port {port} has direction {direction!r}, not I or O")
        if port in directions:
            raise SpefError(f"{design}: port {port} is given twice")
        directions[port] = direction
    if not nets:
        raise SpefError(f"{design}: no nets to write")

    def connection(terminal, net, role):
        if "/" in terminal:
            instance, pin = terminal.rsplit("/", 1)
            return f"{instance}:{pin}", f"*I {instance}:{pin} {'O' if role == 'driver' else 'I'}"
        if terminal not in directions:
            raise SpefError(f"{design}: net {net}: {terminal} is neither an instance pin nor a port")
        wanted = "I" if role == "driver" else "O"
        if directions[terminal] != wanted:
            raise SpefError(f"{design}: net {net}: port {terminal} is the {role} but has direction "
                            f"{directions[terminal]}")
        return terminal, f"*P {terminal} {wanted}"

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "buoytrip"',
        '*PROGRAM "buoytrip"',
        '*VERSION ""',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    ]

    # ports
    if directions:
        lines += ["", "*PORTS"]
        lines += [f"{port} {direction}" for port, direction in directions.items()]

    # nets
    written = set()
    for net, driver, load, wire in nets:
        if net in written:
            raise SpefError(f"{design}: net {net} is given twice")
        written.add(net)
        start, driver_line = connection(driver, net, "driver")
        end, load_line = connection(load, net, "load")
        elements = rc_line(wire, start, end, lambda number: f"{net}:{number}")
        capacitors = [element for element in elements if element[0] == "C"]
        resistors = [element for element in elements if element[0] == "R"]
        lines += ["", f"*D_NET {net} {_value(wire.capacitance_f * 1e15)}", "", "*CONN", driver_line, load_line]
        lines += ["", "*CAP"]
        lines += [f"{index} {node} {_value(farads * 1e15)}"
                  for index, (_, node, _, farads) in enumerate(capacitors, 1)]
        lines += ["", "*RES"]
        lines += [f"{index} {node_a} {node_b} {_value(ohms)}"
                  for index, (_, node_a, node_b, ohms) in enumerate(resistors, 1)]
        lines += ["*END"]
    return "\n".join(lines) + "\n"


# reading back

_SECTION = re.compile(r"^\*(D_NET|CONN|CAP|RES|END)\b")


def spef_totals(text):
    """{net: (ohms, farads)} of every *D_NET of a SPEF written in fF and ohm, as spef_text writes it"""
    lines = [line.strip() for line in text.splitlines()]
    if "*C_UNIT 1 FF" not in lines or "*R_UNIT 1 OHM" not in lines:
        raise SpefError("the SPEF is not written in fF and ohm")
    totals, net, section = {}, None, None
    for line in lines:
        match = _SECTION.match(line)
        if match:
            section = match.group(1)
            if section == "D_NET":
                fields = line.split()
                if len(fields) != 3 or fields[1] in totals:
                    raise SpefError(f"unreadable or repeated net line {line!r}")
                net = fields[1]
                totals[net] = [0.0, 0.0]
            elif section == "END":
                net = None
            continue
        if not line or net is None or section not in ("CAP", "RES"):
            continue
        fields = line.split()
        if len(fields) != (3 if section == "CAP" else 4):
            raise SpefError(f"net {net}: unreadable {section} line {line!r}")
        try:
            value = float(fields[-1])
        except ValueError:
            raise SpefError(f"net {net}: unreadable {section} line {line!r}") from None
        if section == "CAP":
            totals[net][1] += value * 1e-15
        else:
            totals[net][0] += value
    if net is not None:
        raise SpefError(f"net {net} has no *END")
    return {name: tuple(values) for name, values in totals.items()}


def same_totals(found, expected, tolerance, where):
    """the net names of found and expected {net: (ohms, farads)} whose totals differ by more than tolerance,
    relative, or that only one of them holds, as messages"""
    problems = []
    for net in sorted(set(found) | set(expected)):
        if net not in found:
            problems.append(f"{where}: net {net} carries a wire in the SPEF and none in the deck")
            continue
        if net not in expected:
            problems.append(f"{where}: net {net} carries a wire in the deck and none in the SPEF")
            continue
        for what, value, wanted, unit, scale in (("resistance", found[net][0], expected[net][0], "ohm", 1.0),
                                                 ("capacitance", found[net][1], expected[net][1], "fF", 1e15)):
            if abs(value - wanted) > tolerance * abs(wanted):
                problems.append(f"{where}: net {net} has {value * scale:.6g} {unit} of {what} where the SPEF has "
                                f"{wanted * scale:.6g} {unit}")
    return problems
