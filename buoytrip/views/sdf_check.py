"""SDF of every chain: written by OpenSTA, folded, read back by OpenSTA and run in Icarus."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from ..kits import ROOT, BuoytripError, input_folder
from ..liberty.reader import LibertyError, parse, read_text
from ..paths.chain import INPUT_PORT, OUTPUT_PORT, ChainError, liberty_paths, linear_share
from ..paths.chain_sta import ChainStaError, chain_library, float_ulp, setup_environment
from ..paths.extension import EDGES, ExtensionError, crossing, driver_view, extend, needs_share, opensta_term
from .sdf import (ELEMENTS, Design, Instance, SdfError, fold, instance_entries, interconnect_value, unconditional,
                  write_records)

STA_SCRIPT = ROOT / "sta" / "sdf.tcl"
STA_TIMEOUT_S = 30

_NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
_UNITS = re.compile(rf"units time {_NUMBER} digits (\d+)")
_POINT = re.compile(rf"point (max|min) (rise|fall) (\S+) (rise|fall) {_NUMBER} {_NUMBER} {_NUMBER}")
_END = re.compile(r"end (max|min) (rise|fall)")
PATHS = tuple((delay, start) for delay in ("max", "min") for start in EDGES)
_SDF = re.compile(r"sdf (written|read) (\S+)")
_MODULE = re.compile(r"^module\s+([A-Za-z_][A-Za-z0-9_$]*)\b.*?^endmodule\b", re.MULTILINE | re.DOTALL)


class SdfCheckError(BuoytripError):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    arrival_s: float
    slew_max_s: float
    slew_min_s: float


@dataclass(frozen=True)
class Timing:
    time_scale: float
    digits: int
    paths: dict           # (max or min, start edge) -> (Point, ...)
    sdf: str              # the SDF written or read

    def point(self, start, pin, delay="max"):
        found = [point for point in self.paths[(delay, start)] if point.pin == pin]
        if len(found) != 1:
            raise SdfCheckError(f"the {delay} {start} path has {len(found)} points at {pin}")
        return found[0]


def _number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise SdfCheckError(f"{what} is not finite: {text!r}")
    return value


def parse_timing(text, mode):
    """Timing from the lines that sta/sdf.tcl prints; any other line, warnings included, fails"""
    units, sdf, paths, ended = None, None, {}, []
    for line in text.splitlines():
        stripped = line.strip()
        match = _UNITS.fullmatch(stripped)
        if match and units is None:
            units = (_number(match.group(1), "time unit"), int(match.group(2)))
            continue
        match = _POINT.fullmatch(stripped)
        if match and units is not None:
            key, pin, edge = match.group(1, 2), match.group(3), match.group(4)
            if key in ended:
                raise SdfCheckError(f"point {pin} after the end of the {' '.join(key)} path")
            # OpenSTA's Tcl gives times in seconds
            arrival, slew_max, slew_min = (_number(match.group(index), f"{pin} value") for index in (5, 6, 7))
            paths.setdefault(key, []).append(Point(pin, edge, arrival, slew_max, slew_min))
            continue
        match = _END.fullmatch(stripped)
        if match and match.group(1, 2) in paths and match.group(1, 2) not in ended:
            ended.append(match.group(1, 2))
            continue
        match = _SDF.fullmatch(stripped)
        if match and match.group(1) == mode and sdf is None:
            sdf = match.group(2)
            continue
        raise SdfCheckError(f"sta printed: {stripped!r}")
    if units is None:
        raise SdfCheckError("sta printed no units")
    if sorted(ended) != sorted(PATHS):
        missing = [" ".join(key) for key in PATHS if key not in ended]
        raise SdfCheckError(f"sta printed no complete {', '.join(missing)} path")
    if sdf is None:
        raise SdfCheckError(f"sta did not report the SDF {mode}")
    return Timing(units[0], units[1], {key: tuple(points) for key, points in paths.items()}, sdf)


def run_sta(chain, libraries, netlist, run_dir, write=None, read=None, sta="sta", timeout=STA_TIMEOUT_S, held=True):
    """Timing of one chain through its load cell to port out, writing or reading its SDF

    A held cell is read from its chain-only copy, so that the SDF carries the held state's entries and
    the slew that the held state gives the next stage (review AA4)."""
    executable = shutil.which(sta)
    if executable is None:
        raise SdfCheckError(f"{sta} is not on PATH")
    run_dir = Path(run_dir)
    try:
        setup = setup_environment(chain, libraries, netlist, run_dir, held=held)
    except ChainStaError as error:
        raise SdfCheckError(str(error)) from None
    run_dir.mkdir(parents=True, exist_ok=True)
    environment = dict(
        os.environ,
        **setup,
        SDF_OUTPUT=OUTPUT_PORT,
        SDF_WRITE=str(Path(write).absolute()) if write else "",
        SDF_READ=str(Path(read).absolute()) if read else "",
    )
    mode = "written" if write else "read"
    log = run_dir / f"sta_{'write' if write else 'read'}.log"
    command = [executable, "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=run_dir,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SdfCheckError(f"sta did not finish in {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise SdfCheckError(f"sta exited with status {result.returncode}: {(result.stdout + result.stderr).strip()[-600:]}")
    return parse_timing(result.stdout, mode)


# the design that the fold needs, from the chain and its libraries

def library_arcs(path):
    """cell -> {(related pin, pin, sdf_cond or None): timing_sense} of a written library"""
    try:
        group = parse(read_text(path), str(path))
    except LibertyError as error:
        raise SdfCheckError(str(error)) from None
    arcs = {}
    for cell in group.find_all("cell"):
        found = arcs.setdefault(cell.name, {})
        for pin in cell.find_all("pin"):
            for timing in pin.find_all("timing"):
                related = timing.attributes.get("related_pin")
                sense = timing.attributes.get("timing_sense")
                if related is None or sense is None:
                    raise SdfCheckError(f"{path}: {cell.name} pin {pin.name} has a timing group without "
                                        f"related_pin or timing_sense")
                condition = timing.attributes.get("sdf_cond")
                if ("when" in timing.attributes) != (condition is not None):
                    raise SdfCheckError(f"{path}: {cell.name} {related} to {pin.name} has a when without sdf_cond "
                                        f"or the reverse")
                key = (related, pin.name, " ".join(condition.split()) if condition else None)
                if key in found and found[key] != sense:
                    raise SdfCheckError(f"{path}: {cell.name} {related} to {pin.name} has two senses")
                found[key] = sense
    return arcs


def chain_design(chain, libraries, loop_out=False, paths=None):
    """the design that the fold works on; paths are the Liberty files that OpenSTA read, by library, whose
    cells carry the netlist's names, and without them the written libraries"""
    arcs = {}
    instances = {}
    for stage in chain.instances():
        library = chain_library(chain, libraries, stage.library)
        if library.ref not in arcs:
            arcs[library.ref] = library_arcs(paths[library.ref] if paths else library.path)
        cell = chain.model_name(stage) if paths else stage.cell
        if cell not in arcs[library.ref]:
            raise SdfCheckError(f"{chain.name} {stage.instance}: {library.name} has no cell {cell}")
        instances[stage.instance] = Instance(stage.instance, chain.model_name(stage), arcs[library.ref][cell],
                                             dict(stage.ties))
    return Design(chain.name, instances, frozenset({INPUT_PORT}), frozenset({OUTPUT_PORT}),
                  OUTPUT_PORT if loop_out else None)


