"""Ring periods from report_dcalc, held to write_path_spice laps and the closed ring in ngspice."""

import argparse
import csv
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..characterize.spice import SpiceError
from ..kits import input_folder
from .chain import ChainError, checked_netlist, library, on_extracted, results_folder, write_netlists
from .chain_check import PATH_LIMIT_PCT, ChainCheckError, design_parasitics
from .chain_spice import ChainSpiceError, Environment
from .correlate import PREDICTED_COLUMNS, CorrelateError, predicted_periods, read_table
from .extension import EDGES
from .path_spice import Crossing, PathSpec, PathSpiceError, export, ramp_for, simulate, step_for, stub_text
from .ring import LOOP_IN, LOOP_OUT, load_rings, verilog
from .ring_spice import RingSpiceError, simulate_ring
from .ring_sta import RingStaError, ring_environment, slew_variable, time_ring
from .spef import rc_line

LOOP_LOAD = "loop_load"
LOOP_DRIVER = "loop_driver"
LOOP_SOURCE = "loop_source"


@dataclass
class RingResult:
    ring: str
    base: str
    corner: str
    fanout: int
    predicted_s: float
    laps_s: dict               # start edge -> write_path_spice lap
    closed_s: float
    slew_steps: int
    cpu_s: float
    predicted_laps_s: dict = field(default_factory=dict)   # start edge -> report_dcalc lap
    failures: list = field(default_factory=list)

    def lap_error_pct(self, start):
        return (self.predicted_laps_s[start] - self.laps_s[start]) / self.laps_s[start] * 100.0

    @property
    def path_spice_s(self):
        return sum(self.laps_s.values())

    @property
    def path_spice_error_pct(self):
        return (self.predicted_s - self.path_spice_s) / self.path_spice_s * 100.0

    @property
    def closed_error_pct(self):
        return (self.predicted_s - self.closed_s) / self.closed_s * 100.0

    @property
    def offset_pct(self):
        """the write_path_spice laps, each switched once from rest, against the running ring"""
        return (self.path_spice_s - self.closed_s) / self.closed_s * 100.0

    def check(self, limit_pct=PATH_LIMIT_PCT):
        # each lap on its own, because a swapped edge cancels in the period (review AA6)
        for start in EDGES:
            if not abs(self.lap_error_pct(start)) <= limit_pct:
                self.failures.append(f"ring {self.ring}: predicted {start} lap {self.predicted_laps_s[start] * 1e12:.2f} ps "
                                     f"against write_path_spice {self.laps_s[start] * 1e12:.2f} ps, "
                                     f"{self.lap_error_pct(start):+.2f} % (allowed {limit_pct:g} %)")
        for what, error in (("write_path_spice laps", self.path_spice_error_pct), ("closed ring", self.closed_error_pct)):
            if not abs(error) <= limit_pct:
                self.failures.append(f"ring {self.ring}: predicted period {self.predicted_s * 1e12:.2f} ps against the "
                                     f"{what} {self.path_spice_s * 1e12 if 'laps' in what else self.closed_s * 1e12:.2f} ps, "
                                     f"{error:+.2f} % (allowed {limit_pct:g} %)")
        return self


def model_names(design):
    return {design.model_name(stage): stage.cell for stage in design.stages}


