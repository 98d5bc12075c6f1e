"""Paths exported by OpenSTA's write_path_spice, run in ngspice with the cells' own netlists."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..characterize.session import SETTLE_FRACTION, STEP_DIVISOR
from ..characterize.spice import Runner, spice_value
from ..kits import ROOT, BuoytripError
from .chain_spice import logged_values
from .spef import same_totals

STA_SCRIPT = ROOT / "sta" / "path_spice.tcl"
STUB_FILE = "stubs.sp"
MODEL_FILE = "models.sp"
STA_TIMEOUT_S = 30
EDGES = ("rise", "fall")

# the run is this many times OpenSTA's own stop time, which holds the path and one ramp
STOP_FACTOR = 3.0
# write_path_spice joins the pins of a net without parasitics by 1e-4 ohm, under which ngspice's
# operating point needs gmin stepping on fanout decks; 0.01 ohm with the pin loads is still under 1 fs
SHORT_OHM = 0.01
_SHORT = re.compile(r"^(R\d+\s+\S+\s+\S+\s+)1\.000e-04\s*$")

# ngspice prints seven significant digits, so one crossing found as first and as last agrees to this
SAME_S = 1e-15

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
_INCLUDE = re.compile(r'^\.include\s+"([^"]+)"\s*$', re.IGNORECASE)
_SOURCE = re.compile(r"^v\d+\s+(\S+)/(\S+)\s+0\s+(\S+)\s*$", re.IGNORECASE)
_STAGE_INSTANCE = re.compile(r"^x(\S+)\s+(.*\S)\s*$")
_PWL = re.compile(r"^v1\s+\S+\s+0\s+pwl\($", re.IGNORECASE)
_POINT = re.compile(r"^\+\s*(\S+)\s+(\S+)\s*$")
_ELEMENT = re.compile(r"^([RC])\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# write_path_spice prints parasitics to four digits
SAME_PARASITIC_REL = 1e-3


class PathSpiceError(BuoytripError):
    pass


@dataclass(frozen=True)
class Crossing:
    """one node timed at one level on one edge"""

    name: str
    node: str
    edge: str
    level_v: float


@dataclass(frozen=True)
class PathSpec:
    """what the exported deck of one path needs to run as the design does"""

    name: str                 # a file name: NETLIST_START
    environment: object       # chainspice.Environment
    model_names: dict         # cell name in the netlist -> plain cell
    ties: dict                # instance -> {pin: 0 or 1}, every instance the deck may hold
    wires: tuple              # lumped wire capacitance (node, farads) on nets without parasitics
    extra: tuple              # further instances: (instance, cell, {pin: node}, {pin: 0 or 1})
    crossings: tuple          # Crossing, timed in the order given
    step_s: float
    folder: Path              # the ngspice run folder
    ramp_s: tuple             # (0-100 % input ramp that write_path_spice writes, the ramp the library means)
    source: tuple = None      # (node, edge): the ramp moved onto another node with that edge, None to keep it
    pin_loads: tuple = ()     # (node, farads) of port pin loads, which write_path_spice leaves out
    networks: tuple = ()      # RC lines of further wires: ("R", node, node, ohms) and ("C", node, None, farads)
    parasitics: dict = None   # {net: (ohms, farads)} of the SPEF, which the exported nets must carry


def stub_text(environment, model_names):
    """one .subckt line and .ends per cell, in the plain netlist's pin order, and no other line"""
    lines = []
    for model, cell in sorted(model_names.items()):
        if cell not in environment.ports:
            raise PathSpiceError(f"no netlist of {cell}")
        lines += [f".subckt {model} {' '.join(environment.ports[cell])}", ".ends", ""]
    return "\n".join(lines)