# the project's net delays

@dataclass
class NetTerm:
    net: str
    driver: str
    load: str
    edge: str
    written: tuple        # OpenSTA's INTERCONNECT, min typ max, seconds
    opensta: tuple        # OpenSTA's threshold term at the min and max slew, and their mean
    project: tuple        # the project's term, the same way

    @property
    def value(self):
        return tuple(written - opensta + project for written, opensta, project
                     in zip(self.written, self.opensta, self.project))


def _terms(driver_header, load_header, edge, load_slews_s, same_library, linear_shares=(None, None), with_project=True):
    """the project's and OpenSTA's terms at the min and max slew at the load pin, which a wire slows; without
    with_project the project's are OpenSTA's"""
    project, opensta = [], []
    cross = crossing(driver_header, load_header, edge)
    for slew, share in zip(load_slews_s, linear_shares):
        at_sta = driver_view(cross, slew / load_header.time_scale)
        opensta.append(0.0 if same_library else opensta_term(cross, at_sta))
        project.append(extend(cross, at_sta, share).term_s if with_project else opensta[-1])
    # min, typ, max: write_sdf's typ is the mean of min and max
    return (project[0], (project[0] + project[1]) / 2, project[1]), (opensta[0], (opensta[0] + opensta[1]) / 2, opensta[1])