def lap_spec(ring, environment, timing, start, folder):
    """the PathSpec of one lap: loop_in at stage 1's input trip point to loop_out at the same

    loop_in is driven by a copy of the last stage with its loads, as in the closed ring, so that
    stage 1 sees a real edge. The copy's input ramp has OpenSTA's slew at the last stage's input."""
    first = environment.headers[ring.first.library]
    vdd = environment.vdd
    ties = {stage.instance: dict(stage.ties) for stage in ring.stages}
    for index in range(len(ring.stages)):
        for load in ring.loads(index):
            ties[load.instance] = dict(load.ties)
    end_edge = timing.end_edge(start)
    crossings = (
        Crossing("start", LOOP_IN, start, vdd * getattr(first, f"input_threshold_pct_{start}") / 100.0),
        Crossing("end", LOOP_OUT, end_edge, vdd * getattr(first, f"input_threshold_pct_{end_edge}") / 100.0),
    )
    last = ring.last

    # the copy drives loop_in through the ring's wire, as the last stage drives stage 1 in the closed ring
    wire = ring.stage_wire(last)
    driver_output = f"{LOOP_DRIVER}_out" if wire is not None else LOOP_IN
    networks = tuple(rc_line(wire, driver_output, LOOP_IN, lambda k: f"{LOOP_IN}_{k}")) if wire is not None else ()

    # the driver of loop_in, its other loads, and loop_out's load, which in the closed ring is stage 1's input
    input_pin, output_pin = f"{last.instance}/{last.input}", f"{last.instance}/{last.output}"
    inverting = timing.point(start, input_pin).edge != timing.point(start, output_pin).edge
    driver_edge = ("fall" if start == "rise" else "rise") if inverting else start
    laps = [lap for lap in EDGES if timing.point(lap, input_pin).edge == driver_edge]
    if not laps:
        raise RingStaError(f"{ring.name}: no lap passes {input_pin} on a {driver_edge} edge")
    driver_point = timing.point(laps[0], input_pin)
    extra = [(LOOP_DRIVER, last.cell, {last.input: LOOP_SOURCE, last.output: driver_output}, dict(last.ties))]
    extra += [(f"{LOOP_IN}_{load.instance}", load.cell, {load.input: LOOP_IN, load.output: f"{LOOP_IN}_{load.instance}_out"},
               dict(load.ties)) for load in ring.loads(len(ring.stages) - 1)]
    extra.append((LOOP_LOAD, ring.first.cell, {ring.first.input: LOOP_OUT, ring.first.output: f"{LOOP_LOAD}_out"},
                  dict(ring.first.ties)))
    by_instance = {stage.instance: environment.headers[stage.library] for stage in ring.stages}

    def header_of(pin):
        return by_instance.get(pin.split("/")[0], first)

    step = step_for(timing.paths[start], header_of, timing.time_scale)
    written, _ = ramp_for(timing.paths[start][0], first)
    _, wanted = ramp_for(driver_point, environment.headers[last.library])
    return PathSpec(f"{ring.name}_{start}", environment, model_names(ring), ties, (), tuple(extra), crossings, step,
                    Path(folder) / start, (written, wanted), (LOOP_SOURCE, driver_edge), networks=networks,
                    parasitics=design_parasitics(ring))


def check_ring(ring, build, cache, spec, extracted=False):
    netlist = checked_netlist(ring, spec, verilog, "rings")
    libraries = {ref: library(ref, build, extracted) for ref in ring.libraries}
    run_dir = results_folder(build, "rings", libraries) / ring.name
    timing, steps = time_ring(ring, libraries, netlist, run_dir / "sta")
    predicted = timing.period_s

    # write_path_spice of both laps at the converged slews
    cells = [(stage.library, stage.cell) for stage in ring.stages]
    environment = Environment(f"ring {ring.name}", ring.libraries, libraries, cells, build)
    variables = ring_environment(ring, libraries, netlist, run_dir / "paths")
    variables["CHAIN_SLEW"] = slew_variable(steps[-1].given)
    exported = export(variables, netlist, stub_text(environment, model_names(ring)), run_dir / "paths",
                      environment.rails)
    laps, cpu = {}, 0.0
    for start in EDGES:
        spec = lap_spec(ring, environment, timing, start, run_dir / "paths")
        times, seconds, _ = simulate(spec, *exported[start], cache)
        laps[start] = times["end"] - times["start"]
        cpu += seconds

    # the closed ring from a start-up kick
    closed = simulate_ring(ring, libraries, build, cache, predicted)
    cpu += closed.cpu_s
    result = RingResult(ring.name, ring.base, libraries[ring.libraries[0]].corner, ring.fanout, predicted, laps,
                        closed.period_s, len(steps), cpu, {start: timing.lap_s(start) for start in EDGES})
    return result.check(), timing


RING_COLUMNS = ("ring", "base", "corner", "fanout", "predicted_period_ps", "predicted_rise_lap_ps",
                "predicted_fall_lap_ps", "rise_lap_ps", "fall_lap_ps",
                "path_spice_period_ps", "path_spice_error_pct", "closed_period_ps", "closed_error_pct",
                "offset_pct", "slew_steps", "ngspice_cpu_s", "passes")


# the plain figures of a ring that also runs on extracted netlists, read from the plain ring table
PLAIN_COLUMNS = ("plain_predicted_period_ps", "plain_closed_period_ps", "plain_closed_error_pct")


def plain_figures(path, results):
    """{ring: (predicted ps, closed ps, error %)} of the plain ring table for every ring of results"""
    found, _ = predicted_periods(read_table(path, PREDICTED_COLUMNS))
    figures = {}
    for result in results:
        if (result.ring, result.corner) not in found:
            raise CorrelateError(f"the plain ring table {path} has no ring {result.ring} at {result.corner}")
        predicted, closed = found[result.ring, result.corner]
        figures[result.ring] = (predicted, closed, (predicted - closed) / closed * 100.0)
    return figures


