"""Datasheets: one PDF and a PNG per page for every cell of a written library, each page's data beside it as CSV.

Inputs of library KIT[:VARIANT] under the build folder:

    liberty/LIBRARY.lib                          tables, pins, capacitances, trip points
    cells/KIT/FOLDER/CELL.csv, .offgrid.csv, .json   measured points, off-grid runs, provenance
    signoff/NAME/report.json, models/reference.CORNER.csv   sign-off's comparison with the kit's tables

Outputs under datasheets/LIBRARY/: CELL.pdf, CELL.pNN.png and CELL.pNN.csv per page, and summary.csv.
"""

import argparse
import csv
import json
import math
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..characterize.cell import read_state
from ..characterize.session import CharacterizeError
from ..kits import EXTRACTED, ROOT, BuoytripError, corner_folder, get_kit, provenance, read_toml
from ..liberty.header import HeaderError, header_from_group, read_table
from ..liberty.reader import LibertyError, parse, read_text
from ..paths.chain import ChainError, library

DELAYS = ("cell_rise", "cell_fall")
EDGE_COLUMNS = {"rise": "in_rise", "fall": "in_fall"}
# the output edge that each input edge gives, by sense
OUTPUT_EDGE = {("positive", "in_rise"): "rise", ("positive", "in_fall"): "fall",
               ("negative", "in_rise"): "fall", ("negative", "in_fall"): "rise"}
PAGE_COLUMNS = ["panel", "series", "kind", "x", "y", "x_unit", "y_unit"]
MEASURED_COLUMNS = ("related_pin", "pin", "state", "sense", "slew", "load", "delay_in_rise_s", "delay_in_fall_s",
                    "transition_in_rise_s", "transition_in_fall_s", "on_grid", "worst_rise_transition",
                    "worst_fall_transition", "slew_20_80_in_rise_s", "slew_20_80_in_fall_s", "slew_10_90_in_rise_s",
                    "slew_10_90_in_fall_s")
OFFGRID_COLUMNS = ("related_pin", "pin", "when", "table", "slew", "load", "error_s", "error_pct", "allowance_s")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PS = 1e-12
FF = 1e-15
# Liberty holds 7 significant digits: an index value and a table value are the measured ones within these
SNAP = 1e-6
TABLE_MATCH = 1e-5


class DatasheetError(BuoytripError):
    pass


# inputs

def _number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {what} is not finite: {text!r}")
    return value


def read_rows(path, columns, what):
    """rows of a CSV as dicts, each with its line; a missing file, column or field fails naming the file"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.reader(handle)
            head = next(reader, None)
            if head is None:
                raise DatasheetError(f"{path}: {what} is empty")
            missing = [name for name in columns if name not in head]
            if missing:
                raise DatasheetError(f"{path}: {what} has no column {', '.join(missing)}")
            rows = []
            for number, row in enumerate(reader, start=2):
                if len(row) != len(head):
                    raise DatasheetError(f"{path}:{number}: {len(row)} fields where the header has {len(head)}")
                rows.append((f"{path}:{number}", dict(zip(head, row))))
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{path}: {what} is not UTF-8 text ({error.reason})") from None
    return rows


@dataclass(frozen=True)
class Measured:
    """one state at one point of an arc, as CELL.csv holds it; times in seconds, slew and load in library units"""

    related_pin: str
    pin: str
    side: tuple
    sense: str
    slew: float
    load: float
    delay: dict
    transition: dict
    narrow: dict
    wide: dict
    on_grid: bool
    worst_transition: dict


def parse_state(text, where):
    try:
        return read_state(text)
    except CharacterizeError as error:
        raise DatasheetError(f"{where}: {error}") from None


def parse_when(text, where):
    """a Liberty when of the project's own form, A&!B, as sorted (name, bit) pairs"""
    side = []
    for item in text.split("&"):
        item = item.strip()
        bit = 0 if item.startswith("!") else 1
        name = item.lstrip("!")
        if not name or not name.replace("_", "").isalnum():
            raise DatasheetError(f"{where}: when {text!r} is not a product of pins")
        side.append((name, bit))
    return tuple(sorted(side))


