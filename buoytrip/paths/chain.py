"""Chains of cells across libraries: their specification, Verilog netlists and written libraries.

A chain runs from input port `in` through its stages. The last stage is the load cell: it must
belong to the library that OpenSTA reads first, and the chain check times it to its input pin
(plan, "Threshold extension"; review T2). The load cell drives port `out`, through which the SDF
check times (review W3).
"""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from ..kits import EXTRACTED, BuoytripError, KitError, cell_list, corner_folder, get_kit, read_toml
from ..liberty.header import HeaderError, read_header
from .held import HeldError, held_text, holds
from .spef import SpefError, Wire, kit_layer, spef_text, spef_totals

INPUT_PORT = "in"
OUTPUT_PORT = "out"
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_CHAIN_KEYS = {"name", "libraries", "input_slew_ns", "stage", "out_load_ff", "about"}
_STAGE_KEYS = {"cell", "library", "input", "output", "ties", "wire", "extra_loads"}
_WIRE_KEYS = {"layer", "length_um"}


class ChainError(BuoytripError):
    pass


@dataclass(frozen=True)
class Library:
    """one written library: a kit's, a variant's (cells measured under a variant header), or the kit's
    cells on the netlists extracted from its layout"""

    ref: str          # KIT or KIT:VARIANT, as a chain names it, or KIT:extracted
    kit: str
    corner: str
    variant: str
    path: Path
    extracted: bool = False

    @property
    def name(self):
        return get_kit(self.kit).library_name(self.corner, self.variant, self.extracted)

    def netlist(self, build, cell):
        """the netlist that ngspice runs for a cell of this library, written by make models"""
        folder = Path(build) / "netlist" / self.kit
        return (folder / EXTRACTED if self.extracted else folder) / f"{cell}.sp"

    def measurements(self, build, cell):
        """the cell's measurements beside its Liberty, written by make models"""
        kit = get_kit(self.kit)
        return (Path(build) / "cells" / self.kit / corner_folder(self.corner, self.variant or None, self.extracted)
                / f"{kit.full_name(cell)}.csv")

    def header(self):
        """the thresholds that the written library declares, which OpenSTA reads"""
        if not self.path.is_file():
            raise ChainError(f"library {self.ref} is not written: {self.path} is missing")
        try:
            return read_header(self.path)
        except HeaderError as error:
            raise ChainError(f"library {self.ref}: {error}") from None


@dataclass(frozen=True)
class WireSpec:
    """a wire as a specification names it: a routing layer of the kit's technology LEF and a length"""

    layer: str
    length_um: float


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    library: str      # a Library.ref
    input: str        # the switching input pin
    output: str
    ties: tuple       # ((pin, 0 or 1), ...) side inputs tied to a rail
    wire: WireSpec = None   # the wire on the output net, None for none


@dataclass(frozen=True)
class Load:
    """an extra load on a stage output: a copy of the next stage's cell with its ties, output open"""

    instance: str
    cell: str
    library: str
    input: str
    output: str
    ties: tuple


def instance_line(cell_name, instance, input_net, output_net, input_pin, output_pin, ties):
    """one cell of a structural netlist, an empty output net leaving the pin open"""
    pins = [f".{input_pin}({input_net})"]
    pins += [f".{pin}(1'b{value})" for pin, value in ties]
    pins.append(f".{output_pin}({output_net})")
    return f"  {cell_name} {instance} ({', '.join(pins)});"


