import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..kits import BuoytripError

MEASURED_COLUMNS = ("ring", "corner", "frequency_mhz")
PREDICTED_COLUMNS = ("ring", "corner", "predicted_period_ps", "closed_period_ps")
# error_pct is the STA prediction's error against the measured frequency, spice_error_pct the closed
# ring's in ngspice (plan, "Edge shape")
OUT_COLUMNS = ("ring", "corner", "predicted_mhz", "measured_mhz", "ratio", "error_pct", "spice_mhz", "spice_error_pct")


class CorrelateError(BuoytripError):
    pass


@dataclass
class TableRow:
    path: Path
    line: int
    cells: dict

    @property
    def place(self):
        return f"{self.path}:{self.line}"


@dataclass
class Correlation:
    ring: str
    corner: str
    predicted_mhz: float
    measured_mhz: float
    spice_mhz: float

    @property
    def ratio(self):
        return self.measured_mhz / self.predicted_mhz

    @property
    def error_pct(self):
        return 100.0 * (self.predicted_mhz - self.measured_mhz) / self.measured_mhz

    @property
    def spice_error_pct(self):
        return 100.0 * (self.spice_mhz - self.measured_mhz) / self.measured_mhz

    def fields(self):
        return [
            self.ring, self.corner, f"{self.predicted_mhz:.4f}", f"{self.measured_mhz:.4f}",
            f"{self.ratio:.4f}", f"{self.error_pct:+.3f}", f"{self.spice_mhz:.4f}", f"{self.spice_error_pct:+.3f}",
        ]


def read_table(path, required_columns):
    path = Path(path)

    # utf-8-sig drops the byte-order mark that spreadsheet exports put before the header
    try:
        text = path.read_text(encoding="utf-8-sig")
    except FileNotFoundError:
        raise CorrelateError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise CorrelateError(f"{path}: not UTF-8 text") from None
    except OSError as error:
        raise CorrelateError(f"{path}: cannot be read ({error.strerror})") from None

    header, header_line, rows = None, None, []
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        cells = [cell.strip() for cell in next(csv.reader([line]))]

        if header is None:
            header, header_line = cells, number
            for column in header:
                if header.count(column) > 1:
                    raise CorrelateError(f"{path}:{number}: column {column!r} appears more than once in the header")
            for column in required_columns:
                if column not in header:
                    raise CorrelateError(f"{path}:{number}: the header has no column {column!r}")
            continue

        if len(cells) != len(header):
            raise CorrelateError(
                f"{path}:{number}: {len(cells)} cells, but the header on line {header_line} has {len(header)}"
            )
        rows.append(TableRow(path, number, dict(zip(header, cells))))

    if header is None:
        raise CorrelateError(f"{path}: empty, no header line")
    if not rows:
        raise CorrelateError(f"{path}:{header_line}: a header but no rows below it")
    return rows


def positive(row, column):
    text = row.cells[column]
    try:
        value = float(text)
    except ValueError:
        raise CorrelateError(f"{row.place}: {column} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise CorrelateError(f"{row.place}: {column} {text!r} must be finite and above zero")
    return value


def repeated(row, seen):
    key = (row.cells["ring"], row.cells["corner"])
    if key in seen:
        raise CorrelateError(f"{row.place}: ring {key[0]} at corner {key[1]} repeats line {seen[key].line}")
    seen[key] = row
    return key


def predicted_periods(predicted_rows):
    """({(ring, corner): (STA period ps, closed-ring period ps)}, {ring: [corner, ...]}) of a ring table"""
    seen, periods, corners = {}, {}, {}
    for row in predicted_rows:
        ring, corner = repeated(row, seen)
        periods[ring, corner] = (positive(row, "predicted_period_ps"), positive(row, "closed_period_ps"))
        corners.setdefault(ring, []).append(corner)
    return periods, corners


def correlate(measured_rows, predicted_rows):
    source = predicted_rows[0].path if predicted_rows else "the predictions"
    periods, corners = predicted_periods(predicted_rows)

    seen, results = {}, []
    for row in measured_rows:
        ring, corner = repeated(row, seen)
        if ring not in corners:
            raise CorrelateError(f"{row.place}: ring {ring!r} has no prediction in {source}")
        if corner not in corners[ring]:
            raise CorrelateError(
                f"{row.place}: ring {ring} has no prediction at corner {corner!r} in {source} "
                f"(predicted at {', '.join(corners[ring])})"
            )
        frequency = positive(row, "frequency_mhz")
        predicted, closed = periods[ring, corner]
        results.append(Correlation(ring, corner, 1e6 / predicted, frequency, 1e6 / closed))
    return results


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(OUT_COLUMNS)
        for row in rows:
            writer.writerow(row.fields())


def print_table(rows, out=None):
    lines = [list(OUT_COLUMNS)] + [row.fields() for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(OUT_COLUMNS))]
    for line in lines:
        names = [f"{cell:<{width}}" for cell, width in zip(line[:2], widths)]
        numbers = [f"{cell:>{width}}" for cell, width in zip(line[2:], widths[2:])]
        print("  ".join(names + numbers), file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buoytrip correlate")
    parser.add_argument("--measured", required=True, help="CSV with ring, corner and frequency_mhz columns")
    parser.add_argument("--predicted", default="build/rings/rings.csv")
    parser.add_argument("--out", default="build/rings/correlation.csv")
    arguments = parser.parse_args(argv)

    # every check runs before the output is opened, so a failing run leaves the old table in place
    try:
        measured = read_table(arguments.measured, MEASURED_COLUMNS)
        predicted = read_table(arguments.predicted, PREDICTED_COLUMNS)
        rows = correlate(measured, predicted)
    except CorrelateError as error:
        print(f"correlate FAILS: {error}")
        return 1

    out = Path(arguments.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        write_table(rows, out)
    except OSError as error:
        print(f"correlate FAILS: cannot write {out} ({error.strerror})")
        return 1

    print_table(rows)
    print(f"correlate: {len(rows)} rings compared")
    return 0


if __name__ == "__main__":
    sys.exit(main())
