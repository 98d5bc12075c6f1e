"""Mixed chains against ngspice: the project's path figure and each net's extension."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..kits import BuoytripError, input_file, input_folder, pending_keys
from .chain import INPUT_PORT, OUTPUT_PORT, ChainError, linear_share
from .extension import EDGES, ExtensionError, crossing, driver_view, extend

# the specification's bound on whole timed paths
PATH_LIMIT_PCT = 10.0

# the write_path_spice deck and the chain deck are two simulations of one path
SAME_PATH_PCT = 1.0

# OpenSTA keeps times in single precision and prints them to 1e-6 ps
SAME_TERM_S = 0.01e-12
SAME_SLEW_REL = 1e-4

# OpenSTA's wire delay against ngspice's, so that a factor of 2 in the resistance or capacitance between
# the SPEF and the deck shows; the largest measured differences are 16 % across 1 mm and 26 % of 0.48 ps across
# 50 um, both after the sg13g2 variant (review AB2)
SAME_WIRE_REL = 0.35
SAME_WIRE_S = 0.1e-12


class ChainCheckError(BuoytripError):
    pass


@dataclass(frozen=True)
class Net:
    """one net of a chain on one start edge, with what OpenSTA and ngspice give for it"""

    name: str
    driver: str            # driving pin, or the port
    load: str              # load pin
    edge: str              # edge of the net
    driver_header: object
    load_header: object
    sta_driver_slew_s: float
    sta_load_slew_s: float     # at the load pin, between the load's slew thresholds
    sta_delay_s: float         # OpenSTA's net delay: its wire delay and its threshold term
    spice_delay_s: float       # driver pin at the driver's trip point to load pin at the load's
    spice_wire_s: float        # driver pin to load pin, both at the driver's trip point
    spice_driver_slew_s: float
    spice_far_slew_s: float    # at the load pin, between the driver's slew thresholds
    same_library: bool = False
    resistance_ohm: float = 0.0
    linear_share: float = None    # the driver's 20-80 % share of its edge, where the extension needs it

    @property
    def spice_term_s(self):
        return self.spice_delay_s - self.spice_wire_s


@dataclass
class NetResult:
    net: Net
    sta_slew_s: float      # OpenSTA's slew at the load pin between the driver's slew thresholds
    project_s: float       # the extension at that slew, which the path figure carries
    opensta_term_s: float  # OpenSTA's threshold term at that slew (thresholdAdjust), zero in one library
    omitted_s: float       # OpenSTA's term less the project's: (1 - derate) x the edge's share x S
    load_slew_s: float     # the extension's slew at the load, from OpenSTA's driver slew
    spice_term_s: float    # the extension at ngspice's own slew at the load pin
    spice_opensta_s: float # OpenSTA's form of the term at that slew
    failures: list = field(default_factory=list)

    @property
    def opensta_s(self):
        return self.net.sta_delay_s

    @property
    def wire_s(self):
        """OpenSTA's wire delay: its net delay less its threshold term"""
        return self.net.sta_delay_s - self.opensta_term_s

    @property
    def extension_error_s(self):
        return self.spice_term_s - self.net.spice_term_s

    @property
    def opensta_error_s(self):
        return self.spice_opensta_s - self.net.spice_term_s