def chain_nets(chain, loop_out=False):
    """(net, driver stage, driver pin, load library, load pin) of every net driven by a stage

    The load cell's net to port out is one of them when it carries a wire, and so is a broken ring's
    loop_out, which takes the trip points of the stage that it feeds in the closed ring."""
    found = []
    for net, driver, load in chain.nets():
        if driver is None:
            continue
        driver_stage, load_stage = chain.stages[driver], chain.stages[load]
        found.append((net, driver_stage, f"{driver_stage.instance}/{driver_stage.output}", load_stage.library,
                      f"{load_stage.instance}/{load_stage.input}"))
    if loop_out or chain.load.wire is not None:
        found.append((OUTPUT_PORT, chain.load, f"{chain.load.instance}/{chain.load.output}", chain.stages[0].library,
                      OUTPUT_PORT))
    return found


def net_terms(chain, libraries, timing, written_tree, rounding_s, build, loop_out=False):
    """NetTerm of every net driven by a stage and edge, from OpenSTA's slews at the load pin (review W6)"""
    terms = []
    for start in EDGES:
        for net, driver_stage, driver_pin, load_library, load_pin in chain_nets(chain, loop_out):
            point = timing.point(start, driver_pin)
            load_point = timing.point(start, load_pin)
            driver_header = chain_library(chain, libraries, driver_stage.library).header()
            load_header = chain_library(chain, libraries, load_library).header()
            try:
                wire = chain.stage_wire(driver_stage)
            except ChainError as error:
                raise SdfCheckError(str(error)) from None
            # OpenSTA takes a port's trip points from the library read first
            same = driver_stage.library == (chain.libraries[0] if load_pin == OUTPUT_PORT else load_library)
            # port out feeds no cell, so its net keeps the wire delay alone and takes no term (review S3)
            port = load_pin == OUTPUT_PORT and not loop_out
            shares = (None, None)
            cross = crossing(driver_header, load_header, point.edge)
            if not port and needs_share(cross):
                input_point = timing.point(start, f"{driver_stage.instance}/{driver_stage.input}")
                try:
                    shares = tuple(linear_share(chain, libraries, build, chain.stages.index(driver_stage), cross, slew)
                                   for slew in (input_point.slew_min_s, input_point.slew_max_s))
                except ChainError as error:
                    raise SdfCheckError(str(error)) from None
            project, opensta = _terms(driver_header, load_header, point.edge,
                                      (load_point.slew_min_s, load_point.slew_max_s), same, shares, not port)
            if port and any(opensta):
                raise SdfCheckError(f"{chain.name} net {net} {point.edge}: OpenSTA gives port {OUTPUT_PORT} a "
                                    f"threshold term of {opensta[2] * 1e12:+.4f} ps")

            # an extra load sits on the same unwired net as the load pin, so it takes the same terms
            extra = chain.loads(chain.stages.index(driver_stage)) if load_pin != OUTPUT_PORT else ()
            for pin in [load_pin] + [f"{load.instance}/{load.input}" for load in extra]:
                written = tuple(float(value) * 1e-9 for value in
                                interconnect_value(written_tree, driver_pin, pin, point.edge).values)

                # what OpenSTA wrote beyond its threshold term is wire delay: none on a lumped net, never negative
                resistive = wire is not None and wire.resistance_ohm > 0.0
                for element, written_s, opensta_s in zip(ELEMENTS, written, opensta):
                    wire_s = written_s - opensta_s
                    if (not resistive and abs(wire_s) > rounding_s) or wire_s < -rounding_s:
                        raise SdfCheckError(
                            f"{chain.name} net {net} {point.edge} {element}: write_sdf gave {written_s * 1e12:.4f} ps at "
                            f"{pin} where OpenSTA's threshold term is {opensta_s * 1e12:.4f} ps, a wire delay of "
                            f"{wire_s * 1e12:+.4f} ps on a {'resistive' if resistive else 'lumped'} net"
                        )
                terms.append(NetTerm(net, driver_pin, pin, point.edge, written, opensta, project))
    return terms