def export(netlist_environment, netlist, stubs, folder, rails, sta="sta", timeout=STA_TIMEOUT_S):
    """{start edge: exported deck text} from write_path_spice of both start edges

    netlist_environment holds the variables of sta/chain_setup.tcl and CHAIN_LOAD_PIN."""
    executable = shutil.which(sta)
    if executable is None:
        raise PathSpiceError(f"{sta} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*_[0-9]*.s*"):
        old.unlink()
    (folder / STUB_FILE).write_text(stubs)
    (folder / MODEL_FILE).write_text("* device models: put in by buoytrip.paths.path_spice before ngspice runs\n")
    variables = {**os.environ, **netlist_environment,
                 "PATH_SPICE_FOLDER": str(folder.absolute()), "PATH_SPICE_STUBS": str((folder / STUB_FILE).absolute()),
                 "PATH_SPICE_MODELS": str((folder / MODEL_FILE).absolute()),
                 "PATH_SPICE_POWER": rails["power"], "PATH_SPICE_GROUND": rails["ground"]}
    command = [executable, "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)]
    where = f"write_path_spice on {netlist}"
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=variables, cwd=folder,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PathSpiceError(f"{where} did not finish in {timeout} s") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise PathSpiceError(f"{where} exited with status {result.returncode}: {output}")
    if result.stderr.strip() or "Warning" in output or "Error" in output:
        raise PathSpiceError(f"{where} printed: {output}")
    decks = {}
    for start in EDGES:
        if f"path {start} {folder.absolute() / start}" not in result.stdout.splitlines():
            raise PathSpiceError(f"{where}: no {start} path written")
        found = sorted(folder.glob(f"{start}_[0-9]*.sp"))
        if [path.name for path in found] != [f"{start}_1.sp"]:
            raise PathSpiceError(f"{where}: the {start} path gives {[path.name for path in found]}, not one deck")
        subckt = folder / f"{start}_1.subckt"
        if not subckt.is_file():
            raise PathSpiceError(f"{where}: no subcircuit file {subckt}")
        decks[start] = (found[0].read_text(), subckt.read_text())
    return decks


def _stubs(text, where):
    found = {}
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    for index in range(0, len(lines), 2):
        match = _SUBCKT.match(lines[index])
        if not match or index + 1 >= len(lines) or lines[index + 1].lower() != ".ends":
            raise PathSpiceError(f"{where}: the subcircuit file holds {lines[index]!r}, not a stub")
        found[match.group(1)] = match.group(2).split()
    return found


def convert(spec, exported, subckt):
    """the deck that ngspice runs: the exported path with the kit's models, the plain cell netlists,
    the wires and the measurements"""
    environment = spec.environment
    where = f"path {spec.name}"
    lines = exported.splitlines()
    if not lines or not lines[0].startswith("* Path from "):
        raise PathSpiceError(f"{where}: the exported deck does not start with its path line")

    # the stubs that OpenSTA copied must be the plain netlists' pin order
    stubs = _stubs(subckt, where)
    for model, pins in stubs.items():
        cell = spec.model_names.get(model)
        if cell is None or environment.ports.get(cell) != pins:
            raise PathSpiceError(f"{where}: stub {model} {' '.join(pins)} is not a cell of the netlist in its pin order")

    # models, netlists, run control
    body, includes, tran, short, parasitic, totals = [], [], None, False, set(), {}
    net = None
    for line in lines[1:]:
        stripped = line.strip()
        if stripped.startswith("* Net ") and stripped != "* Net has no parasitics.":
            net = stripped[len("* Net "):]
        elif stripped == "* Net has no parasitics.":
            short, net = True, None
        elif short and _SHORT.match(stripped):
            line = _SHORT.sub(lambda match: f"{match.group(1)}{SHORT_OHM:.3e}", stripped)
        elif net is not None and _ELEMENT.match(stripped):
            kind, first, second, value = _ELEMENT.match(stripped).groups()
            parasitic.update(node for node in (first, second) if node != "0")
            try:
                totals.setdefault(net, [0.0, 0.0])[0 if kind == "R" else 1] += float(value)
            except ValueError:
                raise PathSpiceError(f"{where}: unparsed parasitic {stripped!r}") from None
        elif not stripped.startswith("R"):
            short, net = False, None
        match = _INCLUDE.match(stripped)
        if match:
            model = Path(match.group(1)).name == MODEL_FILE
            includes.append(model)
            if model:
                body += list(environment.setup.deck_lines) + [f".temp {environment.temperature}"]
            else:
                body += environment.include_lines(spec.folder)
            continue
        if stripped.lower().startswith(".tran"):
            fields = stripped.split()
            try:
                if len(fields) != 3:
                    raise ValueError
                tran = float(fields[2])
            except ValueError:
                raise PathSpiceError(f"{where}: unparsed {stripped!r}") from None
            continue
        if stripped.lower().startswith(".print") or stripped.lower() == ".end":
            continue
        body.append(_plain_cell(line, spec))
    if sorted(includes) != [False, True] or tran is None or not tran > 0.0:
        raise PathSpiceError(f"{where}: the exported deck lacks its two includes or its .tran line")

    body = _ramp(body, spec, where)

    # side inputs as the netlist ties them
    held = {}
    for line in lines:
        match = _SOURCE.match(line.strip())
        if match:
            instance, pin, value = match.groups()
            try:
                held[(instance, pin)] = float(value)
            except ValueError:
                raise PathSpiceError(f"{where}: unparsed source {line.strip()!r}") from None
    named = {line.split()[0][1:] for line in lines if _STAGE_INSTANCE.match(line.strip())
             and "/" in line.split()[1] and line.split()[0][1:] in spec.ties}
    if not named:
        raise PathSpiceError(f"{where}: the exported deck instantiates no cell of the netlist")
    for instance in sorted(named):
        for pin, value in spec.ties[instance].items():
            found = held.get((instance, pin))
            if found is None or abs(found - value * environment.vdd) > 1e-3:
                raise PathSpiceError(f"{where}: write_path_spice holds {instance}/{pin} at {found!r} V, "
                                     f"the netlist ties it to {value}")

    # the parasitics that OpenSTA read back, net by net, against the SPEF it was given
    if spec.parasitics is not None:
        problems = same_totals({net: tuple(values) for net, values in totals.items()}, spec.parasitics,
                               SAME_PARASITIC_REL, where)
        if problems:
            raise PathSpiceError("; ".join(problems))

    # a lumped wire on a net with parasitics would count its capacitance twice (review AA7)
    doubled = sorted(node for node, farads in spec.wires if farads > 0.0 and node in parasitic)
    if doubled:
        raise PathSpiceError(f"{where}: {', '.join(doubled)} already carry their net's parasitics, so no lumped wire "
                             f"may be added")

    # wires, further loads and the measurements
    body += ["", "* wires and further loads, put in by buoytrip.paths.path_spice"]
    body += [f"cwire{index} {node} 0 {spice_value(farads)}" for index, (node, farads) in enumerate(spec.wires, 1) if farads > 0.0]
    body += [f"cpin{index} {node} 0 {spice_value(farads)}" for index, (node, farads) in enumerate(spec.pin_loads, 1)
             if farads > 0.0]
    for index, (kind, node, other, value) in enumerate(spec.networks, 1):
        body.append(f"rnet{index} {node} {other} {spice_value(value)}" if kind == "R"
                    else f"cnet{index} {node} 0 {spice_value(value)}")
    if spec.extra:
        body += environment.supply_lines()
    for instance, cell, pins, ties in spec.extra:
        connected = dict(pins)
        for pin, value in ties.items():
            connected[pin] = environment.tie_node(value)
        nodes = environment.nodes(cell, connected, f"{where} {instance}")
        body.append(f"x{instance} {' '.join(nodes)} {cell}")
    stop = STOP_FACTOR * tran
    # two steps past the last measurement, which ngspice can miss by a rounding at the run's end
    body += ["", ".control", "set num_threads=1",
             f"tran {spice_value(spec.step_s)} {spice_value(stop + 2.0 * spec.step_s)} 0 {spice_value(spec.step_s)}"]
    for crossing in spec.crossings:
        level = spice_value(crossing.level_v)
        body.append(f"meas tran {crossing.name}_first when v({crossing.node})={level} {crossing.edge}=1")
        body.append(f"meas tran {crossing.name}_last when v({crossing.node})={level} {crossing.edge}=last")
        body.append(f"meas tran {crossing.name}_final find v({crossing.node}) at={spice_value(stop)}")
    body += [f"echo buoytrip path {spec.name} done", ".endc", ".end"]
    return "\n".join([lines[0]] + body) + "\n", stop


def _ramp(body, spec, where):
    """the input source with the ramp that the library's slew means

    OpenSTA 3.1 writes the ramp as the slew over the slew thresholds' span and leaves out
    slew_derate_from_library (hdll, 0.75: 0.1667 ns where the table means 0.125 ns), so the
    ramp is checked against that form and set to the derated one."""
    starts = [index for index, line in enumerate(body) if _PWL.match(line.strip())]
    if len(starts) != 1:
        raise PathSpiceError(f"{where}: {len(starts)} input sources")
    start = starts[0]
    points = []
    index = start + 1
    while index < len(body) and body[index].strip() != "+)":
        match = _POINT.match(body[index].strip())
        if not match:
            raise PathSpiceError(f"{where}: unparsed input source line {body[index]!r}")
        try:
            points.append((float(match.group(1)), float(match.group(2))))
        except ValueError:
            raise PathSpiceError(f"{where}: unparsed input source line {body[index]!r}") from None
        index += 1
    if index == len(body) or len(points) != 3 or points[0][0] != 0.0:
        raise PathSpiceError(f"{where}: the input source is not one ramp from time 0 and a hold")
    written, wanted = spec.ramp_s
    if abs(points[1][0] - written) > 1e-3 * written:
        raise PathSpiceError(f"{where}: write_path_spice ramps the input in {points[1][0]:.4g} s, not "
                             f"{written:.4g} s (the slew over the span of the slew thresholds)")
    if not points[2][0] > wanted:
        raise PathSpiceError(f"{where}: the input source ends at {points[2][0]:.4g} s, within its ramp")
    levels = [point[1] for point in points]
    head = body[start]
    if spec.source is not None:
        node, edge = spec.source
        vdd = spec.environment.vdd
        levels = [0.0, vdd, vdd] if edge == "rise" else [vdd, 0.0, 0.0]
        head = f"v1 {node} 0 pwl("
    lines = [f"+{0.0:.6e} {levels[0]:.6e}", f"+{wanted:.6e} {levels[1]:.6e}", f"+{points[2][0]:.6e} {levels[2]:.6e}"]
    return body[:start] + [head] + lines + body[index:]


def _plain_cell(line, spec):
    """an instance of a renamed cell takes the plain netlist's name"""
    fields = line.split()
    if fields and fields[0].lower().startswith("x") and fields[-1] in spec.model_names:
        fields[-1] = spec.model_names[fields[-1]]
        return " ".join(fields)
    return line


def read(spec, output, vdd):
    """{crossing name: time} of every crossing, each passed exactly once, its node settled at the end"""
    where = f"path {spec.name}"
    names = [f"{crossing.name}_{which}" for crossing in spec.crossings for which in ("first", "last", "final")]
    values = logged_values(output, names, f"buoytrip path {spec.name} done", where, PathSpiceError)
    times = {}
    for crossing in spec.crossings:
        name = crossing.name.lower()
        first, last = values[f"{name}_first"], values[f"{name}_last"]
        if abs(first - last) > SAME_S:
            raise PathSpiceError(f"{where}: {crossing.node} {crossing.edge}s through {crossing.level_v:.4g} V more than "
                                 f"once ({first:.6g} s, {last:.6g} s)")
        rail = vdd if crossing.edge == "rise" else 0.0
        if abs(values[f"{name}_final"] - rail) > SETTLE_FRACTION * vdd:
            raise PathSpiceError(f"{where}: {crossing.node} ends at {values[f'{name}_final']:.4g} V, not within 1 % "
                                 f"of {rail:g} V")
        times[crossing.name] = first
    return times


def simulate(spec, exported, subckt, cache):
    """({crossing name: time}, ngspice CPU seconds, cached) of one exported path"""
    deck, _ = convert(spec, exported, subckt)
    environment = spec.environment
    runner = Runner(spec.folder, environment.setup, cache, extra_files=tuple(environment.netlists.values()))
    times = runner.run(deck, "path", read=lambda output, code: read(spec, output, environment.vdd))
    return times, runner.cpu_seconds, runner.cached > 0


def ramp_for(point, header):
    """(ramp that write_path_spice writes, ramp that the library means) for a port's slew"""
    span = getattr(header, f"slew_upper_threshold_pct_{point.edge}") - getattr(header, f"slew_lower_threshold_pct_{point.edge}")
    written = point.slew_s * 100.0 / span
    return written, written * header.slew_derate_from_library


def step_for(points, headers_of, time_scale):
    """one twentieth of the fastest full-swing edge on the path, from OpenSTA's slews"""
    fastest = math.inf
    for point in points:
        header = headers_of(point.pin)
        span = getattr(header, f"slew_upper_threshold_pct_{point.edge}") - getattr(header, f"slew_lower_threshold_pct_{point.edge}")
        fastest = min(fastest, point.slew_s * header.slew_derate_from_library * 100.0 / span)
    if not math.isfinite(fastest) or not fastest > 0.0:
        raise PathSpiceError(f"no edge on the path to set the step from (fastest {fastest!r})")
    return fastest / STEP_DIVISOR