def write_results(results, folder, plain=None):
    """rings.csv and frequencies.csv; with plain, the plain figures of each ring as further columns"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "rings.csv", "w", newline="") as handle:
        handle.write("# ring periods, written by python3 -m buoytrip rings\n")
        writer = csv.writer(handle)
        writer.writerow(RING_COLUMNS + (PLAIN_COLUMNS if plain is not None else ()))
        for result in results:
            more = []
            if plain is not None:
                predicted, closed, error = plain[result.ring]
                more = [f"{predicted:.4f}", f"{closed:.4f}", f"{error:.3f}"]
            writer.writerow([
                result.ring, result.base, result.corner, result.fanout, f"{result.predicted_s * 1e12:.4f}",
                f"{result.predicted_laps_s['rise'] * 1e12:.4f}", f"{result.predicted_laps_s['fall'] * 1e12:.4f}",
                f"{result.laps_s['rise'] * 1e12:.4f}", f"{result.laps_s['fall'] * 1e12:.4f}",
                f"{result.path_spice_s * 1e12:.4f}", f"{result.path_spice_error_pct:.3f}",
                f"{result.closed_s * 1e12:.4f}", f"{result.closed_error_pct:.3f}", f"{result.offset_pct:.3f}",
                result.slew_steps, f"{result.cpu_s:.2f}", not result.failures,
            ] + more)
    with open(folder / "frequencies.csv", "w", newline="") as handle:
        handle.write("# closed-ring frequencies from ngspice, written by python3 -m buoytrip rings\n")
        writer = csv.writer(handle)
        writer.writerow(("ring", "corner", "frequency_mhz"))
        for result in results:
            writer.writerow((result.ring, result.corner, f"{1e-6 / result.closed_s:.6f}"))


def print_results(results, out=sys.stdout, plain=None):
    more = f" {'plain ps':>10} {'closed ps':>10} {'error %':>8}" if plain is not None else ""
    print(f"{'ring':<16} {'fanout':>6} {'predicted ps':>13} {'laps ps':>10} {'error %':>8} {'closed ps':>10} "
          f"{'error %':>8} {'offset %':>9}{more}", file=out)
    for result in results:
        more = ""
        if plain is not None:
            predicted, closed, error = plain[result.ring]
            more = f" {predicted:>10.2f} {closed:>10.2f} {error:>+8.2f}"
        print(f"{result.ring:<16} {result.fanout:>6} {result.predicted_s * 1e12:>13.2f} {result.path_spice_s * 1e12:>10.2f} "
              f"{result.path_spice_error_pct:>+8.2f} {result.closed_s * 1e12:>10.2f} {result.closed_error_pct:>+8.2f} "
              f"{result.offset_pct:>+9.2f}{more}{'' if not result.failures else '  FAILS'}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buoytrip rings")
    parser.add_argument("--spec", default="rings/rings.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cache", default="build/cache")
    parser.add_argument("--verilog", action="store_true", help="write rings/NAME.v from the specification and stop")
    parser.add_argument("--extracted", action="store_true",
                        help="the rings whose cells are extracted, on the extracted libraries and netlists, beside "
                             "the plain figures of build/rings/rings.csv")
    parser.add_argument("--sample", action="store_true", help="with --extracted: those whose cells are in CI's sample")
    arguments = parser.parse_args(argv)
    if arguments.sample and not arguments.extracted:
        print("rings FAILS: --sample needs --extracted")
        return 1

    spec = Path(arguments.spec)
    try:
        rings = load_rings(spec)
    except ChainError as error:
        print(f"rings FAILS: {error}")
        return 1
    if arguments.verilog:
        write_netlists(rings, spec, verilog)
        return 0
    input_folder(arguments.build, "--build")
    folder = Path(arguments.build) / "rings"
    if arguments.extracted:
        rings, left = on_extracted(rings, arguments.sample)
        for name, reason in left:
            print(f"ring {name} stays on plain netlists: {reason}")
        if not rings:
            print("rings FAILS: no ring has every cell extracted, so none runs on extracted netlists")
            return 1
        folder = Path(arguments.build) / "rings_extracted"

    results, errors = [], []
    for ring in rings:
        try:
            result, _ = check_ring(ring, arguments.build, arguments.cache, spec, arguments.extracted)
            results.append(result)
        except (ChainCheckError, ChainError, ChainSpiceError, PathSpiceError, RingSpiceError, RingStaError, SpiceError) as error:
            errors.append(f"ring {ring.name}: {error}")
    plain = None
    if results and arguments.extracted:
        try:
            plain = plain_figures(Path(arguments.build) / "rings" / "rings.csv", results)
        except CorrelateError as error:
            errors.append(f"the plain ring table: {error}")
    if results and (plain is not None or not arguments.extracted):
        print_results(results, plain=plain)
        write_results(results, folder, plain)
        print(f"ngspice CPU: {sum(result.cpu_s for result in results):.1f} s in lap decks and closed rings (cached runs count 0)")
    failures = errors + [line for result in results for line in result.failures]
    for line in failures:
        print(f"FAILS: {line}")
    if failures:
        return 1
    netlists = "extracted" if arguments.extracted else "plain"
    print(f"rings: {len(results)} ring periods on {netlists} netlists within {PATH_LIMIT_PCT:g} % of the write_path_spice "
          f"laps and the closed ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
