import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..kits import BuoytripError
from .reader import LibertyError, parse, parse_cell, read_text


class HeaderError(BuoytripError):
    pass


class LefError(BuoytripError):
    pass


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

NOMINALS = ("nom_voltage", "nom_temperature", "nom_process")

REQUIRED = THRESHOLDS + (
    "slew_derate_from_library",
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
) + NOMINALS + ("default_operating_conditions", "operating_conditions")

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAP_UNITS = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
VOLTAGE_UNITS = {"V": 1.0, "mV": 1e-3}


@dataclass(frozen=True)
class Header:
    library: str
    source: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    time_scale: float
    capacitive_load_unit: tuple
    cap_scale: float
    voltage_unit: str
    voltage_scale: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: str
    oc_voltage: float
    oc_process: float
    oc_temperature: float
    voltage_map: dict
    text_attributes: dict


def _number(text, what, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise HeaderError(f"{source}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise HeaderError(f"{source}: {what} is not finite: {text!r}")
    return value


def _unit(text, units, what, source):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text)
    if match is None or match.group(2) not in units:
        raise HeaderError(f"{source}: {what} has an unknown unit: {text!r}")
    scale = _number(match.group(1), what, source)
    if not scale > 0.0:
        raise HeaderError(f"{source}: {what} must be greater than 0: {text!r}")
    return scale * units[match.group(2)]


def _attribute(group, name, source):
    if name not in group.attributes:
        raise HeaderError(f"{source}: missing attribute {name}")
    return group.attributes[name]


def header_from_group(library, source):
    source = str(source)
    text = {}
    values = {}

    # thresholds and derate
    for name in THRESHOLDS:
        text[name] = _attribute(library, name, source)
        values[name] = _number(text[name], name, source)
        if not 0.0 <= values[name] <= 100.0:
            raise HeaderError(f"{source}: {name} = {text[name]} is outside 0..100")
    for edge in ("rise", "fall"):
        lower = values[f"slew_lower_threshold_pct_{edge}"]
        upper = values[f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            raise HeaderError(
                f"{source}: slew_lower_threshold_pct_{edge} ({lower:g}) must be below "
                f"slew_upper_threshold_pct_{edge} ({upper:g})"
            )
    name = "slew_derate_from_library"
    text[name] = _attribute(library, name, source)
    values[name] = _number(text[name], name, source)
    if not values[name] > 0.0:
        raise HeaderError(f"{source}: {name} = {text[name]} must be greater than 0")

    # units
    text["time_unit"] = _attribute(library, "time_unit", source)
    time_scale = _unit(text["time_unit"], TIME_UNITS, "time_unit", source)
    text["voltage_unit"] = _attribute(library, "voltage_unit", source)
    voltage_scale = _unit(text["voltage_unit"], VOLTAGE_UNITS, "voltage_unit", source)

    cap_entries = library.complex_all("capacitive_load_unit")
    if not cap_entries:
        raise HeaderError(f"{source}: missing attribute capacitive_load_unit")
    cap_args = cap_entries[-1]
    if len(cap_args) != 2 or cap_args[1].lower() not in CAP_UNITS:
        raise HeaderError(f"{source}: capacitive_load_unit is garbled: {cap_args!r}")
    cap_value = _number(cap_args[0], "capacitive_load_unit", source)
    if not cap_value > 0.0:
        raise HeaderError(f"{source}: capacitive_load_unit must be greater than 0: {cap_args[0]}")
    cap_unit = cap_args[1].lower()
    text["capacitive_load_unit"] = f"{cap_args[0]}, {cap_args[1]}"

    # nominal and default operating conditions
    for name in NOMINALS:
        text[name] = _attribute(library, name, source)
        values[name] = _number(text[name], name, source)

    condition_name = _attribute(library, "default_operating_conditions", source)
    text["default_operating_conditions"] = condition_name
    conditions = library.find("operating_conditions", condition_name)
    if conditions is None:
        raise HeaderError(f"{source}: missing attribute operating_conditions ({condition_name})")
    for name in ("voltage", "process", "temperature"):
        raw = _attribute(conditions, name, f"{source}: operating_conditions {condition_name}")
        text[f"oc_{name}"] = raw
        values[f"oc_{name}"] = _number(raw, f"operating_conditions {name}", source)

    voltage_map = {}
    for args in library.complex_all("voltage_map"):
        if len(args) != 2:
            raise HeaderError(f"{source}: voltage_map is garbled: {args!r}")
        voltage_map[args[0]] = _number(args[1], f"voltage_map {args[0]}", source)

    return Header(
        library=library.name,
        source=source,
        time_unit=text["time_unit"],
        time_scale=time_scale,
        capacitive_load_unit=(cap_value, cap_unit),
        cap_scale=cap_value * CAP_UNITS[cap_unit],
        voltage_unit=text["voltage_unit"],
        voltage_scale=voltage_scale,
        operating_conditions=condition_name,
        voltage_map=voltage_map,
        text_attributes=text,
        **values,
    )


def read_header(path):
    try:
        library = parse(read_text(path), str(path), stop_at_first_cell=True)
    except LibertyError as error:
        raise HeaderError(str(error)) from None
    return header_from_group(library, path)


def read_kit_header(kit_name, corner):
    return read_header(kits.get_kit(kit_name).liberty_path(corner))


def _floats(text, what, source):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{source}: {what} is not a list of numbers: {text!r}") from None


def table_index(table, key, source):
    entries = table.complex_all(key)
    if len(entries) != 1 or len(entries[0]) != 1:
        raise LibertyError(f"{source}:{table.line}: {table.kind} needs exactly one {key}")
    return _floats(entries[0][0], key, source)


def read_table(table, source):
    """(index_1, index_2, rows) of a table group"""
    index_1, index_2 = table_index(table, "index_1", source), table_index(table, "index_2", source)
    entries = table.complex_all("values")
    if len(entries) != 1:
        raise LibertyError(f"{source}:{table.line}: {table.kind} needs exactly one values")
    rows = [_floats(row, "values", source) for row in entries[0]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{source}:{table.line}: {table.kind} values do not fit {len(index_1)} x {len(index_2)}")
    return index_1, index_2, rows


def kit_axes(path, cell):
    source = str(path)
    group = parse_cell(read_text(path), cell, source)
    axes = {}
    for pin in group.find_all("pin"):
        for timing in pin.find_all("timing"):
            table = timing.find("cell_rise") or timing.find("cell_fall")
            if table is None:
                continue
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"{source}:{timing.line}: timing group without related_pin")
            index = (table_index(table, "index_1", source), table_index(table, "index_2", source))
            axes.setdefault((pin.name, related), index)
    if not axes:
        raise LibertyError(f"{source}: cell {cell} has no cell_rise or cell_fall table")
    return axes


def lef_area(lef_path, macro):
    path = Path(lef_path)
    if not path.is_file():
        raise FileNotFoundError(f"LEF file not found: {path}")
    inside = False
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            inside = words[1] == macro
        elif inside and words[0] == "END" and len(words) > 1 and words[1] == macro:
            break
        elif inside and words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise LefError(f"{path}: garbled SIZE line in macro {macro}: {line.strip()!r}")
            try:
                width, height = float(words[1]), float(words[3].rstrip(";"))
            except ValueError:
                raise LefError(f"{path}: garbled SIZE line in macro {macro}: {line.strip()!r}") from None
            if not (width > 0.0 and height > 0.0):
                raise LefError(f"{path}: macro {macro} has a non-positive SIZE")
            return width * height
    raise LefError(f"{path}: no SIZE found for macro {macro}")