def project_path(chain, timing, terms, start, loop_out=False, delay="max"):
    """OpenSTA's Liberty total to port out less its net terms plus the project's, on the max or min path"""
    total = timing.point(start, OUTPUT_PORT, delay).arrival_s
    port = timing.point(start, f"{chain.stages[0].instance}/{chain.stages[0].input}", delay).arrival_s
    if port != timing.point(start, INPUT_PORT, delay).arrival_s:
        raise SdfCheckError(f"{chain.name}: OpenSTA gives the input port's net a term on the {delay} {start} path")
    last = f"{chain.load.instance}/{chain.load.output}"
    wired = any(load_pin == OUTPUT_PORT for *_, load_pin in chain_nets(chain, loop_out))
    if not wired and timing.point(start, OUTPUT_PORT, delay).arrival_s != timing.point(start, last, delay).arrival_s:
        raise SdfCheckError(f"{chain.name}: OpenSTA gives the output port's net a term on the {delay} {start} path")
    element = ELEMENTS.index(delay)
    for net, _, driver_pin, _, load_pin in chain_nets(chain, loop_out):
        edge = timing.point(start, driver_pin, delay).edge
        found = [term for term in terms if term.net == net and term.edge == edge and term.load == load_pin]
        if len(found) != 1:
            raise SdfCheckError(f"{chain.name}: no project term of net {net} {edge}")
        total += found[0].project[element] - found[0].opensta[element]
    return total


