import math
import os
from dataclasses import dataclass
from pathlib import Path

from .header import THRESHOLDS
from .reader import LibertyError, parse

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
THRESHOLD_ORDER = THRESHOLDS + ("slew_derate_from_library",)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    related_power_pin: str = None
    related_ground_pin: str = None


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    index_1: list
    index_2: list
    tables: dict
    when: str = None
    sdf_cond: str = None


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list
    pins: list
    arcs: list


def when(side):
    return "&".join(name if bit else "!" + name for name, bit in side.items())


def sdf_cond(side):
    return " && ".join(f"{name} == 1'b{bit}" for name, bit in side.items())


def template_name(rows, columns):
    return f"buoytrip_delay_{rows}x{columns}"


# plain %g keeps 6 digits, too few for ps delays written in ns
def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    return f"{value:.7g}"


def _number_list(values):
    return ", ".join(number(value) for value in values)


def _check_arc(cell, arc):
    where = f"cell {cell.name} arc {arc.related_pin}->{arc.pin}"
    if not arc.index_1 or not arc.index_2:
        raise ValueError(f"{where}: empty index")
    for key in TABLES:
        if key not in arc.tables:
            raise ValueError(f"{where}: missing table {key}")
        rows = arc.tables[key]
        if len(rows) != len(arc.index_1) or any(len(row) != len(arc.index_2) for row in rows):
            raise ValueError(
                f"{where}: table {key} is not {len(arc.index_1)}x{len(arc.index_2)}"
            )


def _write_table(lines, key, arc, indent):
    pad = " " * indent
    lines.append(f"{pad}{key} ({template_name(len(arc.index_1), len(arc.index_2))}) {{")
    lines.append(f'{pad}  index_1 ("{_number_list(arc.index_1)}");')
    lines.append(f'{pad}  index_2 ("{_number_list(arc.index_2)}");')
    rows = [f'"{_number_list(row)}"' for row in arc.tables[key]]
    separator = ", \\\n" + pad + "          "
    lines.append(f"{pad}  values ({separator.join(rows)});")
    lines.append(f"{pad}}}")


def write_cell(cell):
    pin_names = {pin.name for pin in cell.pins}
    for arc in cell.arcs:
        _check_arc(cell, arc)
        for name in (arc.pin, arc.related_pin):
            if name not in pin_names:
                raise ValueError(f"cell {cell.name}: arc refers to unknown pin {name}")

    lines = [f'  cell ("{cell.name}") {{', f"    area : {number(cell.area)};"]

    for pg_pin in cell.pg_pins:
        lines += [
            f'    pg_pin ("{pg_pin.name}") {{',
            f"      pg_type : {pg_pin.pg_type};",
            f'      voltage_name : "{pg_pin.voltage_name}";',
            "    }",
        ]

    for pin in cell.pins:
        lines.append(f'    pin ("{pin.name}") {{')
        lines.append(f"      direction : {pin.direction};")
        if pin.function is not None:
            lines.append(f'      function : "{pin.function}";')
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, key)
            if value is not None:
                lines.append(f"      {key} : {number(value)};")
        for key in ("related_power_pin", "related_ground_pin"):
            value = getattr(pin, key)
            if value is not None:
                lines.append(f'      {key} : "{value}";')

        for arc in cell.arcs:
            if arc.pin != pin.name:
                continue
            lines += [
                "      timing () {",
                f'        related_pin : "{arc.related_pin}";',
                f"        timing_sense : {arc.timing_sense};",
                f"        timing_type : {arc.timing_type};",
            ]
            if arc.when is not None:
                lines += [f'        when : "{arc.when}";', f'        sdf_cond : "{arc.sdf_cond}";']
            for key in TABLES:
                _write_table(lines, key, arc, 8)
            lines.append("      }")
        lines.append("    }")

    lines.append("  }")
    return "\n".join(lines) + "\n"


def write_header(header, template_sizes, library_name, voltage_map=None):
    text = header.text_attributes

    supplies = dict(header.voltage_map)
    for name, volts in (voltage_map or {}).items():
        if name in supplies and supplies[name] != volts:
            raise ValueError(
                f"voltage_map {name}: {volts} given, {supplies[name]} in {header.source}"
            )
        supplies[name] = volts
    if not supplies:
        raise ValueError(f"{header.source} has no voltage_map and none was given")

    lines = [
        f"library ({library_name}) {{",
        "  delay_model : table_lookup;",
        f'  time_unit : "{text["time_unit"]}";',
        f'  voltage_unit : "{text["voltage_unit"]}";',
        f"  capacitive_load_unit ({text['capacitive_load_unit']});",
    ]
    lines += [f"  {name} : {text[name]};" for name in THRESHOLD_ORDER]
    lines += [
        f"  nom_process : {text['nom_process']};",
        f"  nom_temperature : {text['nom_temperature']};",
        f"  nom_voltage : {text['nom_voltage']};",
        f'  default_operating_conditions : "{header.operating_conditions}";',
        f'  operating_conditions ("{header.operating_conditions}") {{',
        f"    process : {text['oc_process']};",
        f"    temperature : {text['oc_temperature']};",
        f"    voltage : {text['oc_voltage']};",
        "  }",
    ]
    lines += [f'  voltage_map ("{name}", {volts:.10g});' for name, volts in supplies.items()]

    for rows, columns in sorted(set(template_sizes)):
        lines += [
            f"  lu_table_template ({template_name(rows, columns)}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{", ".join(str(i) for i in range(1, rows + 1))}");',
            f'    index_2 ("{", ".join(str(i) for i in range(1, columns + 1))}");',
            "  }",
        ]
    return "\n".join(lines) + "\n"


def write_footer():
    return "}\n"


def write_library(text, out_path):
    # parse the result before it replaces the old file
    library = parse(text, str(out_path))
    templates = {group.name for group in library.find_all("lu_table_template")}
    names = set()
    for cell in library.find_all("cell"):
        if cell.name in names:
            raise LibertyError(f"{out_path}: cell {cell.name} appears twice")
        names.add(cell.name)
        for pin in cell.find_all("pin"):
            for timing in pin.find_all("timing"):
                for table in timing.groups:
                    if table.name not in templates:
                        raise LibertyError(
                            f"{out_path}: cell {cell.name} uses undefined template {table.name}"
                        )

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    scratch = out_path.with_name(out_path.name + ".partial")
    scratch.write_text(text)
    os.replace(scratch, out_path)