class PathDesign:
    """what a chain and a ring share: cell names of a netlist whose libraries include a variant read
    beside its own kit, and the wires of the nets"""

    def renamed(self, ref):
        """whether the cells of a variant library take another name in the netlist and Liberty copy"""
        kit, _, variant = ref.partition(":")
        return bool(variant) and sum(other.partition(":")[0] == kit for other in self.libraries) > 1

    def model_name(self, stage):
        """the cell name that OpenSTA and Icarus see for a stage"""
        if self.renamed(stage.library):
            return f"{stage.cell}__variant_{stage.library.partition(':')[2]}"
        return stage.cell

    @staticmethod
    def copies(index, following, count):
        """count extra loads on the output net of stage index: copies of the next stage with its ties"""
        return tuple(
            Load(f"f{index + 1}_{number}", following.cell, following.library, following.input, following.output,
                 following.ties)
            for number in range(1, count + 1)
        )

    def instances(self):
        """every cell of the netlist: the stages, then the extra loads"""
        return tuple(self.stages) + tuple(load for index in range(len(self.stages)) for load in self.loads(index))

    def load_lines(self):
        """the netlist lines of the extra loads, each on its stage's output net with its own output open"""
        return [instance_line(self.model_name(load), load.instance, self.output_net(index), "", load.input, load.output,
                              load.ties)
                for index in range(len(self.stages)) for load in self.loads(index)]

    def stage_wire(self, stage):
        """the Wire on a stage's output net, on a layer of its own kit's technology LEF, or None"""
        if stage.wire is None:
            return None
        try:
            layer = kit_layer(stage.library.partition(":")[0], stage.wire.layer)
        except SpefError as error:
            raise ChainError(f"{self.name} {stage.instance}: {error}") from None
        return Wire(layer, stage.wire.length_um)

    def parasitics(self):
        """(net, driver pin, load pin or port, Wire) of every wired net, its one load at the far end"""
        found = []
        for index, stage in enumerate(self.stages):
            wire = self.stage_wire(stage)
            if wire is None:
                continue
            loads = self.net_loads(index)
            if len(loads) != 1:
                raise ChainError(f"{self.name}: the wired net of {stage.instance} has {len(loads)} loads, not one")
            found.append((self.driven_net(index), f"{stage.instance}/{stage.output}", loads[0], wire))
        return found

    def spef(self):
        """the SPEF of the wired nets, pin capacitance left to Liberty"""
        nets = self.parasitics()
        if not nets:
            return None
        try:
            return spef_text(self.name, self.ports(), nets)
        except SpefError as error:
            raise ChainError(f"{self.name}: {error}") from None

    def wire_totals(self):
        """{net: (ohms, farads)} read back from the SPEF that OpenSTA is given, which every deck must carry"""
        text = self.spef()
        try:
            return spef_totals(text) if text is not None else {}
        except SpefError as error:
            raise ChainError(f"{self.name}: {error}") from None


@dataclass(frozen=True)
class Chain(PathDesign):
    name: str
    libraries: tuple  # Library.ref in the order OpenSTA reads them
    input_slew_ns: float
    stages: tuple
    about: str = ""
    out_load_ff: float = 0.0   # pin load on port out
    extra_loads: tuple = ()    # the count of extra loads on each stage's output net

    def loads(self, index):
        """extra loads on the output net of stage index"""
        count = self.extra_loads[index] if self.extra_loads else 0
        return self.copies(index, self.stages[index + 1], count) if count else ()

    def next_stage(self, index):
        """the stage that the output net of stage index feeds, None for port out"""
        return self.stages[index + 1] if index + 1 < len(self.stages) else None

    def ports(self):
        return [(INPUT_PORT, "I"), (OUTPUT_PORT, "O")]

    def driven_net(self, index):
        return self.output_net(index) or OUTPUT_PORT

    def net_loads(self, index):
        """the load pins or ports of the net that a stage drives"""
        if index + 1 < len(self.stages):
            following = self.stages[index + 1]
            return [f"{following.instance}/{following.input}"] + [f"{load.instance}/{load.input}"
                                                                   for load in self.loads(index)]
        return [OUTPUT_PORT]

    @property
    def load(self):
        """the load cell, timed at its input pin"""
        return self.stages[-1]

    def input_net(self, index):
        return INPUT_PORT if index == 0 else f"n{index}"

    def output_net(self, index):
        return f"n{index + 1}" if index < len(self.stages) - 1 else None

    def nets(self):
        """(net, driver stage index or None for the port, load stage index) of every net on the path"""
        return [(self.input_net(index), index - 1 if index else None, index) for index in range(len(self.stages))]

    @property
    def load_pin(self):
        return f"{self.load.instance}/{self.load.input}"


def checked_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChainError(f"{what} is not a number: {value!r}")
    return float(value)


def checked_name(value, what):
    if not isinstance(value, str) or not _NAME.fullmatch(value):
        raise ChainError(f"{what} is not a name: {value!r}")
    return value


