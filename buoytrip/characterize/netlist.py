import re
from dataclasses import dataclass
from functools import lru_cache

from ..kits import BuoytripError


class NetlistError(BuoytripError):
    pass


# model -> (kind, factor from the parsed netlist value to microns)
# The sky130 model files set .option scale=1.0u, so their w and l are already
# in microns. The sg13g2 models take metres.
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("nfet", 1.0),
    "sky130_fd_pr__nfet_01v8_lvt": ("nfet", 1.0),
    "sky130_fd_pr__pfet_01v8": ("pfet", 1.0),
    "sky130_fd_pr__pfet_01v8_hvt": ("pfet", 1.0),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfet", 1.0),
    "sg13_lv_nmos": ("nfet", 1e6),
    "sg13_lv_pmos": ("pfet", 1e6),
}

CDL_MODEL_PREFIX = "sky130_fd_pr__"
CDL_KEPT_PARAMETERS = ("w", "l", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult")
CDL_DROPPED_PARAMETERS = ("topography", "area", "perim")

PG_TYPES = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    terminals: tuple
    w: float
    l: float
    nf: int = 1
    mult: int = 1

    @property
    def drain(self):
        return self.terminals[0]

    @property
    def gate(self):
        return self.terminals[1]

    @property
    def source(self):
        return self.terminals[2]

    @property
    def bulk(self):
        return self.terminals[3]


def spice_number(text):
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= _SUFFIXES[suffix.lower()]
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def extract_subckt(text, cell):
    lines = text.splitlines(keepends=True)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise NetlistError(f"cell {cell} not found in netlist")

    for index in range(start + 1, len(lines)):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".ends":
            return "".join(lines[start:index + 1])
        if fields and fields[0].lower() == ".subckt":
            break
    raise NetlistError(f"cell {cell} has no .ends before the next .subckt or end of file")


def _header(block):
    lines = [line for line in logical_lines(block) if not line.startswith("*")]
    if not lines or lines[0].split()[0].lower() != ".subckt":
        raise NetlistError("block does not start with .subckt")
    if lines[-1].split()[0].lower() != ".ends":
        raise NetlistError("block does not end with .ends")
    return lines[0].split(), lines[1:-1]


def _parameters(fields, line):
    parameters = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"expected name=value, got {field!r} in: {line}")
        key, value = field.split("=", 1)
        if not key or not value:
            raise NetlistError(f"garbled parameter {field!r} in: {line}")
        parameters[key.lower()] = value
    return parameters


def _split_instance(line, terminal_count=4):
    # a = sign with spaces around it is legal SPICE, glue it back first
    line = re.sub(r"\s*=\s*", "=", line)
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    if len(positional) != terminal_count + 2:
        raise NetlistError(f"expected {terminal_count} terminals and a model in: {line}")
    if any("=" not in field for field in fields[terminal_count + 2:]):
        raise NetlistError(f"parameter before model name in: {line}")
    name = positional[0]
    terminals = tuple(positional[1:terminal_count + 1])
    model = positional[terminal_count + 1]
    return name, terminals, model, _parameters(fields[terminal_count + 2:], line)


def cdl_to_spice(block):
    header, _ = _header(block)
    cell = header[1]
    out = [" ".join([".subckt"] + header[1:])]

    for line in logical_lines(block)[1:]:
        if line.startswith("*"):
            out.append(line)
            continue
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            out.append(f".ends {cell}")
            break
        if keyword[0] != "m":
            raise NetlistError(f"{cell}: unsupported device line: {line}")

        name, terminals, model, parameters = _split_instance(line)
        full_model = CDL_MODEL_PREFIX + model
        if full_model not in MODELS:
            raise NetlistError(f"{cell}: unknown model {model} on {name}")

        kept = []
        for key, value in parameters.items():
            if key in CDL_DROPPED_PARAMETERS:
                continue
            if key == "m":
                if spice_number(value) != 1:
                    kept.append(f"m={value}")
            elif key in CDL_KEPT_PARAMETERS:
                kept.append(f"{key}={value}")
            else:
                raise NetlistError(f"{cell}: parameter {key} on {name} is not accepted by {full_model}")
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{cell}: {name} lacks w or l")

        out.append(" ".join(["X" + name[1:], *terminals, full_model, *kept]))
    return "\n".join(out) + "\n"