def path_pins(chain):
    pins = [INPUT_PORT]
    for stage in chain.stages:
        pins += [f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"]
    return pins + [OUTPUT_PORT]


def path_sums(chain, tree, timing, start, design=None, project=None):
    """(min, typ, max) sums in ns of the SDF values on a path, and their count

    Without a design: the folded SDF as Icarus reads it, every INTERCONNECT and the unconditional or
    edge-split IOPATH of each stage. With one: OpenSTA's own SDF, the IOPATH of the state that the ties
    select and the project's values (ns triples per net and edge) on the nets between stages."""
    pins = path_pins(chain)
    edges = {point.pin: point.edge for point in timing.paths[("max", start)]}
    entries = instance_entries(design, tree)[1] if design else None
    total = [Decimal(0)] * 3
    count = 0
    for index in range(len(pins) - 1):
        source, target = pins[index], pins[index + 1]
        if index % 2 == 0:
            if project is not None and (source, target) in project:
                values = project[(source, target)][edges[source]]
            else:
                values = interconnect_value(tree, source, target, edges[source]).values
        else:
            instance, pin = source.split("/")
            output = target.split("/")[1]
            if entries is None:
                entry = unconditional(tree, instance, pin, output, edges[source])
            else:
                found = [entry for entry in entries[instance] if (entry.source, entry.output) == (pin, output)]
                held = [entry for entry in found if entry.decided is True]
                plain = [entry for entry in found if entry.condition is None]
                if len(held) > 1 or (not held and len(plain) != 1):
                    raise SdfCheckError(f"{chain.name} {instance}: no single IOPATH {pin} to {output} for its state")
                entry = (held or plain)[0]
            values = entry.triples(f"{chain.name} {instance}")[EDGES.index(edges[target])].values
        total = [sum_value + value for sum_value, value in zip(total, values)]
        count += 1
    return tuple(total), count


# Icarus

def chain_models(chain, libraries, models_dir, out_path):
    """one module per cell of the chain, from the model file of the library of its first stage"""
    modules = {}
    for stage in chain.stages:
        name = chain.model_name(stage)
        if name in modules:
            continue
        library = chain_library(chain, libraries, stage.library)
        path = Path(models_dir) / f"{library.name}.v"
        if not path.is_file():
            raise SdfCheckError(f"no Verilog models {path} (make models)")
        text = path.read_text()
        found = [match.group(0) for match in _MODULE.finditer(text) if match.group(1) == stage.cell]
        if len(found) != 1:
            raise SdfCheckError(f"{path} holds {len(found)} modules {stage.cell}")
        timescale = [line for line in text.splitlines() if line.startswith("`timescale")]
        if len(timescale) != 1:
            raise SdfCheckError(f"{path} has no single `timescale line")
        module = re.sub(rf"^module\s+{stage.cell}\b", f"module {name}", found[0])
        modules[name] = timescale[0] + "\n" + module
    Path(out_path).write_text("\n\n".join(modules.values()) + "\n")
    return out_path


# the check

READ_COLUMNS = ("chain", "start", "liberty_max_ps", "read_sdf_max_ps", "liberty_min_ps", "read_sdf_min_ps",
                "icarus_max_ps", "icarus_min_ps", "icarus_typ_ps", "sdf_typ_sum_ps", "icarus_plain_ps", "folds",
                "largest_fold_ps", "passes")


@dataclass
class ChainResult:
    chain: str
    start: str
    liberty_s: dict       # max and min: the project's path figure
    read_sdf_s: dict      # max and min: OpenSTA's arrival after read_sdf
    rounding_s: float
    written_ns: tuple     # min, typ and max sums of OpenSTA's SDF with the project's nets
    folded_ns: tuple      # the same sums of the folded SDF, as Icarus reads it
    icarus_s: dict        # min, typ and max runs of Icarus with the folded SDF
    icarus_plain_s: float
    resolution_s: float
    folds: int
    largest_fold_s: float
    failures: list = field(default_factory=list)


def compare(result):
    """read_sdf and Icarus against the project's path figures, and the fold against the unfolded sums"""
    where = f"chain {result.chain}, {result.start} at in"
    for delay in ("max", "min"):
        difference = result.read_sdf_s[delay] - result.liberty_s[delay]
        if not abs(difference) <= result.rounding_s:
            result.failures.append(
                f"{where}: OpenSTA after read_sdf {result.read_sdf_s[delay] * 1e12:.4f} ps, the Liberty {delay} path "
                f"{result.liberty_s[delay] * 1e12:.4f} ps, {difference * 1e12:+.4f} ps "
                f"(allowed {result.rounding_s * 1e12:.4f} ps)"
            )
        difference = result.icarus_s[delay] - result.liberty_s[delay]
        if not abs(difference) <= result.rounding_s + result.resolution_s:
            result.failures.append(
                f"{where}: Icarus at {delay} {result.icarus_s[delay] * 1e12:.4f} ps, the Liberty {delay} path "
                f"{result.liberty_s[delay] * 1e12:.4f} ps, {difference * 1e12:+.4f} ps "
                f"(allowed {(result.rounding_s + result.resolution_s) * 1e12:.4f} ps)"
            )
    for element, written, folded in zip(ELEMENTS, result.written_ns, result.folded_ns):
        if written != folded:
            result.failures.append(
                f"{where}: the folded SDF sums to {folded} ns at {element}, OpenSTA's SDF with the project's nets "
                f"to {written} ns"
            )
    typ_s = float(result.folded_ns[1]) * 1e-9
    if not abs(result.icarus_s["typ"] - typ_s) <= result.resolution_s:
        result.failures.append(
            f"{where}: Icarus at typ {result.icarus_s['typ'] * 1e12:.4f} ps, the SDF's typ sum {typ_s * 1e12:.4f} ps "
            f"(allowed {result.resolution_s * 1e12:.4f} ps)"
        )
    if not abs(result.icarus_s["typ"] - result.icarus_plain_s) > result.resolution_s:
        result.failures.append(
            f"{where}: Icarus gives {result.icarus_s['typ'] * 1e12:.4f} ps with the SDF and "
            f"{result.icarus_plain_s * 1e12:.4f} ps without, so nothing was annotated"
        )
    return result


def check_chain(chain, libraries, netlist, build, loop_out=False, held=True):
    from .icarus import run_chain
    from .sdf import parse as parse_sdf

    folder = Path(build) / "sdf" / chain.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    written_path = folder / "opensta.sdf"
    timing = run_sta(chain, libraries, netlist, folder, write=written_path, held=held)
    if Path(timing.sdf) != written_path.absolute() or not written_path.is_file():
        raise SdfCheckError(f"write_sdf wrote no {written_path}")
    text = written_path.read_text()
    written = parse_sdf(text)
    rounding_entry_s = 0.5 * 10.0 ** -timing.digits * timing.time_scale

    # the project's nets, and the fold
    terms = net_terms(chain, libraries, timing, written, 2 * rounding_entry_s, build, loop_out)
    values = {}
    for term in terms:
        values.setdefault((term.driver, term.load), {})[term.edge] = term.value
    read = dict(zip(chain.libraries, liberty_paths(chain, libraries, folder / "liberty", held)))
    design = chain_design(chain, libraries, loop_out, read)
    folded = fold(text, design, values)
    sdf_path = folder / f"{chain.name}.sdf"
    sdf_path.write_text(folded.text())
    write_records(folded.records, folder / f"{chain.name}.folds.csv")

    reread = run_sta(chain, libraries, netlist, folder, read=sdf_path, held=held)
    models = chain_models(chain, libraries, Path(build) / "verilog", folder / "models.v")
    icarus = {element: run_chain(netlist, chain.name, [models], sdf=sdf_path, element=element,
                                 run_dir=folder / f"icarus_{element}") for element in ELEMENTS}
    plain = run_chain(netlist, chain.name, [models], sdf=None, run_dir=folder / "icarus_plain")

    results = []
    folds = folded.folds
    largest = max((-float(record.amount) * 1e-9 for record in folds), default=0.0)
    precision = 10.0 ** -timing.digits * timing.time_scale
    for start in EDGES:
        liberty = {delay: project_path(chain, timing, terms, start, loop_out, delay) for delay in ("max", "min")}
        folded_ns, count = path_sums(chain, folded.tree, timing, start)
        written_ns, _ = path_sums(chain, written, timing, start, design, folded.nets)
        for element in ELEMENTS:
            out_edge = _icarus_edge(icarus[element], start)[0]
            if out_edge != timing.point(start, OUTPUT_PORT).edge:
                raise SdfCheckError(f"{chain.name}: out is {out_edge} in Icarus at {element} and "
                                    f"{timing.point(start, OUTPUT_PORT).edge} in OpenSTA on the {start} path")

        # each SDF value is rounded to its last digit, and OpenSTA keeps arrivals in single precision
        rounding = count * rounding_entry_s + 4 * float_ulp(liberty["max"])
        results.append(compare(ChainResult(
            chain.name, start, liberty,
            {delay: reread.point(start, OUTPUT_PORT, delay).arrival_s for delay in ("max", "min")},
            rounding, written_ns, folded_ns,
            {element: _icarus_edge(icarus[element], start)[1] * 1e-9 for element in ELEMENTS},
            _icarus_edge(plain, start)[1] * 1e-9, precision, len(folds), largest,
        )))
    return results, folded


def _icarus_edge(result, start):
    if start not in result:
        raise SdfCheckError(f"Icarus gave no {start} start edge")
    return result[start].edge, result[start].delay


def write_results(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(READ_COLUMNS)
        for result in results:
            writer.writerow([
                result.chain, result.start,
                *[f"{value * 1e12:.4f}" for value in (
                    result.liberty_s["max"], result.read_sdf_s["max"], result.liberty_s["min"], result.read_sdf_s["min"],
                    result.icarus_s["max"], result.icarus_s["min"], result.icarus_s["typ"],
                    float(result.folded_ns[1]) * 1e-9, result.icarus_plain_s)],
                result.folds, f"{result.largest_fold_s * 1e12:.4f}", not result.failures,
            ])


def print_results(results, out=sys.stdout):
    print(f"{'chain':<20} {'start':<5} {'Liberty max':>11} {'read_sdf':>10} {'Icarus':>10} {'Liberty min':>11} "
          f"{'read_sdf':>10} {'Icarus':>10} {'Icarus typ':>10} {'plain':>9} {'folds':>5} {'largest':>9}  (ps)", file=out)
    for result in results:
        print(f"{result.chain:<20} {result.start:<5} {result.liberty_s['max'] * 1e12:>11.3f} "
              f"{result.read_sdf_s['max'] * 1e12:>10.3f} {result.icarus_s['max'] * 1e12:>10.3f} "
              f"{result.liberty_s['min'] * 1e12:>11.3f} {result.read_sdf_s['min'] * 1e12:>10.3f} "
              f"{result.icarus_s['min'] * 1e12:>10.3f} {result.icarus_s['typ'] * 1e12:>10.3f} "
              f"{result.icarus_plain_s * 1e12:>9.3f} {result.folds:>5} {result.largest_fold_s * 1e12:>9.3f}"
              f"{'' if not result.failures else '  FAILS'}", file=out)


def main(argv=None):
    from ..paths.chain import library, load_chains, verilog
    from .icarus import IcarusError

    parser = argparse.ArgumentParser(prog="python3 -m buoytrip sdf")
    parser.add_argument("--spec", nargs="+", default=["rings/chains.toml"])
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    # every specification is read before OpenSTA runs on the first chain
    specs = []
    for spec in map(Path, arguments.spec):
        try:
            specs.append((spec, load_chains(spec)))
        except ChainError as error:
            print(f"sdf FAILS: {error}")
            return 1
    input_folder(arguments.build, "--build")

    results, errors, chains = [], [], 0
    for spec, found in specs:
        for chain in found:
            chains += 1
            netlist = spec.parent / f"{chain.name}.v"
            try:
                if not netlist.is_file() or netlist.read_text() != verilog(chain, spec.as_posix()):
                    raise ChainError(f"{netlist} is not the netlist that {spec} gives")
                libraries = {ref: library(ref, arguments.build) for ref in chain.libraries}
                found_results, _ = check_chain(chain, libraries, netlist, arguments.build)
                results += found_results
            except (ChainError, ChainStaError, SdfError, SdfCheckError, ExtensionError, IcarusError) as error:
                errors.append(f"chain {chain.name}: {error}")
    if results:
        print_results(results)
        (Path(arguments.build) / "sdf").mkdir(parents=True, exist_ok=True)
        write_results(results, Path(arguments.build) / "sdf" / "paths.csv")
    failures = errors + [line for result in results for line in result.failures]
    for line in failures:
        print(f"FAILS: {line}")
    if failures or not results:
        return 1
    print(f"sdf: {len(results)} paths of {chains} chains read back by OpenSTA and run in Icarus as the SDF gives")
    return 0


if __name__ == "__main__":
    sys.exit(main())