def library(ref, build, extracted=False):
    """the written library that KIT, KIT:VARIANT or KIT:extracted names, under build/liberty; with
    extracted, KIT names the kit's extracted library"""
    if not isinstance(ref, str) or not ref:
        raise ChainError(f"library is not named: {ref!r}")
    kit_name, _, variant = ref.partition(":")
    if variant == EXTRACTED:
        variant, extracted = "", True
    elif variant:
        checked_name(variant, f"variant of {ref}")
        if extracted:
            raise ChainError(f"library {ref}: a variant has no extracted netlists")
    try:
        found = cell_list(kit_name, variant or None, extracted=extracted)
    except KitError as error:
        raise ChainError(str(error)) from None
    if len(found.corners) != 1:
        raise ChainError(f"cells/{found.kit.name}.toml names {len(found.corners)} corners; a chain needs one")
    corner = found.corners[0]
    return Library(ref, found.kit.name, corner, variant,
                   Path(build) / "liberty" / f"{found.kit.library_name(corner, variant, extracted)}.lib", extracted)


def results_folder(build, kind, libraries):
    """build/KIND, or build/KIND_extracted for a design timed on extracted libraries"""
    extracted = any(found.extracted for found in libraries.values())
    return Path(build) / (f"{kind}_{EXTRACTED}" if extracted else kind)


def on_extracted(designs, sample=False):
    """(designs, [(name, reason)]): the chains or rings whose libraries are all kit libraries with
    extracted cells, and whose every cell is one of them, or one of CI's sample; the others with the
    reason they stay on plain netlists. A design that is left out of one set is still timed plain."""
    chosen, left = [], []
    for design in designs:
        reason = None
        for ref in design.libraries:
            kit_name, _, variant = ref.partition(":")
            if variant:
                reason = f"library {ref} is a variant"
                break
            try:
                found = cell_list(kit_name, extracted=True, sample=sample)
            except KitError as error:
                reason = str(error)
                break
            cells = {found.kit.full_name(cell) for cell in found.cells}
            used = {stage.cell for stage in design.instances() if stage.library == ref}
            missing = sorted(used - cells)
            if missing:
                where = "CI's sample of extracted cells" if sample else "the extracted cells"
                reason = f"{', '.join(missing)} not in {where} of {found.kit.name}"
                break
        if reason is None:
            chosen.append(design)
        else:
            left.append((design.name, reason))
    return chosen, left


def checked_table(data, allowed, required, where):
    if not isinstance(data, dict):
        raise ChainError(f"{where} is not a table")
    unknown = set(data) - allowed
    if unknown:
        raise ChainError(f"{where} has unknown keys {sorted(unknown)}")
    for key in required:
        if key not in data:
            raise ChainError(f"{where} has no {key}")