@dataclass
class PathResult:
    chain: str
    start: str
    sta_arrival_s: float
    predicted_s: float
    spice_s: float
    nets: list
    failures: list = field(default_factory=list)
    misses: list = field(default_factory=list)     # the bound on whole timed paths, missed
    apart: list = field(default_factory=list)      # the two decks of the path more than SAME_PATH_PCT apart
    path_spice_s: float = math.nan     # the write_path_spice deck of the same path
    unheld_s: float = math.nan         # the prediction with held cells read from their own library

    @property
    def error_pct(self):
        return (self.predicted_s - self.spice_s) / abs(self.spice_s) * 100.0

    @property
    def path_spice_error_pct(self):
        return (self.predicted_s - self.path_spice_s) / abs(self.path_spice_s) * 100.0

    def check_path_spice(self, path_spice_s, limit_pct=PATH_LIMIT_PCT):
        self.path_spice_s = _finite(path_spice_s, f"chain {self.chain}, {self.start} at in: write_path_spice delay")
        if not self.path_spice_s > 0.0:
            raise ChainCheckError(f"chain {self.chain}, {self.start} at in: write_path_spice delay {path_spice_s!r} "
                                  f"is not positive")
        between = (self.path_spice_s - self.spice_s) / abs(self.spice_s) * 100.0
        if not abs(between) <= SAME_PATH_PCT:
            self.apart.append(
                f"chain {self.chain}, {self.start} at in: the write_path_spice deck gives {self.path_spice_s * 1e12:.2f} ps "
                f"and the chain deck {self.spice_s * 1e12:.2f} ps, {between:+.2f} % apart (allowed {SAME_PATH_PCT:g} %)"
            )
        if not abs(self.path_spice_error_pct) <= limit_pct:
            self.misses.append(
                f"chain {self.chain}, {self.start} at in: predicted {self.predicted_s * 1e12:.2f} ps against "
                f"write_path_spice {self.path_spice_s * 1e12:.2f} ps, {self.path_spice_error_pct:+.2f} % "
                f"(allowed {limit_pct:g} %)"
            )

    @property
    def passes(self):
        return not self.failures and not self.misses and not self.apart and not any(net.failures for net in self.nets)

    @property
    def key(self):
        return f"{self.chain}/{self.start}"


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChainCheckError(f"{what} is not a number: {value!r}")
    return float(value)


def _sign(value):
    return (value > 0.0) - (value < 0.0)


def check_net(net, context=""):
    where = f"{context}net {net.name} ({net.driver} to {net.load}, {net.edge})"
    for name in ("sta_driver_slew_s", "sta_load_slew_s", "sta_delay_s", "spice_delay_s", "spice_wire_s",
                 "spice_driver_slew_s", "spice_far_slew_s", "resistance_ohm"):
        _finite(getattr(net, name), f"{where}: {name}")
    if net.resistance_ohm < 0.0:
        raise ChainCheckError(f"{where}: the wire resistance is negative")
    scale = net.driver_header.time_scale
    cross = crossing(net.driver_header, net.load_header, net.edge)

    # on a resistive net OpenSTA takes its term from the slew at the load pin (review W6)
    sta_slew = driver_view(cross, net.sta_load_slew_s / net.load_header.time_scale)
    at_sta = extend(cross, sta_slew, net.linear_share)
    at_driver = extend(cross, net.sta_driver_slew_s / scale, net.linear_share)
    at_spice = extend(cross, net.spice_far_slew_s / scale, net.linear_share)

    # OpenSTA adds no term between two cells of one library
    if net.same_library:
        opensta_at_sta, opensta_at_spice = 0.0, 0.0
    else:
        opensta_at_sta, opensta_at_spice = at_sta.opensta_term_s, at_spice.opensta_term_s
    result = NetResult(
        net=net,
        sta_slew_s=sta_slew * scale,
        project_s=at_sta.term_s,
        opensta_term_s=opensta_at_sta,
        omitted_s=opensta_at_sta - at_sta.term_s,
        load_slew_s=at_driver.load_slew * net.load_header.time_scale,
        spice_term_s=at_spice.term_s,
        spice_opensta_s=opensta_at_spice,
    )

    if net.resistance_ohm == 0.0:
        # review T1: OpenSTA's net delay is its term alone, and differs from the project's by the derate's share
        if abs(result.wire_s) > SAME_TERM_S:
            result.failures.append(
                f"{where}: OpenSTA's term {net.sta_delay_s * 1e12:.4f} ps less the project's {result.project_s * 1e12:.4f} ps "
                f"is not {result.omitted_s * 1e12:.4f} ps, (1 - derate) x the edge's share x S"
            )
        if abs(net.sta_load_slew_s - result.load_slew_s) > SAME_SLEW_REL * abs(result.load_slew_s):
            result.failures.append(
                f"{where}: OpenSTA's slew at the load {net.sta_load_slew_s * 1e12:.4f} ps is not the extension's "
                f"{result.load_slew_s * 1e12:.4f} ps"
            )
    else:
        # a wire delays and slows the edge, never the reverse
        if result.wire_s < -SAME_TERM_S:
            result.failures.append(f"{where}: OpenSTA's wire delay is {result.wire_s * 1e12:+.4f} ps, its net delay "
                                   f"{net.sta_delay_s * 1e12:+.4f} ps less its threshold term "
                                   f"{result.opensta_term_s * 1e12:+.4f} ps")
        if net.sta_load_slew_s < result.load_slew_s * (1.0 - SAME_SLEW_REL):
            result.failures.append(
                f"{where}: OpenSTA's slew at the load {net.sta_load_slew_s * 1e12:.4f} ps is faster than the "
                f"driver's {result.load_slew_s * 1e12:.4f} ps in the load's thresholds, across a wire"
            )
        if abs(result.wire_s - net.spice_wire_s) > SAME_WIRE_REL * abs(net.spice_wire_s) + SAME_WIRE_S:
            result.failures.append(
                f"{where}: OpenSTA's wire delay {result.wire_s * 1e12:.4f} ps and ngspice's {net.spice_wire_s * 1e12:.4f} ps "
                f"differ by more than {SAME_WIRE_REL * 100:g} % and {SAME_WIRE_S * 1e12:g} ps"
            )

    # the driver's derate must bring the term nearer to ngspice than OpenSTA's form of it
    if result.spice_term_s != result.spice_opensta_s and not abs(result.extension_error_s) < abs(result.opensta_error_s):
        result.failures.append(
            f"{where}: the extension misses ngspice by {result.extension_error_s * 1e12:+.3f} ps and OpenSTA's form of it "
            f"by {result.opensta_error_s * 1e12:+.3f} ps, so the derate does not bring it nearer"
        )

    # a nonzero term must be found in ngspice with its sign
    if _sign(result.spice_term_s) != _sign(net.spice_term_s):
        result.failures.append(
            f"{where}: the extension gives {result.spice_term_s * 1e12:+.3f} ps at ngspice's slew, and ngspice "
            f"{net.spice_term_s * 1e12:+.3f} ps, of another sign"
        )
    return result