def ports(block):
    header, _ = _header(block)
    result = []
    for field in header[2:]:
        if "=" in field or field.lower() == "params:":
            break
        result.append(field)
    return result


def devices(block):
    header, body = _header(block)
    cell = header[1]
    result = []
    for line in body:
        if line[0].lower() != "x":
            raise NetlistError(f"{cell}: unsupported device line: {line}")
        name, terminals, model, parameters = _split_instance(line)
        if model not in MODELS:
            raise NetlistError(f"{cell}: unknown model {model} on {name}")
        kind, factor = MODELS[model]
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{cell}: {name} lacks w or l")

        fingers = spice_number(parameters.get("nf", parameters.get("ng", "1")))
        mult = spice_number(parameters.get("m", "1")) * spice_number(parameters.get("mult", "1"))
        if fingers != int(fingers) or fingers < 1 or mult != int(mult) or mult < 1:
            raise NetlistError(f"{cell}: {name} has a non-integer finger count or multiplier")

        result.append(Device(
            name=name,
            model=model,
            kind=kind,
            terminals=terminals,
            w=round(spice_number(parameters["w"]) * factor, 9),
            l=round(spice_number(parameters["l"]) * factor, 9),
            nf=int(fingers),
            mult=int(mult),
        ))
    if not result:
        raise NetlistError(f"{cell}: no transistors")
    return result


def pg_pins(block, supplies):
    cell_ports = ports(block)
    cell_devices = devices(block)
    cell = _header(block)[0][1]
    result = []
    for port in cell_ports:
        if port not in supplies:
            continue
        uses = set()
        for device in cell_devices:
            if port in (device.drain, device.source):
                uses.add(device.kind + "_channel")
            if port == device.bulk:
                uses.add(device.kind + "_bulk")

        if uses <= {"pfet_channel", "pfet_bulk"} and "pfet_channel" in uses:
            pg_type = "primary_power"
        elif uses <= {"nfet_channel", "nfet_bulk"} and "nfet_channel" in uses:
            pg_type = "primary_ground"
        elif uses == {"pfet_bulk"}:
            pg_type = "nwell"
        elif uses == {"nfet_bulk"}:
            pg_type = "pwell"
        elif not uses:
            raise NetlistError(f"{cell}: supply {port} reaches no source, drain or bulk")
        else:
            raise NetlistError(f"{cell}: supply {port} reaches both nfet and pfet ({', '.join(sorted(uses))})")

        expected = PG_TYPES.get(supplies[port])
        if expected is None:
            raise NetlistError(f"{cell}: supply {port} has unknown role {supplies[port]!r}")
        if pg_type != expected:
            raise NetlistError(f"{cell}: supply {port} is wired as {pg_type} but the kit says {supplies[port]}")
        result.append((port, pg_type))

    missing = [port for port in supplies if port not in cell_ports]
    if missing:
        raise NetlistError(f"{cell}: no port for supply {', '.join(missing)}")
    return result


def signal_ports(block, supplies):
    return [port for port in ports(block) if port not in supplies]


@lru_cache(maxsize=4)
def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error


def plain_netlist(kit, cell):
    cell = kit.full_name(cell)
    block = extract_subckt(_read(kit.netlist_path()), cell)
    if kit.netlist_format == "cdl":
        block = cdl_to_spice(block)
    elif kit.netlist_format != "spice":
        raise NetlistError(f"kit {kit.name} has unknown netlist format {kit.netlist_format!r}")

    # every device line must be a transistor with known models before ngspice sees it
    devices(block)

    source = kit.netlist.replace("{pdk_root}", "$PDK_ROOT")
    return f"* {cell} from {source}\n" + block.rstrip("\n") + "\n"
