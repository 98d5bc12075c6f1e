import itertools
from dataclasses import dataclass, field

from sympy import And, Not, Or, Symbol
from sympy.logic import SOPform
from sympy.logic.boolalg import BooleanFalse, BooleanTrue

from ..kits import BuoytripError


class LogicError(BuoytripError):
    pass


@dataclass
class TruthTable:
    inputs: list
    outputs: list
    rows: dict = field(default_factory=dict)


@dataclass(frozen=True)
class ArcState:
    values: dict
    sense: str

    def when(self):
        return "&".join(name if bit else "!" + name for name, bit in self.values.items())


@dataclass(frozen=True)
class ArcInfo:
    related_pin: str
    pin: str
    timing_sense: str
    states: list


@dataclass(frozen=True)
class Analysis:
    functions: dict
    arcs: list


def vector_name(table, vector):
    return " ".join(f"{name}={bit}" for name, bit in zip(table.inputs, vector))


def check(table):
    if not table.inputs or not table.outputs:
        raise LogicError("truth table needs at least one input and one output")
    if len(set(table.inputs) | set(table.outputs)) != len(table.inputs) + len(table.outputs):
        raise LogicError("truth table repeats a pin name")

    expected = set(itertools.product((0, 1), repeat=len(table.inputs)))
    for vector, values in table.rows.items():
        if vector not in expected:
            raise LogicError(f"row {vector!r} is not a vector of {len(table.inputs)} input bits")
        for output in table.outputs:
            if output not in values:
                raise LogicError(f"output {output} missing at {vector_name(table, vector)}")
            if values[output] is None:
                raise LogicError(f"output {output} is not a valid logic level at {vector_name(table, vector)}")
            if values[output] not in (0, 1):
                raise LogicError(f"output {output} has value {values[output]!r} at {vector_name(table, vector)}")

    missing = sorted(expected - set(table.rows))
    if missing:
        raise LogicError(f"truth table has no row for {vector_name(table, missing[0])}")


def _liberty(expression, inputs):
    if isinstance(expression, BooleanTrue):
        return "1"
    if isinstance(expression, BooleanFalse):
        return "0"

    order = {name: index for index, name in enumerate(inputs)}
    terms = expression.args if isinstance(expression, Or) else (expression,)
    products = []
    for term in terms:
        literals = term.args if isinstance(term, And) else (term,)
        product = []
        for literal in literals:
            if isinstance(literal, Not):
                product.append((order[literal.args[0].name], 1, "!" + literal.args[0].name))
            elif isinstance(literal, Symbol):
                product.append((order[literal.name], 0, literal.name))
            else:
                raise LogicError(f"unexpected term {literal} from SOPform")
        products.append(sorted(product))

    products.sort(key=lambda product: (len(product), product))
    return " | ".join("(" + "&".join(literal[2] for literal in product) + ")" for product in products)


def function_string(table, output):
    check(table)
    if output not in table.outputs:
        raise LogicError(f"{output} is not an output of the truth table")
    symbols = [Symbol(name) for name in table.inputs]
    minterms = [list(vector) for vector in sorted(table.rows) if table.rows[vector][output] == 1]
    return _liberty(SOPform(symbols, minterms), table.inputs)


def arcs(table):
    check(table)
    result = []
    for output in table.outputs:
        for position, pin in enumerate(table.inputs):
            others = table.inputs[:position] + table.inputs[position + 1:]
            states = []
            for side in itertools.product((0, 1), repeat=len(others)):
                low = table.rows[side[:position] + (0,) + side[position:]][output]
                high = table.rows[side[:position] + (1,) + side[position:]][output]
                if low == high:
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                states.append(ArcState(dict(zip(others, side)), sense))
            if not states:
                continue

            senses = {state.sense for state in states}
            timing_sense = senses.pop() if len(senses) == 1 else "non_unate"
            result.append(ArcInfo(related_pin=pin, pin=output, timing_sense=timing_sense, states=states))
    return result


def directions(ports, table):
    unknown = [port for port in ports if port not in table.inputs and port not in table.outputs]
    if unknown:
        raise LogicError(f"ports {', '.join(unknown)} are neither inputs nor outputs of the truth table")
    absent = [pin for pin in table.inputs + table.outputs if pin not in ports]
    if absent:
        raise LogicError(f"truth table pins {', '.join(absent)} are not cell ports")
    return {port: "input" if port in table.inputs else "output" for port in ports}


def analyse(table):
    check(table)
    functions = {output: function_string(table, output) for output in table.outputs}
    return Analysis(functions=functions, arcs=arcs(table))