def check_path(chain, start, sta_arrival_s, spice_s, nets, limit_pct=PATH_LIMIT_PCT):
    """the project's path figure, OpenSTA's Liberty total less its net terms plus the project's, against ngspice"""
    where = f"chain {chain}, {start} at in"
    sta_arrival_s = _finite(sta_arrival_s, f"{where}: OpenSTA arrival")
    spice_s = _finite(spice_s, f"{where}: ngspice delay")
    if not spice_s > 0.0:
        raise ChainCheckError(f"{where}: ngspice delay {spice_s!r} is not positive")
    if not nets:
        raise ChainCheckError(f"{where}: no nets")
    results = [check_net(net, f"{where}: ") for net in nets]
    predicted = sta_arrival_s - sum(net.opensta_term_s for net in results) + sum(net.project_s for net in results)
    path = PathResult(chain, start, sta_arrival_s, predicted, spice_s, results)
    if not abs(path.error_pct) <= limit_pct:
        path.misses.append(
            f"{where}: predicted {predicted * 1e12:.2f} ps against ngspice {spice_s * 1e12:.2f} ps, "
            f"{path.error_pct:+.2f} % (allowed {limit_pct:g} %)"
        )
    return path


PATH_COLUMNS = ("chain", "start", "opensta_arrival_ps", "predicted_ps", "ngspice_ps", "error_pct", "path_spice_ps",
                "path_spice_error_pct", "predicted_without_copy_ps", "passes")
NET_COLUMNS = (
    "chain", "start", "net", "driver", "load", "edge", "opensta_driver_slew_ps", "opensta_load_slew_ps",
    "project_term_ps", "opensta_term_ps", "omitted_ps", "opensta_wire_ps", "ngspice_driver_slew_ps",
    "ngspice_load_slew_ps", "extension_at_ngspice_slew_ps", "opensta_form_at_ngspice_slew_ps", "ngspice_term_ps",
    "ngspice_wire_ps", "extension_error_ps", "opensta_form_error_ps", "passes",
)


def _ps(seconds):
    # a difference that rounds to zero is written as 0.0000, not -0.0000
    return f"{round(seconds * 1e12, 4) + 0.0:.4f}"