def stage_from(index, data, refs, where):
    checked_table(data, _STAGE_KEYS, ("cell", "library", "input", "output"), f"{where}: stage {index + 1}")
    if data["library"] not in refs:
        raise ChainError(f"{where}: stage {index + 1} library {data['library']!r} is not in the chain's libraries")
    ties = data.get("ties", {})
    if not isinstance(ties, dict):
        raise ChainError(f"{where}: stage {index + 1} ties is not a table")
    for pin, value in ties.items():
        checked_name(pin, f"{where}: stage {index + 1} tied pin")
        if value not in (0, 1) or isinstance(value, bool):
            raise ChainError(f"{where}: stage {index + 1} ties {pin} to {value!r}, not 0 or 1")
    pins = [data["input"], data["output"], *ties]
    if len(set(pins)) != len(pins):
        raise ChainError(f"{where}: stage {index + 1} names a pin twice")
    wire = wire_from(data["wire"], f"{where}: stage {index + 1}") if "wire" in data else None
    if "extra_loads" in data:
        count = data["extra_loads"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ChainError(f"{where}: stage {index + 1} extra_loads is not a count of 1 or more: {count!r}")
        if wire is not None:
            raise ChainError(f"{where}: stage {index + 1} gives a wire and extra loads; a wired net has one load")
    return Stage(
        instance=f"u{index + 1}",
        cell=checked_name(data["cell"], f"{where}: stage {index + 1} cell"),
        library=data["library"],
        input=checked_name(data["input"], f"{where}: stage {index + 1} input"),
        output=checked_name(data["output"], f"{where}: stage {index + 1} output"),
        ties=tuple(sorted(ties.items())),
        wire=wire,
    )


def wire_from(data, where):
    checked_table(data, _WIRE_KEYS, ("layer", "length_um"), f"{where} wire")
    layer = checked_name(data["layer"], f"{where} wire layer")
    length = checked_number(data["length_um"], f"{where} wire length_um")
    if not length > 0.0:
        raise ChainError(f"{where} wire length_um must be greater than 0")
    return WireSpec(layer, length)


def library_refs(data, where):
    """the libraries of a chain or ring, in the order OpenSTA reads them"""
    refs = data["libraries"]
    if not isinstance(refs, list) or not refs or len(set(refs)) != len(refs):
        raise ChainError(f"{where}: libraries must be a list of distinct names")
    return refs


def check_used(refs, stages, where):
    unused = set(refs) - {stage.library for stage in stages}
    if unused:
        raise ChainError(f"{where}: libraries {sorted(unused)} hold no stage")


def chain_from(data, where):
    checked_table(data, _CHAIN_KEYS, ("name", "libraries", "input_slew_ns", "stage"), f"{where}: a chain")
    name = checked_name(data["name"], f"{where}: name")
    where = f"{where}: chain {name}"
    refs = library_refs(data, where)
    slew = checked_number(data["input_slew_ns"], f"{where}: input_slew_ns")
    if not slew > 0.0:
        raise ChainError(f"{where}: input_slew_ns must be greater than 0")
    if not isinstance(data["stage"], list) or len(data["stage"]) < 2:
        raise ChainError(f"{where}: a chain needs at least a driving stage and a load cell")
    stages = tuple(stage_from(index, stage, refs, where) for index, stage in enumerate(data["stage"]))
    extra = tuple(entry.get("extra_loads", 0) for entry in data["stage"])
    if extra[-1]:
        raise ChainError(f"{where}: the load cell {stages[-1].instance} drives port {OUTPUT_PORT} and takes no extra loads")
    unwired = [stage.instance for stage, count in zip(stages, extra) if stage.wire is None and not count]
    if unwired:
        raise ChainError(f"{where}: stages {', '.join(unwired)} name no wire on their output net and no extra loads")
    out_load = checked_number(data.get("out_load_ff", 0.0), f"{where}: out_load_ff")
    if out_load < 0.0:
        raise ChainError(f"{where}: out_load_ff is negative")
    # the port takes the trip points of the library read first: its stage and the load cell belong to it
    for stage, role in ((stages[0], "first stage"), (stages[-1], "load cell")):
        if stage.library != refs[0]:
            raise ChainError(
                f"{where}: the {role} {stage.instance} belongs to {stage.library}, not to {refs[0]}, the library read first"
            )
    check_used(refs, stages, where)
    return Chain(name, tuple(refs), slew, stages, data.get("about", ""), out_load, extra if any(extra) else ())


def spec_tables(path, key, what):
    """the [[key]] tables of a specification file, which holds nothing else"""
    path = Path(path)
    data = read_toml(path, f"{what} specification", ChainError)
    entries = data.get(key)
    if set(data) - {key} or not isinstance(entries, list) or not entries:
        raise ChainError(f"{path}: holds no [[{key}]] tables, or other keys")
    return entries


def distinct(items, path, what):
    names = [item.name for item in items]
    if len(set(names)) != len(names):
        raise ChainError(f"{path}: a {what} name is used twice")
    return items


def load_chains(path):
    return distinct([chain_from(entry, str(path)) for entry in spec_tables(path, "chain", "chain")], path, "chain")


def write_netlists(items, spec, render):
    """rings/NAME.v of every chain or ring of a specification, from render(item, source)"""
    spec = Path(spec)
    for item in items:
        path = spec.parent / f"{item.name}.v"
        path.write_text(render(item, spec.as_posix()))
        print(f"wrote {path}")


def checked_netlist(item, spec, render, command):
    """the committed netlist of a chain or ring, which must be the one its specification gives"""
    spec = Path(spec)
    netlist = spec.parent / f"{item.name}.v"
    if not netlist.is_file() or netlist.read_text() != render(item, spec.as_posix()):
        raise ChainError(f"{netlist} is not the netlist that {spec} gives (python3 -m buoytrip {command} --verilog)")
    return netlist


def verilog(chain, source):
    """the structural netlist of a chain: port `in`, nets n1.., the load cell's output on port `out`"""
    nets = [f"n{index}" for index in range(1, len(chain.stages))]
    lines = [
        f"// generated by python3 -m buoytrip chains --verilog from {source}; do not edit",
        f"module {chain.name} ({INPUT_PORT}, {OUTPUT_PORT});",
        f"  input {INPUT_PORT};",
        f"  output {OUTPUT_PORT};",
        f"  wire {', '.join(nets)};",
    ]
    for index, stage in enumerate(chain.stages):
        lines.append(instance_line(chain.model_name(stage), stage.instance, chain.input_net(index),
                                   chain.output_net(index) or OUTPUT_PORT, stage.input, stage.output, stage.ties))
    lines += chain.load_lines()
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


_CELL = re.compile(r'^(\s*cell\s*\(\s*)"?([A-Za-z_][A-Za-z0-9_]*)"?(\s*\))', re.MULTILINE)


def liberty_paths(chain, libraries, folder, held=False):
    """the Liberty files that OpenSTA reads for a chain or ring, in its order

    OpenSTA times every cell of a corner with the tables of the last library read that holds its
    name, whatever library the instance was linked to, so a variant read with its own kit would
    be timed as the other. Its cells are renamed in a copy under folder. With held, a cell held in a
    side state keeps only that state's timing groups in the copy (buoytrip.paths.held)."""
    holding = {}
    if held:
        try:
            holding = holds([replace(stage, cell=chain.model_name(stage)) for stage in chain.instances()], chain.name)
        except HeldError as error:
            raise ChainError(str(error)) from None
    paths = []
    for ref in chain.libraries:
        if ref not in libraries:
            raise ChainError(f"{chain.name}: library {ref} is not given")
        path = Path(libraries[ref].path)
        if not path.is_file():
            raise ChainError(f"{chain.name}: library {ref} is missing: {path}")
        text = original = path.read_text()
        if chain.renamed(ref):
            variant = ref.partition(":")[2]
            text, count = _CELL.subn(lambda match: f'{match.group(1)}"{match.group(2)}__variant_{variant}"{match.group(3)}',
                                     text)
            if not count:
                raise ChainError(f"{chain.name}: {path} holds no cell group to rename")
            text = (f"/* {path.name} with every cell renamed CELL__variant_{variant} for {chain.name}, "
                    f"written by buoytrip.paths.chain */\n" + text)
        mine = [hold for (library_ref, _), hold in holding.items() if library_ref == ref]
        if mine:
            try:
                text = held_text(text, mine, str(path))
            except HeldError as error:
                raise ChainError(f"{chain.name}: {error}") from None
        if text == original:
            paths.append(path)
            continue
        copy = Path(folder) / path.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(text)
        paths.append(copy)
    return paths


def net_capacitance(design, libraries, index, edge):
    """the whole capacitance in farads of the output net of stage index on an edge: its wire and every load
    pin, or port out's pin load"""
    from ..characterize.capacitance import CapacitanceError, written_capacitance

    wire = design.wire_totals().get(design.driven_net(index), (0.0, 0.0))[1]
    following = design.next_stage(index)
    if following is None:
        return wire + design.out_load_ff * 1e-15
    library = libraries[following.library]
    try:
        rise, fall, _ = written_capacitance(library.path, following.cell, following.input)
    except CapacitanceError as error:
        raise ChainError(f"{design.name} {following.instance}: {error}") from None
    pin = (rise if edge == "rise" else fall) * library.header().cap_scale
    return wire + pin * (1 + len(design.loads(index)))


def linear_share(design, libraries, build, index, cross, input_slew_s):
    """the 20-80 % share of the output edge of stage index that extend needs for the crossing, from the
    driver's own measurements at its input slew and the net's whole capacitance; None where it needs none"""
    from ..characterize.cell import linear_shares
    from ..characterize.session import CharacterizeError
    from ..liberty import interp
    from .extension import needs_share

    if not needs_share(cross):
        return None
    edge = cross.edge
    stage = design.stages[index]
    library = libraries[stage.library]
    header = library.header()
    try:
        slews, loads, shares = linear_shares(library.measurements(build, stage.cell), stage.input, stage.output, edge,
                                             stage.ties)
    except CharacterizeError as error:
        raise ChainError(f"{design.name} {stage.instance}: {error}") from None
    load = net_capacitance(design, libraries, index, edge) / header.cap_scale
    return interp.bilinear(slews, loads, shares, input_slew_s / header.time_scale, load)
