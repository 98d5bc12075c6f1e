"""The shift of one delay per arc from a plain library to its extracted one.

Each arc's cell_rise and cell_fall of the timing group without `when` are looked up in both
libraries at the second slew and the second load of the plain table, the point that the Verilog
models take, by OpenSTA's bilinear interpolation. A cell or arc that one library lacks fails.
"""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from ..kits import BuoytripError
from ..liberty import interp
from ..liberty.header import read_table
from ..liberty.reader import LibertyError, parse, read_text

TABLES = ("cell_rise", "cell_fall")


class ShiftError(BuoytripError):
    pass


@dataclass(frozen=True)
class Shift:
    cell: str
    arc: str          # RELATED->PIN
    table: str
    slew_ns: float
    load_pf: float
    plain_ns: float
    extracted_ns: float

    @property
    def shift_pct(self):
        return (self.extracted_ns - self.plain_ns) / abs(self.plain_ns) * 100.0


def read_tables(path):
    """{cell: {(RELATED->PIN, table): (index_1, index_2, rows)}} of the groups without when"""
    try:
        library = parse(read_text(path), str(path))
    except FileNotFoundError:
        raise ShiftError(f"library {path} does not exist") from None
    except LibertyError as error:
        raise ShiftError(f"library {path} is not valid Liberty: {error}") from None
    load_unit = library.complex_all("capacitive_load_unit")
    if library.attributes.get("time_unit") != "1ns" or len(load_unit) != 1 or \
            [str(item).lower() for item in load_unit[0][1:]] != ["pf"] or float(load_unit[0][0]) != 1.0:
        raise ShiftError(f"library {path} is not in ns and pF")
    found = {}
    for cell in library.find_all("cell"):
        tables = found.setdefault(cell.name, {})
        for pin in cell.find_all("pin"):
            for timing in pin.find_all("timing"):
                if "when" in timing.attributes:
                    continue
                arc = f"{timing.attributes.get('related_pin')}->{pin.name}"
                for group in timing.groups:
                    if group.kind not in TABLES:
                        continue
                    if (arc, group.kind) in tables:
                        raise ShiftError(f"{path}: {cell.name} {arc} {group.kind} appears twice")
                    try:
                        tables[arc, group.kind] = read_table(group, str(path))
                    except LibertyError as error:
                        raise ShiftError(f"{cell.name} {arc}: {error}") from None
    if not found:
        raise ShiftError(f"library {path} holds no cell")
    return found


def lookup(table, slew, load, where):
    try:
        return interp.bilinear(*table, slew, load)
    except ValueError as error:
        raise ShiftError(f"{where}: {error}") from None


def shifts(plain_path, extracted_path):
    plain, extracted = read_tables(plain_path), read_tables(extracted_path)
    strays = sorted(set(extracted) - set(plain))
    if strays:
        raise ShiftError(f"{extracted_path} has cells that {plain_path} lacks: {', '.join(strays)}")
    found = []
    for cell in extracted:
        if set(plain[cell]) != set(extracted[cell]):
            raise ShiftError(f"{cell}: the tables of {plain_path} and {extracted_path} differ: "
                             f"{sorted(set(plain[cell]) ^ set(extracted[cell]))}")
        for (arc, table), values in sorted(plain[cell].items()):
            index_1, index_2, _ = values
            if len(index_1) < 2 or len(index_2) < 2:
                raise ShiftError(f"{plain_path}: {cell} {arc} {table} has fewer than two slews or loads")
            slew, load = index_1[1], index_2[1]
            where = f"{cell} {arc} {table}"
            found.append(Shift(cell, arc, table, slew, load, lookup(values, slew, load, f"{plain_path}: {where}"),
                               lookup(extracted[cell][arc, table], slew, load, f"{extracted_path}: {where}")))
    return found


COLUMNS = ("cell", "arc", "table", "slew_ns", "load_pf", "plain_ps", "extracted_ps", "shift_pct")


def rows(found):
    return [[item.cell, item.arc, item.table, f"{item.slew_ns:g}", f"{item.load_pf:g}", f"{item.plain_ns * 1e3:.2f}",
             f"{item.extracted_ns * 1e3:.2f}", f"{item.shift_pct:+.1f}"] for item in found]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buoytrip shift",
                                     description="one delay per arc of a plain library against its extracted one")
    parser.add_argument("--plain", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", help="CSV of the shifts")
    arguments = parser.parse_args(argv)
    try:
        found = shifts(Path(arguments.plain), Path(arguments.extracted))
    except ShiftError as error:
        print(f"shift FAILS: {error}")
        return 1
    table = [list(COLUMNS)] + rows(found)
    widths = [max(len(line[column]) for line in table) for column in range(len(COLUMNS))]
    for line in table:
        print("  ".join(f"{cell:<{width}}" if column < 3 else f"{cell:>{width}}"
                        for column, (cell, width) in enumerate(zip(line, widths))))
    if arguments.out:
        with open(arguments.out, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