def write_reports(paths, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "paths.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PATH_COLUMNS)
        for path in paths:
            writer.writerow([
                path.chain, path.start, f"{path.sta_arrival_s * 1e12:.4f}", f"{path.predicted_s * 1e12:.4f}",
                f"{path.spice_s * 1e12:.4f}", f"{path.error_pct:.3f}", f"{path.path_spice_s * 1e12:.4f}",
                f"{path.path_spice_error_pct:.3f}", f"{path.unheld_s * 1e12:.4f}", path.passes,
            ])
    with open(folder / "nets.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(NET_COLUMNS)
        for path in paths:
            for result in path.nets:
                net = result.net
                writer.writerow([
                    path.chain, path.start, net.name, net.driver, net.load, net.edge,
                    *(_ps(value) for value in (
                        net.sta_driver_slew_s, result.sta_slew_s, result.project_s, result.opensta_term_s,
                        result.omitted_s, result.wire_s, net.spice_driver_slew_s, net.spice_far_slew_s,
                        result.spice_term_s, result.spice_opensta_s, net.spice_term_s, net.spice_wire_s,
                        result.extension_error_s, result.opensta_error_s)),
                    not result.failures,
                ])


def pending_prefix(extracted):
    return "spec:chains_extracted:" if extracted else "spec:chains:"


def listed_findings(paths, keys, names, prefix):
    """(listed misses, failures): a path past the bound must stand in signoff/pending as PREFIX CHAIN/START,
    and one whose two decks lie apart as PREFIX decks:CHAIN/START; a row must name a path of the
    specification that still misses"""
    listed, failures = [], []
    for path in paths:
        for kind, lines in (("", path.misses), ("decks:", path.apart)):
            key = f"{prefix}{kind}{path.key}"
            if lines and key in keys:
                listed += [f"{line} (listed as {key})" for line in lines]
            elif lines:
                failures += [f"{line}, and {key} is not listed" for line in lines]
            elif key in keys:
                failures.append(f"chain {path.chain}, {path.start} at in: {key} still stands, but nothing misses there")
    for key in sorted(keys):
        if not key.startswith(prefix):
            continue
        name = key[len(prefix):]
        chain, _, start = name.removeprefix("decks:").partition("/")
        if chain not in names or start not in EDGES:
            failures.append(f"{key} names no chain path of the specification")
    return listed, failures


def port_failures(chain, timing, start):
    """the port takes the trip points of the library read first, which its stage shares, so its net has no term"""
    delay = timing.net_delay(start, chain.input_net(0))
    if delay != 0.0:
        return [f"chain {chain.name}, {start} at in: OpenSTA gives the port net a term of {delay * 1e12:+.4f} ps"]
    return []


def chain_paths(chain, libraries, timing, run, build):
    """PathResult of each start edge from OpenSTA's timing and ngspice's run of one chain"""
    paths = []
    for start in EDGES:
        measured = run.start(start)
        nets, failures = [], port_failures(chain, timing, start)
        for net, driver, load in chain.nets():
            if driver is None:
                continue
            driver_library = libraries[chain.stages[driver].library]
            wire = chain.stage_wire(chain.stages[driver])
            load_library = libraries[chain.stages[load].library]
            driver_header, load_header = driver_library.header(), load_library.header()
            edge = timing.net_edge(start, net)
            spice = measured.net(net)
            driver_stage = chain.stages[driver]
            share = linear_share(chain, libraries, build, driver, crossing(driver_header, load_header, edge),
                                 timing.point(start, f"{driver_stage.instance}/{driver_stage.input}").slew_s)
            if spice.edge != edge:
                failures.append(f"chain {chain.name}, {start} at in: net {net} is {edge} in OpenSTA, {spice.edge} in ngspice")
            nets.append(Net(
                name=net,
                driver=timing.driver_pin(net),
                load=timing.load_pin(net),
                edge=edge,
                driver_header=driver_header,
                load_header=load_header,
                sta_driver_slew_s=timing.driver_slew(start, net),
                sta_load_slew_s=timing.load_slew(start, net),
                sta_delay_s=timing.net_delay(start, net),
                spice_delay_s=spice.delay_s,
                spice_wire_s=spice.wire_s,
                spice_driver_slew_s=spice.driver_slew * driver_header.time_scale,
                spice_far_slew_s=spice.far_slew * driver_header.time_scale,
                same_library=chain.stages[driver].library == chain.stages[load].library,
                resistance_ohm=wire.resistance_ohm if wire is not None else 0.0,
                linear_share=share,
            ))
        path = check_path(chain.name, start, timing.load_arrival(start), measured.chain_delay_s, nets)
        path.failures[:0] = failures
        paths.append(path)
    return paths


def design_parasitics(design):
    """{net: (ohms, farads)} of a chain's or ring's SPEF, which its exported decks must carry"""
    try:
        return design.wire_totals()
    except ChainError as error:
        raise ChainCheckError(str(error)) from None


def chain_path_spec(chain, environment, timing, start, folder):
    """the PathSpec of one chain path: port in at the first library's input trip point to the load pin at its own"""
    from .path_spice import Crossing, PathSpec, ramp_for, step_for

    vdd = environment.vdd
    first = environment.headers[chain.libraries[0]]
    load = environment.headers[chain.load.library]
    end_edge = timing.point(start, chain.load_pin).edge
    crossings = (
        Crossing("start", INPUT_PORT, start, vdd * getattr(first, f"input_threshold_pct_{start}") / 100.0),
        Crossing("end", chain.load_pin, end_edge, vdd * getattr(load, f"input_threshold_pct_{end_edge}") / 100.0),
    )
    ties = {stage.instance: dict(stage.ties) for stage in chain.instances()}
    pin_loads = ((OUTPUT_PORT, chain.out_load_ff * 1e-15),) if chain.out_load_ff > 0.0 else ()
    by_instance = {stage.instance: environment.headers[stage.library] for stage in chain.stages}
    step = step_for(timing.paths[start], lambda pin: by_instance.get(pin.split("/")[0], first), timing.time_scale)
    names = {chain.model_name(stage): stage.cell for stage in chain.stages}
    ramp = ramp_for(timing.paths[start][0], first)
    return PathSpec(f"{chain.name}_{start}", environment, names, ties, (), (), crossings, step, Path(folder) / start,
                    ramp, pin_loads=pin_loads, parasitics=design_parasitics(chain))


def path_spice(chain, libraries, timing, netlist, run_dir, build, cache):
    """({start edge: delay}, ngspice CPU seconds) of the chain's path exported by write_path_spice"""
    from .chain_spice import Environment
    from .chain_sta import setup_environment
    from .path_spice import export, simulate, stub_text

    environment = Environment(f"chain {chain.name}", chain.libraries, libraries,
                              [(stage.library, stage.cell) for stage in chain.stages], build)
    variables = setup_environment(chain, libraries, netlist, Path(run_dir) / "paths", held=True)
    variables["CHAIN_LOAD_PIN"] = chain.load_pin
    names = {chain.model_name(stage): stage.cell for stage in chain.stages}
    exported = export(variables, netlist, stub_text(environment, names), Path(run_dir) / "paths", environment.rails)
    delays, cpu = {}, 0.0
    for start in EDGES:
        spec = chain_path_spec(chain, environment, timing, start, Path(run_dir) / "paths")
        times, seconds, _ = simulate(spec, *exported[start], cache)
        delays[start] = times["end"] - times["start"]
        cpu += seconds
    return delays, cpu


def print_paths(paths, out=sys.stdout):
    print(f"{'chain':<20} {'start':<5} {'OpenSTA ps':>11} {'predicted ps':>13} {'ngspice ps':>11} {'error %':>8} "
          f"{'path deck ps':>13} {'error %':>8} {'no copy ps':>11}", file=out)
    for path in paths:
        print(f"{path.chain:<20} {path.start:<5} {path.sta_arrival_s * 1e12:>11.3f} {path.predicted_s * 1e12:>13.3f} "
              f"{path.spice_s * 1e12:>11.3f} {path.error_pct:>+8.2f} {path.path_spice_s * 1e12:>13.3f} "
              f"{path.path_spice_error_pct:>+8.2f} {path.unheld_s * 1e12:>11.3f}{'' if path.passes else '  FAILS'}", file=out)
    print(file=out)
    print(f"{'chain':<20} {'start':<5} {'net':<4} {'edge':<5} {'S ps':>9} {'project ps':>11} {'OpenSTA ps':>11} "
          f"{'ngspice ps':>11} {'ext. at ngspice S':>18} {'ext. error ps':>14} {'OpenSTA form error ps':>22} "
          f"{'OpenSTA wire ps':>16} {'ngspice wire ps':>16}", file=out)
    for path in paths:
        for result in path.nets:
            net = result.net
            print(f"{path.chain:<20} {path.start:<5} {net.name:<4} {net.edge:<5} {result.sta_slew_s * 1e12:>9.3f} "
                  f"{result.project_s * 1e12:>+11.3f} {result.opensta_term_s * 1e12:>+11.3f} "
                  f"{net.spice_term_s * 1e12:>+11.3f} {result.spice_term_s * 1e12:>+18.3f} "
                  f"{result.extension_error_s * 1e12:>+14.3f} {result.opensta_error_s * 1e12:>+22.3f} "
                  f"{result.wire_s * 1e12:>16.3f} {net.spice_wire_s * 1e12:>16.3f}", file=out)


def main(argv=None):
    from .chain import checked_netlist, library, load_chains, on_extracted, results_folder, verilog, write_netlists
    from .chain_spice import ChainSpiceError, simulate_chain
    from .chain_sta import ChainStaError, time_chain
    from .path_spice import PathSpiceError
    from ..characterize.spice import SpiceError

    parser = argparse.ArgumentParser(prog="python3 -m buoytrip chains")
    parser.add_argument("--spec", default="rings/chains.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cache", default="build/cache")
    parser.add_argument("--verilog", action="store_true", help="write rings/NAME.v from the specification and stop")
    parser.add_argument("--extracted", action="store_true",
                        help="the chains whose cells are extracted, on the extracted libraries and netlists")
    parser.add_argument("--sample", action="store_true", help="with --extracted: those whose cells are in CI's sample")
    parser.add_argument("--pending", default="signoff/pending", help="the list of unmet figures")
    arguments = parser.parse_args(argv)
    if arguments.sample and not arguments.extracted:
        raise SystemExit("chains FAIL: --sample needs --extracted")

    spec = Path(arguments.spec)
    try:
        chains = load_chains(spec)
    except ChainError as error:
        raise SystemExit(f"chains FAIL: {error}") from None
    if arguments.verilog:
        write_netlists(chains, spec, verilog)
        return 0
    input_folder(arguments.build, "--build")
    input_file(arguments.pending, "--pending")
    names = {chain.name for chain in chains}
    if arguments.extracted:
        chains, left = on_extracted(chains, arguments.sample)
        for name, reason in left:
            print(f"chain {name} stays on plain netlists: {reason}")
        if not chains:
            raise SystemExit("chains FAIL: no chain has every cell extracted, so none runs on extracted netlists")
    folder = Path(arguments.build) / ("chains_extracted" if arguments.extracted else "chains")

    paths, errors = [], []
    cpu = {"chain": 0.0, "path": 0.0}
    for chain in chains:
        try:
            netlist = checked_netlist(chain, spec, verilog, "chains")
            libraries = {ref: library(ref, arguments.build, arguments.extracted) for ref in chain.libraries}
            run_dir = results_folder(arguments.build, "chains", libraries) / chain.name
            timing = time_chain(chain, libraries, netlist, run_dir / "sta", held=True)
            run = simulate_chain(chain, libraries, arguments.build, arguments.cache)
            cpu["chain"] += run.cpu_s
            found = chain_paths(chain, libraries, timing, run, arguments.build)

            # the same prediction with every held cell read from its own library (review X2)
            unheld = time_chain(chain, libraries, netlist, run_dir / "sta_without_copy", slew_check=False)
            for path, other in zip(found, chain_paths(chain, libraries, unheld, run, arguments.build)):
                path.unheld_s = other.predicted_s

            delays, seconds = path_spice(chain, libraries, timing, netlist, run_dir, arguments.build,
                                         arguments.cache)
            cpu["path"] += seconds
            for path in found:
                path.check_path_spice(delays[path.start])
            paths += found
        except (ChainError, ChainStaError, ChainSpiceError, ChainCheckError, ExtensionError, PathSpiceError,
                SpiceError) as error:
            errors.append(f"chain {chain.name}: {error}")
    if paths:
        print_paths(paths)
        write_reports(paths, folder)
        print(f"ngspice CPU: {cpu['chain']:.1f} s in chain decks, {cpu['path']:.1f} s in path decks (cached runs count 0)")
    listed, unlisted = listed_findings(paths, pending_keys(arguments.pending), names, pending_prefix(arguments.extracted))
    for line in listed:
        print(f"listed miss: {line}")
    failures = errors + unlisted + [line for path in paths for line in path.failures + [f for n in path.nets for f in n.failures]]
    for line in failures:
        print(f"FAILS: {line}")
    if failures:
        return 1
    netlists = "extracted" if arguments.extracted else "plain"
    held = sum(1 for path in paths if path.passes)
    listed = f", the other {len(paths) - held} listed in {arguments.pending}" if held < len(paths) else ""
    print(f"chains: {held} of {len(paths)} paths of {len(chains)} chains on {netlists} netlists within {PATH_LIMIT_PCT:g} % of "
          f"ngspice and of their write_path_spice decks{listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