def read_measured(path):
    found = []
    for where, row in read_rows(path, MEASURED_COLUMNS, "measurement file"):
        sense = row["sense"]
        if sense not in ("positive", "negative"):
            raise DatasheetError(f"{where}: sense {sense!r} is neither positive nor negative")
        if row["on_grid"] not in ("0", "1"):
            raise DatasheetError(f"{where}: on_grid {row['on_grid']!r} is not 0 or 1")
        values = {key: _number(row[key], key, where) for key in MEASURED_COLUMNS[4:10] + MEASURED_COLUMNS[13:]}
        delay, transition, narrow, wide = {}, {}, {}, {}
        for column in ("in_rise", "in_fall"):
            edge = OUTPUT_EDGE[(sense, column)]
            delay[edge] = values[f"delay_{column}_s"]
            transition[edge] = values[f"transition_{column}_s"]
            narrow[edge] = values[f"slew_20_80_{column}_s"]
            wide[edge] = values[f"slew_10_90_{column}_s"]
            if narrow[edge] <= 0.0 or wide[edge] <= 0.0:
                raise DatasheetError(f"{where}: output {edge} slew is not positive")
        worst = {}
        for edge in ("rise", "fall"):
            flag = row[f"worst_{edge}_transition"]
            if flag not in ("0", "1"):
                raise DatasheetError(f"{where}: worst_{edge}_transition {flag!r} is not 0 or 1")
            worst[edge] = flag == "1"
        found.append(Measured(row["related_pin"], row["pin"], parse_state(row["state"], where), sense,
                              values["slew"], values["load"], delay, transition, narrow, wide, row["on_grid"] == "1",
                              worst))
    if not found:
        raise DatasheetError(f"{path}: measurement file holds no point")
    return found


@dataclass(frozen=True)
class OffgridError:
    """one table value against its direct run off the grid; the share is the error over the check's allowance"""

    error_s: float
    error_pct: float
    allowance_s: float

    @property
    def share(self):
        return self.error_s / self.allowance_s


def read_offgrid(path):
    """every off-grid comparison of a cell, as the off-grid check made it"""
    found = []
    for where, row in read_rows(path, OFFGRID_COLUMNS, "off-grid file"):
        allowance = _number(row["allowance_s"], "allowance_s", where)
        if allowance <= 0.0:
            raise DatasheetError(f"{where}: allowance_s {row['allowance_s']!r} is not positive")
        # a reference of exactly zero gives an infinite percentage, which fails here as not finite
        found.append(OffgridError(_number(row["error_s"], "error_s", where), _number(row["error_pct"], "error_pct", where),
                                  allowance))
    if not found:
        raise DatasheetError(f"{path}: off-grid file holds no comparison")
    return found


