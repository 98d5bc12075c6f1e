import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..kits import BuoytripError
from ..liberty.reader import LibertyError, parse, read_text

TIMESCALE = "`timescale 1ns/1fs"
TIME_UNIT = "1ns"
SENSES = ("positive_unate", "negative_unate", "non_unate")
COMPILE_TIMEOUT_S = 120.0

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])(?![A-Za-z0-9_])|(?P<operator>[!&|^()]))")


class VerilogError(BuoytripError):
    pass


@dataclass(frozen=True)
class SpecifyPath:
    related_pin: str
    pin: str
    timing_sense: str
    rise: float
    fall: float

    def lines(self):
        delays = f"({self.rise:.6f}, {self.fall:.6f})"
        if self.timing_sense == "non_unate":
            return [
                f"(posedge {self.related_pin} => ({self.pin} : {self.related_pin})) = {delays};",
                f"(negedge {self.related_pin} => ({self.pin} : {self.related_pin})) = {delays};",
            ]
        return [f"({self.related_pin} => {self.pin}) = {delays};"]


# liberty function to verilog expression

class _FunctionParser:
    def __init__(self, text, inputs, where):
        self.text = text
        self.inputs = inputs
        self.where = where
        self.tokens = self._tokens()
        self.position = 0

    def fail(self, message):
        prefix = f"{self.where}: " if self.where else ""
        raise VerilogError(f"{prefix}function \"{self.text}\" {message}")

    def _tokens(self):
        tokens, position = [], 0
        while position < len(self.text):
            if not self.text[position:].strip():
                break
            match = _FUNCTION_TOKEN.match(self.text, position)
            if match is None:
                self.fail(f"holds {self.text[position:].strip()[0]!r}, which is not translated")
            tokens.append((match.lastgroup, match.group(match.lastgroup)))
            position = match.end()
        return tokens

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "")

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("is empty")
        expression = self.binary(nested=False)
        kind, text = self.peek()
        if kind != "end":
            self.fail(f"has {text!r} where an operator or the end was expected")
        return expression

    def binary(self, nested=True):
        operands, operators = [self.unary()], []
        while self.peek()[1] in ("&", "|", "^"):
            operators.append(self.take()[1])
            operands.append(self.unary())

        # liberty readers disagree on where ^ binds against & and |
        if "^" in operators and set(operators) != {"^"}:
            self.fail("mixes ^ with & or | without parentheses")
        if not operators:
            return operands[0]
        if set(operators) == {"^"}:
            return self.group(" ^ ".join(operands), nested)

        products, product = [], [operands[0]]
        for operator, operand in zip(operators, operands[1:]):
            if operator == "&":
                product.append(operand)
            else:
                products.append(product)
                product = [operand]
        products.append(product)
        if len(products) == 1:
            return self.group(" & ".join(products[0]), nested)
        terms = [items[0] if len(items) == 1 else "(" + " & ".join(items) + ")" for items in products]
        return self.group(" | ".join(terms), nested)

    @staticmethod
    def group(text, nested):
        return f"({text})" if nested else text

    def unary(self):
        kind, text = self.take()
        if text == "!":
            return "~" + self.unary()
        if text == "(":
            inner = self.binary()
            if self.take()[1] != ")":
                self.fail("has an unclosed parenthesis")
            return inner
        if kind == "constant":
            return f"1'b{text}"
        if kind == "name":
            if text not in self.inputs:
                self.fail(f"names {text}, which is not an input pin")
            return text
        if kind == "end":
            self.fail("ends where an operand was expected")
        self.fail(f"has {text!r} where an operand was expected")


def translate(function, inputs, where=""):
    """verilog expression of a liberty function string over the given input pins"""
    return _FunctionParser(function, set(inputs), where).parse()


# library reading

def _table(timing, kind, where):
    tables = [group for group in timing.groups if group.kind == kind]
    if len(tables) != 1:
        raise VerilogError(f"{where}: {len(tables)} {kind} tables in the timing group without when, one expected")
    values = tables[0].complex_all("values")
    if len(values) != 1:
        raise VerilogError(f"{where}: {kind} has {len(values)} values statements")
    try:
        rows = [[float(item) for item in row.split(",")] for row in values[0]]
    except ValueError:
        raise VerilogError(f"{where}: {kind} holds a value that is not a number") from None
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows) or len(rows[0]) < 2:
        raise VerilogError(f"{where}: {kind} is not a table of at least 2x2 entries")
    for index, size in (("index_1", len(rows)), ("index_2", len(rows[0]))):
        given = tables[0].complex_all(index)
        if given and len(given[0][0].split(",")) != size:
            raise VerilogError(f"{where}: {kind} has {size} entries along {index}, which lists {len(given[0][0].split(','))}")
    value = rows[1][1]
    if value < 0:
        raise VerilogError(f"{where}: {kind} is {value} at the second slew and load, and a path delay cannot be negative")
    return value


