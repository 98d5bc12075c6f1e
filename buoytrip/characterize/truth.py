import itertools
from string import Template

from ..kits import BuoytripError
from .spice import DECKS, measurements


class TruthError(BuoytripError):
    pass


def classify(volts, vdd):
    if volts >= 0.9 * vdd:
        return 1
    if volts <= 0.1 * vdd:
        return 0
    return None


def render(cell, netlist_path, ports, supply_lines, setup, vdd, temperature, inputs, outputs):
    sources = "\n".join(f"vin_{pin.lower()} {pin} 0 dc 0" for pin in inputs)
    vectors = []
    for row, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for pin, bit in zip(inputs, bits):
            vectors.append(f"alter vin_{pin.lower()} dc={vdd if bit else 0}")
        vectors.append("op")
        for pin in outputs:
            vectors.append(f"let row{row}_{pin.lower()} = v({pin})")
            vectors.append(f"print row{row}_{pin.lower()}")
    return Template((DECKS / "truth.sp").read_text()).substitute(
        cell=cell,
        models="\n".join(setup.deck_lines),
        netlist=netlist_path,
        temperature=temperature,
        supplies=supply_lines,
        input_sources=sources,
        ports=" ".join(ports),
        subckt=cell,
        vectors="\n".join(vectors),
    )


def truth_rows(output, inputs, outputs, vdd):
    values = measurements(output)
    rows = {}
    for row, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        states = {}
        for pin in outputs:
            key = f"row{row}_{pin.lower()}"
            if key not in values:
                raise TruthError(f"no operating point for vector {dict(zip(inputs, bits))} on {pin}")
            states[pin] = classify(values[key], vdd)
        rows[bits] = states
    return rows