def read_reference(path):
    """{cell: [signed error %]} of sign-off's comparison with the kit's tables, own against kit"""
    found = {}
    for where, row in read_rows(path, REFERENCE_COLUMNS, "sign-off reference table"):
        own = _number(row["own_ps"], "own_ps", where)
        kit = _number(row["kit_ps"], "kit_ps", where)
        found.setdefault(row["cell"], []).append(100.0 * (own - kit) / max(abs(kit), 1e-3))
    if not found:
        raise DatasheetError(f"{path}: sign-off reference table holds no entry")
    return found


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    try:
        return json.loads(path.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {what} is not JSON ({error})") from None


def report_median(path, corner, netlist="plain"):
    """sign-off's kit median of the plain or extracted netlists at corner, in %"""
    report = read_json(path, "sign-off report")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: sign-off report has no figures")
    key = f"kit_median_error_{corner}_{netlist}_pct"
    if key not in figures:
        raise DatasheetError(f"{path}: sign-off report has no figure {key}")
    return _number(figures[key], key, str(path))


def unlike_kit(config, corner):
    """the reason a sign-off configuration gives for not comparing corner with the kit's tables, or None"""
    seen = []

    def corners(path):
        path = Path(path)
        if path in seen:
            raise DatasheetError(f"{path}: includes itself")
        seen.append(path)
        data = read_toml(path, "sign-off configuration", DatasheetError)
        found = list(data.get("corner", []))
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            found += corners(ROOT / name)
        return found

    entries = [entry for entry in corners(config) if entry.get("name") == corner]
    if len(entries) != 1:
        raise DatasheetError(f"{config}: {len(entries)} corners named {corner}, not one")
    return entries[0].get("unlike_kit")


@dataclass
class Timing:
    pin: str
    related_pin: str
    sense: str
    when: tuple
    tables: dict


@dataclass
class LibertyCell:
    name: str
    area: float
    pins: list
    functions: dict
    timings: list = field(default_factory=list)


def read_library(path):
    """(header, [LibertyCell]) of a written library"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: library is missing")
    try:
        library = parse(read_text(path), str(path))
        header = header_from_group(library, path)
        cells = []
        for group in library.find_all("cell"):
            cell = LibertyCell(group.name, _number(group.attributes.get("area"), "area", f"{path}:{group.line}"), [], {})
            for pin in group.find_all("pin"):
                direction = pin.attributes.get("direction")
                caps = {key: pin.attributes.get(key) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
                if direction == "input":
                    caps = {key: _number(value, key, f"{path}:{pin.line}") for key, value in caps.items()}
                cell.pins.append((pin.name, direction, caps))
                if "function" in pin.attributes:
                    cell.functions[pin.name] = pin.attributes["function"]
                for timing in pin.find_all("timing"):
                    where = f"{path}:{timing.line}"
                    sense = timing.attributes.get("timing_sense", "")
                    if sense not in ("positive_unate", "negative_unate", "non_unate"):
                        raise DatasheetError(f"{where}: timing_sense {sense!r} is not one this datasheet plots")
                    tables = {}
                    for name in DELAYS + ("rise_transition", "fall_transition"):
                        table = timing.find(name)
                        if table is None:
                            raise DatasheetError(f"{where}: timing group has no {name}")
                        tables[name] = read_table(table, str(path))
                    when = timing.attributes.get("when")
                    cell.timings.append(Timing(pin.name, timing.attributes.get("related_pin"),
                                               sense.removesuffix("_unate"),
                                               None if when is None else parse_when(when, where), tables))
            if not cell.timings:
                raise DatasheetError(f"{path}:{group.line}: cell {group.name} has no timing group")
            cells.append(cell)
    except (LibertyError, HeaderError) as error:
        raise DatasheetError(str(error)) from None
    if not cells:
        raise DatasheetError(f"{path}: library holds no cell")
    return header, cells


# the figures' data

@dataclass
class Page:
    title: str
    kind: str
    rows: list = field(default_factory=list)
    panels: list = field(default_factory=list)

    def add(self, panel, series, kind, x, y, x_unit, y_unit):
        self.rows.append([panel, series, kind, x, y, x_unit, y_unit])


def group_label(timing):
    if timing.when is None:
        return "no condition"
    return "&".join(name if bit else f"!{name}" for name, bit in timing.when)


def group_points(measured, timing):
    """{(slew, load): {edge: delay_s}} of a timing group: its state's own, or the worst over states"""
    points = {}
    for row in measured:
        if (row.related_pin, row.pin) != (timing.related_pin, timing.pin):
            continue
        if timing.when is not None and row.side != timing.when:
            continue
        found = points.setdefault((row.slew, row.load), {})
        for edge, value in row.delay.items():
            found[edge] = max(found.get(edge, -math.inf), value)
    if not points:
        raise DatasheetError(f"{timing.related_pin}->{timing.pin} ({group_label(timing)}) has no measured point")
    return points


def snap(value, axis):
    """the index value that a measured coordinate is, within the 7 digits that Liberty is written with, or None"""
    return next((level for level in axis if abs(value - level) <= SNAP * abs(level)), None)


def delay_page(cell, timing, measured, header):
    """delay against load per grid slew and against slew per grid load, both output edges, points marked;
    every grid point must have been measured, and its worst or own value must be the table's"""
    sense = "non-unate" if timing.sense == "non" else f"{timing.sense} unate"
    label = f"{timing.related_pin}->{timing.pin} ({group_label(timing)})"
    page = Page(f"{cell.name}  {timing.related_pin} -> {timing.pin}  {sense}, {group_label(timing)}", "delay")
    points = group_points(measured, timing)
    t_ps, c_ff = header.time_scale / PS, header.cap_scale / FF
    for name in DELAYS:
        edge = name.removeprefix("cell_")
        index_1, index_2, values = timing.tables[name]
        # (row, column) of the grid for each measured point, None where it lies off the grid in that axis
        placed = [(snap(slew, index_1), snap(load, index_2), slew, load, found[edge])
                  for (slew, load), found in sorted(points.items()) if edge in found]
        for i, slew in enumerate(index_1):
            for j, load in enumerate(index_2):
                hits = [value for row, column, _, _, value in placed if row == slew and column == load]
                if not hits:
                    raise DatasheetError(f"{cell.name} {label} {name}: no measured point at grid slew {slew:g}, "
                                         f"load {load:g}")
                table_s = values[i][j] * header.time_scale
                if abs(hits[0] - table_s) > TABLE_MATCH * abs(table_s) + 1e-18:
                    raise DatasheetError(f"{cell.name} {label} {name}: measured {hits[0] / PS:.6g} ps at slew {slew:g}, "
                                         f"load {load:g}, where the table holds {table_s / PS:.6g} ps")
        for panel, along in ((f"{name} against load", "load"), (f"{name} against slew", "slew")):
            page.panels.append(panel)
            x_unit = "fF" if along == "load" else "ps"
            fixed = index_1 if along == "load" else index_2
            for k, level in enumerate(fixed):
                series = f"slew {level * t_ps:.4g} ps" if along == "load" else f"load {level * c_ff:.4g} fF"
                if along == "load":
                    line = [(load * c_ff, values[k][j] * t_ps) for j, load in enumerate(index_2)]
                else:
                    line = [(slew * t_ps, values[i][k] * t_ps) for i, slew in enumerate(index_1)]
                for x, y in line:
                    page.add(panel, series, "table", x, y, x_unit, "ps")
                # measured points of this row or column: on the grid, and off it along the plotted axis
                for row, column, slew, load, value in placed:
                    on_row, other = (row == level, column) if along == "load" else (column == level, row)
                    if not on_row:
                        continue
                    kind = "measured" if other is not None else "offgrid"
                    x = load * c_ff if along == "load" else slew * t_ps
                    page.add(panel, series, kind, x, value / PS, x_unit, "ps")
    return page


def slew_page(cell, related_pin, pin, measured, header):
    """20 to 80 % and 10 to 90 % times of the edges that set the transition tables without a condition"""
    page = Page(f"{cell.name}  {related_pin} -> {pin}  output slew, 20-80 % and 10-90 % of the same edges", "slew")
    c_ff, t_ps = header.cap_scale / FF, header.time_scale / PS
    rows = [row for row in measured if (row.related_pin, row.pin) == (related_pin, pin) and row.on_grid]
    for edge in ("rise", "fall"):
        chosen = sorted((row for row in rows if row.worst_transition[edge]), key=lambda row: (row.slew, row.load))
        if not chosen:
            raise DatasheetError(f"{cell.name} {related_pin}->{pin}: no state sets the {edge}_transition table")
        for panel, value in ((f"output {edge}, 20-80 %", lambda row: row.narrow[edge] / PS),
                             (f"output {edge}, 10-90 %", lambda row: row.wide[edge] / PS),
                             (f"output {edge}, ratio 10-90 / 20-80", lambda row: row.wide[edge] / row.narrow[edge])):
            page.panels.append(panel)
            unit = "1" if "ratio" in panel else "ps"
            for row in chosen:
                page.add(panel, f"slew {row.slew * t_ps:.4g} ps", "measured", row.load * c_ff, value(row), "fF", unit)
    return page


def figures(errors):
    """(count, median of the magnitudes, the error of largest magnitude with its sign)"""
    if not errors:
        return 0, None, None
    return len(errors), statistics.median(abs(e) for e in errors), max(errors, key=abs)


KIT_PANEL = "against the kit's tables"
KIT_AXIS_PCT = 50.0
OFFGRID_PANEL = "against the off-grid runs"


def offgrid_figures(offgrid):
    """(count, median |share|, the comparison of largest |share|): the off-grid check's own worst"""
    if not offgrid:
        return 0, None, None
    return len(offgrid), statistics.median(abs(e.share) for e in offgrid), max(offgrid, key=lambda e: abs(e.share))


def histogram_page(cell, kit_errors, kit_reason, offgrid):
    """the kit's comparison in % of the kit's value, as sign-off takes it; the off-grid one in shares of its
    allowance (5 % or 2 ps), because a percentage of a delay near zero says nothing"""
    page = Page(f"{cell.name}  error histograms", "histogram")
    page.panels += [KIT_PANEL, OFFGRID_PANEL]
    if kit_errors is None:
        page.add(KIT_PANEL, "not compared", "reason", "", kit_reason, "", "")
    else:
        for number, error in enumerate(kit_errors):
            page.add(KIT_PANEL, "error", "point", number, error, "", "%")
        count, median, worst = figures(kit_errors)
        page.add(KIT_PANEL, "count", "figure", "", count, "", "")
        page.add(KIT_PANEL, "median", "figure", "", median, "", "%")
        page.add(KIT_PANEL, "worst", "figure", "", worst, "", "%")
    for number, error in enumerate(offgrid):
        page.add(OFFGRID_PANEL, "error", "point", number, error.share, "", "of the allowance")
    count, median, worst = offgrid_figures(offgrid)
    page.add(OFFGRID_PANEL, "count", "figure", "", count, "", "")
    page.add(OFFGRID_PANEL, "median", "figure", "", median, "", "of the allowance")
    page.add(OFFGRID_PANEL, "worst", "figure", "", worst.share, "", "of the allowance")
    page.add(OFFGRID_PANEL, "worst_ps", "figure", "", worst.error_s / PS, "", "ps")
    page.add(OFFGRID_PANEL, "worst_pct", "figure", "", worst.error_pct, "", "%")
    return page


def cover_page(cell, header, library_name, made, datasheet_made):
    page = Page(f"{cell.name}  {library_name}", "cover")
    page.panels.append("cell")
    for output, function in sorted(cell.functions.items()):
        page.add("cell", f"function {output}", "text", "", function, "", "")
    page.add("cell", "area", "value", "", cell.area, "", "um2")
    for name, direction, caps in cell.pins:
        for key, value in caps.items():
            if value is not None:
                page.add("cell", f"pin {name} ({direction}) {key}", "value", "", value * header.cap_scale / FF, "", "fF")
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        page.add("cell", key, "value", "", getattr(header, key), "", "%")
    page.add("cell", "slew_derate_from_library", "value", "", header.slew_derate_from_library, "", "")
    page.add("cell", "operating conditions", "text", "", f"{header.operating_conditions}: {header.oc_voltage:g} V, "
             f"{header.oc_temperature:g} C, process {header.oc_process:g}", "", "")
    page.add("cell", "characterised at commit", "text", "", made.get("commit", ""), "", "")
    page.add("cell", "characterised by", "text", "", made.get("command", ""), "", "")
    page.add("cell", "datasheet at commit", "text", "", datasheet_made["commit"], "", "")
    page.add("cell", "datasheet by", "text", "", datasheet_made["command"], "", "")
    return page


# drawing

def _pyplot():
    # Agg draws to files only: no display, the same pixels on every machine with the same matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt



def draw(page, pdf, png):
    plt = _pyplot()

    if page.kind == "cover":
        figure = plt.figure(figsize=(8.27, 11.69))
        figure.text(0.06, 0.96, page.title, fontsize=13, weight="bold", va="top")
        lines = []
        for _, series, _, _, y, _, unit in page.rows:
            value = f"{y:.5g}" if isinstance(y, float) else str(y)
            wrapped = _wrap(value + (f" {unit}" if unit else ""), 70) or [""]
            lines.append(f"{series:<38} {wrapped[0]}")
            lines += [f"{'':<38} {more}" for more in wrapped[1:]]
        lines += ["", "Generated by python3 -m buoytrip datasheet from the project's own ngspice runs (make datasheets)."]
        figure.text(0.06, 0.92, "\n".join(lines), fontsize=8, family="monospace", va="top")
    elif page.kind == "histogram":
        figure, axes = plt.subplots(1, 2, figsize=(11.69, 5.5))
        figure.subplots_adjust(left=0.06, right=0.98, bottom=0.1, top=0.82, wspace=0.2)
        for axis, panel in zip(axes, page.panels):
            rows = [row for row in page.rows if row[0] == panel]
            errors = [row[4] for row in rows if row[2] == "point"]
            figure_of = {row[1]: row[4] for row in rows if row[2] == "figure"}
            if errors and panel == KIT_PANEL:
                # entries at delays near zero reach hundreds of %: they are counted in the end bins
                beyond = sum(abs(e) > KIT_AXIS_PCT for e in errors)
                clipped = [max(-KIT_AXIS_PCT, min(KIT_AXIS_PCT, e)) for e in errors]
                axis.hist(clipped, bins=40, range=(-KIT_AXIS_PCT, KIT_AXIS_PCT), color="0.35")
                axis.set_xlabel(f"error, % of the kit's value ({beyond} beyond ±{KIT_AXIS_PCT:g} % in the end bins)")
                axis.set_title(f"{panel}\n{figure_of['count']} entries, median |error| {figure_of['median']:.3g} %, "
                               f"worst {figure_of['worst']:+.3g} %", fontsize=9)
            elif errors:
                axis.hist(errors, bins=min(40, max(5, len(errors) // 4)), color="0.35")
                axis.set_xlabel("error over its allowance (5 % or 2 ps; beyond 1 fails)")
                axis.set_title(f"{panel}\n{figure_of['count']} entries, median |error| {figure_of['median']:.3g} of the "
                               f"allowance, worst {figure_of['worst']:+.3g} ({figure_of['worst_ps']:+.3g} ps, "
                               f"{figure_of['worst_pct']:+.3g} %)", fontsize=9)
            if errors:
                axis.set_ylabel("entries")
            else:
                reason = next((row[4] for row in rows if row[2] == "reason"), "no entry")
                axis.set_title(panel, fontsize=9)
                axis.text(0.02, 0.5, "not compared:\n" + "\n".join(_wrap(str(reason), 60)), fontsize=8,
                          transform=axis.transAxes)
                axis.set_axis_off()
        figure.suptitle(page.title, fontsize=11)
    else:
        columns = 2 if page.kind == "delay" else 3
        count = len(page.panels)
        figure, axes = plt.subplots(count // columns, columns, figsize=(11.69, 8.27), squeeze=False)
        figure.subplots_adjust(left=0.07, right=0.98, bottom=0.07, top=0.88, wspace=0.25, hspace=0.3)
        order = page.panels if page.kind == "slew" else [page.panels[i] for i in (0, 2, 1, 3)]
        for axis, panel in zip(axes.flat, order):
            rows = [row for row in page.rows if row[0] == panel]
            for n, series in enumerate(dict.fromkeys(row[1] for row in rows)):
                colour = f"C{n % 10}"
                line = [(row[3], row[4]) for row in rows if row[1] == series and row[2] == "table"]
                if line:
                    axis.plot(*zip(*line), color=colour, linewidth=1, label=series)
                for kind, marker, fill in (("measured", "o", colour), ("offgrid", "s", "none")):
                    marks = [(row[3], row[4]) for row in rows if row[1] == series and row[2] == kind]
                    if marks:
                        axis.plot(*zip(*marks), linestyle="-" if not line else "none", marker=marker, markersize=3,
                                  color=colour, markerfacecolor=fill, linewidth=1,
                                  label=series if not line else None)
            axis.set_xscale("log")
            # ticks on the decades only: a labelled minor tick on every axis costs most of the drawing time
            axis.minorticks_off()
            axis.set_title(panel, fontsize=9)
            axis.set_xlabel(f"{'load' if rows and rows[0][5] == 'fF' else 'input slew'}, {rows[0][5] if rows else ''}")
            unit = rows[0][6] if rows else ""
            axis.set_ylabel("ratio" if unit == "1" else unit)
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=5, ncol=2, loc="upper left")
        note = "lines: Liberty table; filled: measured on the grid; open: measured off the grid" \
            if page.kind == "delay" else "the state that sets each transition table without a condition, on the grid"
        figure.suptitle(f"{page.title}\n{note}", fontsize=10)
    pdf.savefig(figure)
    figure.savefig(png, dpi=90)
    plt.close(figure)


def _wrap(text, width):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line] if line else lines


def write_page_csv(page, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PAGE_COLUMNS)
        for row in page.rows:
            writer.writerow([f"{value:.9g}" if isinstance(value, float) else value for value in row])


# a library

@dataclass(frozen=True)
class Source:
    """where a library's datasheet inputs lie"""

    ref: str
    kit: str
    corner: str
    library: Path
    cells: Path
    config: Path
    report: Path
    reference: Path
    out: Path
    netlist: str = "plain"


def source(ref, build):
    """the inputs of library KIT, KIT:VARIANT or KIT:extracted, named as the chains name it, and of the
    sign-off run of its own configuration, or of the one that REF=CONFIG names"""
    ref, _, config = ref.partition("=")
    try:
        found = library(ref, build)
    except ChainError as error:
        raise DatasheetError(str(error)) from None
    kit = get_kit(found.kit)
    build = Path(build)
    signoff = config or kit.signoff_name(found.variant or None, found.extracted)
    return Source(ref, kit.name, found.corner, found.path,
                  build / "cells" / kit.name / corner_folder(found.corner, found.variant or None, found.extracted),
                  ROOT / "signoff" / f"{signoff}.toml", build / "signoff" / signoff / "report.json",
                  build / "signoff" / signoff / "models" / f"reference.{found.corner}.csv",
                  build / "datasheets" / found.path.stem, EXTRACTED if found.extracted else "plain")


def made_by(path):
    summary = read_json(path, "cell summary")
    made = summary.get("made_by") if isinstance(summary, dict) else None
    if not isinstance(made, dict) or not {"commit", "command"} <= set(made):
        raise DatasheetError(f"{path}: cell summary does not say which commit and command made it")
    return made


def library_datasheets(where, datasheet_made, draw_pages=True):
    """every cell's datasheet of one library; returns one summary row per cell"""
    _pyplot()
    from matplotlib.backends.backend_pdf import PdfPages

    header, cells = read_library(where.library)
    reason = unlike_kit(where.config, where.corner)
    reference = None
    if reason is None:
        reference = read_reference(where.reference)
        everything = [e for errors in reference.values() for e in errors]
        median = statistics.median(abs(e) for e in everything)
        stated = report_median(where.report, where.corner, where.netlist)
        # the entries read here are the ones sign-off judged: its median is theirs
        if abs(median - stated) > 1e-3 * max(1.0, abs(stated)):
            raise DatasheetError(f"{where.reference}: median |error| of its {len(everything)} entries is {median:.6g} %, "
                                 f"where {where.report} gives {stated:.6g} %")
    where.out.mkdir(parents=True, exist_ok=True)
    summary = []
    for cell in cells:
        measured = read_measured(where.cells / f"{cell.name}.csv")
        offgrid = read_offgrid(where.cells / f"{cell.name}.offgrid.csv")
        made = made_by(where.cells / f"{cell.name}.json")
        if reference is not None and cell.name not in reference:
            raise DatasheetError(f"{where.reference}: no entry of {cell.name}")
        kit_errors = None if reference is None else reference[cell.name]
        pages = [cover_page(cell, header, header.library, made, datasheet_made)]
        pages += [delay_page(cell, timing, measured, header) for timing in cell.timings]
        arcs = list(dict.fromkeys((timing.related_pin, timing.pin) for timing in cell.timings))
        pages += [slew_page(cell, related, pin, measured, header) for related, pin in arcs]
        pages.append(histogram_page(cell, kit_errors, reason, offgrid))
        if draw_pages:
            with PdfPages(where.out / f"{cell.name}.pdf", metadata={"Creator": "buoytrip datasheet"}) as pdf:
                for number, page in enumerate(pages, start=1):
                    stem = f"{cell.name}.p{number:02d}"
                    write_page_csv(page, where.out / f"{stem}.csv")
                    draw(page, pdf, where.out / f"{stem}.png")
        ratios = [row[4] for page in pages if page.kind == "slew" for row in page.rows if "ratio" in row[0]]
        kit_count, kit_median, kit_worst = figures(kit_errors or [])
        off_count, off_median, off_worst = offgrid_figures(offgrid)
        summary.append({
            "library": header.library, "cell": cell.name, "pages": len(pages), "ratio_points": len(ratios),
            "ratio_median": statistics.median(ratios), "ratio_least": min(ratios), "ratio_greatest": max(ratios),
            "kit_entries": kit_count if reference is not None else "", "kit_median_pct": kit_median,
            "kit_worst_pct": kit_worst, "offgrid_entries": off_count, "offgrid_median_share": off_median,
            "offgrid_worst_share": off_worst.share, "offgrid_worst_ps": off_worst.error_s / PS,
            "offgrid_worst_pct": off_worst.error_pct,
        })
    with open(where.out / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(summary[0]))
        writer.writeheader()
        for row in summary:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    return summary


def print_summary(rows, out=sys.stdout):
    print(f"{'cell':<28} {'pages':>5} {'ratio med':>9} {'least':>6} {'most':>6} {'kit n':>6} {'kit med %':>9} "
          f"{'kit worst %':>11} {'off n':>6} {'off med':>7} {'off worst':>9} {'ps':>7}", file=out)

    def show(value, form):
        return "-" if value in (None, "") else format(value, form)

    for row in rows:
        print(f"{row['cell']:<28} {row['pages']:>5} {row['ratio_median']:>9.4f} {row['ratio_least']:>6.3f} "
              f"{row['ratio_greatest']:>6.3f} {show(row['kit_entries'], 'd'):>6} {show(row['kit_median_pct'], '.2f'):>9} "
              f"{show(row['kit_worst_pct'], '+.2f'):>11} {row['offgrid_entries']:>6} {row['offgrid_median_share']:>7.3f} "
              f"{row['offgrid_worst_share']:>+9.3f} {row['offgrid_worst_ps']:>+7.2f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buoytrip datasheet")
    parser.add_argument("library", nargs="+", help="KIT, KIT:VARIANT or KIT:extracted, as the chains name libraries, "
                        "with =CONFIG where another sign-off configuration than the library's own judged it")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    datasheet_made = provenance([Path(sys.executable).name, "-m", "buoytrip", "datasheet",
                                 *(argv if argv is not None else sys.argv[1:])])
    failures = 0
    for ref in arguments.library:
        try:
            where = source(ref, arguments.build)
            rows = library_datasheets(where, datasheet_made)
        except DatasheetError as error:
            print(f"datasheet FAILS: {ref}: {error}")
            failures += 1
            continue
        print(f"{where.out}: {len(rows)} cells")
        print_summary(rows)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