def _paths(cell, pin):
    where = f"cell {cell.name} pin {pin.name}"
    plain, related_pins = {}, []
    for timing in pin.find_all("timing"):
        related = timing.attributes.get("related_pin")
        if related is None:
            raise VerilogError(f"{where}: a timing group has no related_pin")
        if not _NAME.match(related):
            raise VerilogError(f"{where}: related_pin \"{related}\" is not one pin name")
        if timing.attributes.get("timing_type", "combinational") != "combinational":
            raise VerilogError(f"{where}: timing_type {timing.attributes['timing_type']} of {related} is not combinational")
        if related not in related_pins:
            related_pins.append(related)
        if "when" in timing.attributes:
            continue
        if related in plain:
            raise VerilogError(f"{where}: two timing groups of {related} have no when")
        plain[related] = timing

    paths = []
    for related in related_pins:
        arc = f"{where} arc {related}->{pin.name}"
        timing = plain.get(related)
        if timing is None:
            raise VerilogError(f"{arc}: no timing group without when")
        sense = timing.attributes.get("timing_sense")
        if sense not in SENSES:
            raise VerilogError(f"{arc}: timing_sense {sense} is not one of {', '.join(SENSES)}")
        paths.append(SpecifyPath(related, pin.name, sense, _table(timing, "cell_rise", arc), _table(timing, "cell_fall", arc)))
    return paths


def cell_module(cell):
    """verilog module text of one liberty cell group"""
    if not _NAME.match(cell.name or ""):
        raise VerilogError(f"cell name {cell.name!r} is not a plain Verilog name")
    pins = cell.find_all("pin")
    if not pins:
        raise VerilogError(f"cell {cell.name} has no signal pin")
    directions = {}
    for pin in pins:
        direction = pin.attributes.get("direction")
        if not _NAME.match(pin.name or ""):
            raise VerilogError(f"cell {cell.name}: pin name {pin.name!r} is not a plain Verilog name")
        if direction not in ("input", "output"):
            raise VerilogError(f"cell {cell.name} pin {pin.name}: direction {direction} is not input or output")
        if pin.name in directions:
            raise VerilogError(f"cell {cell.name}: pin {pin.name} appears twice")
        directions[pin.name] = direction
    inputs = [name for name, direction in directions.items() if direction == "input"]
    outputs = [pin for pin in pins if directions[pin.name] == "output"]
    if not outputs:
        raise VerilogError(f"cell {cell.name} has no output pin")

    lines = [f"module {cell.name} ({', '.join(directions)});"]
    lines += [f"  {direction} {name};" for name, direction in directions.items()]

    paths = []
    for pin in outputs:
        where = f"cell {cell.name} pin {pin.name}"
        function = pin.attributes.get("function")
        if function is None:
            raise VerilogError(f"{where}: output has no function")
        lines.append(f"  assign {pin.name} = {translate(function, inputs, where)};")
        for path in _paths(cell, pin):
            if path.related_pin not in inputs:
                raise VerilogError(f"{where}: related_pin {path.related_pin} is not an input pin")
            paths.append(path)

    if paths:
        lines.append("  specify")
        lines += [f"    {line}" for path in paths for line in path.lines()]
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def library_modules(library):
    """(library group, verilog text of every cell module) of a written liberty file"""
    try:
        text = read_text(library)
    except FileNotFoundError:
        raise VerilogError(f"library {library} does not exist") from None
    try:
        group = parse(text, str(library))
    except LibertyError as error:
        raise VerilogError(f"library {library} is not valid Liberty: {error}") from None
    unit = group.attributes.get("time_unit")
    if unit != TIME_UNIT:
        raise VerilogError(f"library {library} has time_unit {unit}, and the models are written for {TIME_UNIT}")
    cells = group.find_all("cell")
    if not cells:
        raise VerilogError(f"library {library} holds no cell")
    modules = []
    for cell in cells:
        try:
            modules.append(cell_module(cell))
        except VerilogError as error:
            raise VerilogError(f"{library}: {error}") from None
    return group, modules


def write_verilog(library, out, command="python3 -m buoytrip verilog"):
    """write one verilog file holding a module for each cell of the library; returns the cell count"""
    _, modules = library_modules(library)
    note = f"// generated by {command} from {library}; do not edit\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".partial")
    scratch.write_text(note + TIMESCALE + "\n\n" + "\n".join(modules))
    os.replace(scratch, out)
    return len(modules)


def compile_check(*files, timeout=COMPILE_TIMEOUT_S):
    """compile the files with iverilog -gspecify; any message, exit status or time-out fails"""
    if shutil.which("iverilog") is None:
        raise VerilogError("iverilog is not on PATH, so the models cannot be compiled")
    with tempfile.TemporaryDirectory(prefix="buoytrip_verilog_") as folder:
        command = ["iverilog", "-gspecify", "-o", str(Path(folder) / "models.vvp"), *map(str, files)]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise VerilogError(f"iverilog took more than {timeout:g} s on {' '.join(map(str, files))}") from None
    said = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or said:
        raise VerilogError(f"iverilog -gspecify on {' '.join(map(str, files))} exits {result.returncode}: {said or 'no message'}")
