import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..characterize.capacitance import CapacitanceError, written_capacitance
from ..kits import BuoytripError
from .chain import ChainError
from .chain_sta import (DCALC_REPORT, STA_LOG, STA_SCRIPT, STA_TIMEOUT_S, ChainStaError, dcalc_arc, float_ulp,
                       live_group, parse_dcalc, parse_report, setup_environment)
from .extension import EDGES, ExtensionError, crossing, driver_view, extend
from .ring import LOOP_IN, LOOP_OUT

# the loop_in slew is iterated at most this many times, until it changes by less than this share
SLEW_STEPS = 5
SLEW_TOLERANCE = 0.01


class RingStaError(BuoytripError):
    pass


@dataclass(frozen=True)
class SlewStep:
    number: int
    given: dict        # edge -> slew at loop_in, library units
    produced: dict     # edge -> slew at loop_out, library units

    @property
    def change(self):
        return max(abs(self.produced[edge] - self.given[edge]) / self.given[edge] for edge in EDGES)


def _slew(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0


def iterate_slews(time_with, start, steps=SLEW_STEPS, tolerance=SLEW_TOLERANCE):
    """(result, [SlewStep]) of the first timing whose loop_out slews differ from its loop_in slews by less
    than tolerance; time_with(slews) gives (result, produced slews)"""
    given = dict(start)
    history = []
    for number in range(1, steps + 1):
        for edge in EDGES:
            value = given.get(edge)
            if not _slew(value):
                raise RingStaError(f"slew step {number}: the {edge} slew at {LOOP_IN} is {value!r}")
        result, produced = time_with(dict(given))
        step = SlewStep(number, dict(given), dict(produced))
        for edge in EDGES:
            value = produced.get(edge)
            if not _slew(value):
                raise RingStaError(f"slew step {number}: the {edge} slew at {LOOP_OUT} is {value!r}")
        history.append(step)
        if step.change < tolerance:
            return result, history
        given = dict(produced)
    changes = ", ".join(f"{step.change * 100.0:.2f} %" for step in history)
    raise RingStaError(f"the {LOOP_IN} slew does not converge in {steps} steps (changes {changes}, "
                       f"allowed {tolerance * 100.0:g} %)")


class RingTiming:
    """OpenSTA's two laps of a broken ring, from loop_in to loop_out, with report_dcalc of every stage"""

    def __init__(self, ring, libraries, report, sections):
        self.ring = ring
        self.report = report
        self.paths = report.paths
        self.headers = {}
        for ref in ring.libraries:
            if ref not in libraries:
                raise RingStaError(f"{ring.name}: library {ref} is not given")
            try:
                self.headers[ref] = libraries[ref].header()
            except ChainError as error:
                raise RingStaError(f"{ring.name}: {error}") from None
        first = self.headers[ring.libraries[0]]
        if not math.isclose(report.time_scale, first.time_scale, rel_tol=1e-6):
            raise RingStaError(f"{ring.name}: sta time unit {report.time_scale:g} s is not that of {ring.libraries[0]}")
        if not math.isclose(report.cap_scale, first.cap_scale, rel_tol=1e-6):
            raise RingStaError(f"{ring.name}: sta capacitance unit {report.cap_scale:g} F is not that of {ring.libraries[0]}")
        self.time_scale = first.time_scale

        # path against the ring
        pins = ring.path_pins()
        for start, points in self.paths.items():
            found = [point.pin for point in points]
            if found != pins:
                raise RingStaError(f"{ring.name}: the {start} lap runs {' '.join(found)}, not {' '.join(pins)}")
            if points[0].edge != start:
                raise RingStaError(f"{ring.name}: the {start} lap starts on a {points[0].edge} edge")
            for driver, load in self.net_pins():
                if self.point(start, driver).edge != self.point(start, load).edge:
                    raise RingStaError(f"{ring.name}: the {start} lap turns an edge on the net {driver} to {load}")
        if {self.end_edge(start) for start in EDGES} != set(EDGES):
            raise RingStaError(f"{ring.name}: both laps end on one edge, so the ring does not invert")

        # report_dcalc of every stage
        self.arcs = {}
        by_pins = {(section.from_pin, section.to_pin): section for section in sections}
        for stage in ring.stages:
            where = f"{ring.name} {stage.instance}"
            group = live_group(by_pins, stage, where, RingStaError)
            expected = (libraries[stage.library].name, ring.model_name(stage))
            for start in EDGES:
                from_edge = self.point(start, f"{stage.instance}/{stage.input}").edge
                to_edge = self.point(start, f"{stage.instance}/{stage.output}").edge
                arc = dcalc_arc(group, stage, from_edge, to_edge, expected, where, RingStaError)
                path_delay = self.point(start, f"{stage.instance}/{stage.output}").arrival_s \
                    - self.point(start, f"{stage.instance}/{stage.input}").arrival_s
                bound = 0.5 * 10.0 ** -report.digits * self.time_scale
                bound += 2.0 * float_ulp(max(abs(point.arrival_s) for point in self.paths[start]))
                if abs(path_delay - arc.delay * self.time_scale) > bound:
                    raise RingStaError(f"{where}: {start} lap delay {path_delay * 1e12:.6f} ps, report_dcalc "
                                       f"{arc.delay * self.time_scale * 1e12:.6f} ps")
                self.arcs[(start, stage.instance)] = arc

        # the port nets carry no term: both ports take stage 1's trip points
        for start in EDGES:
            delay = self.point(start, f"{ring.first.instance}/{ring.first.input}").arrival_s \
                - self.point(start, LOOP_IN).arrival_s
            if delay != 0.0:
                raise RingStaError(f"{ring.name}: OpenSTA gives {LOOP_IN} a term of {delay * 1e12:+.4f} ps on the "
                                   f"{start} lap")

    def point(self, start, pin):
        found = [point for point in self.paths[start] if point.pin == pin]
        if len(found) != 1:
            raise RingStaError(f"{self.ring.name}: the {start} lap has no pin {pin}")
        return found[0]

    def net_pins(self):
        """(driver, load) of every net on a lap: stage outputs into the next input, the last into loop_out"""
        pins = []
        for index, stage in enumerate(self.ring.stages):
            driver = f"{stage.instance}/{stage.output}"
            if index + 1 < len(self.ring.stages):
                following = self.ring.stages[index + 1]
                pins.append((driver, f"{following.instance}/{following.input}"))
            else:
                pins.append((driver, LOOP_OUT))
        return pins

    def end_edge(self, start):
        return self.point(start, LOOP_OUT).edge

    def loop_out_slews(self):
        """edge -> slew at loop_out, in library units, each from the lap that ends on that edge"""
        return {self.end_edge(start): self.point(start, LOOP_OUT).slew_s / self.time_scale for start in EDGES}

    def stage_delays(self, start):
        return {instance: self.arcs[(start, instance)].delay * self.time_scale
                for instance in (stage.instance for stage in self.ring.stages)}

    def net_figures(self, start):
        """(OpenSTA's net delay, its threshold term, the project's term) of every net of the closed ring, the
        closing net from the last stage into stage 1; both terms come from OpenSTA's slew at the load pin,
        which a resistive net slows (review W6)"""
        figures = {}
        stages = self.ring.stages
        for index, (driver, load) in enumerate(self.net_pins()):
            driver_library, load_library = stages[index].library, stages[(index + 1) % len(stages)].library
            driver_header, load_header = self.headers[driver_library], self.headers[load_library]
            point = self.point(start, load)
            try:
                cross = crossing(driver_header, load_header, point.edge)
                term = extend(cross, driver_view(cross, point.slew_s / load_header.time_scale))
            except ExtensionError as error:
                raise RingStaError(f"{self.ring.name}: net {driver} to {load}: {error}") from None
            opensta = 0.0 if driver_library == load_library else term.opensta_term_s
            delay = point.arrival_s - self.point(start, driver).arrival_s
            figures[(driver, load)] = (delay, opensta, term.term_s)
        return figures

    def project_terms(self, start):
        return {pins: project for pins, (_, _, project) in self.net_figures(start).items()}

    def lap_s(self, start):
        """the sum of report_dcalc stage delays and the project's nets of one lap: OpenSTA's net delay with its
        threshold term replaced by the project's"""
        nets = self.net_figures(start).values()
        return sum(self.stage_delays(start).values()) + sum(delay - opensta + project for delay, opensta, project in nets)

    def arrival_s(self, start):
        return self.point(start, LOOP_OUT).arrival_s - self.point(start, LOOP_IN).arrival_s

    @property
    def period_s(self):
        return sum(self.lap_s(start) for start in EDGES)


def ring_timing(ring, libraries, report_text, dcalc_text):
    return RingTiming(ring, libraries, parse_report(report_text), parse_dcalc(dcalc_text))


def port_loads(ring, libraries):
    """loop_out's pin load: stage 1's input capacitance, rise and fall, in the units of the library read first"""
    first = ring.first
    library = libraries[first.library]
    try:
        rise, fall, _ = written_capacitance(library.path, first.cell, first.input)
    except CapacitanceError as error:
        raise RingStaError(f"{ring.name}: {error}") from None
    return f"{LOOP_OUT} {rise:.12g} {fall:.12g}"


def run_sta(ring, environment, slews, run_dir, sta, timeout):
    """(stdout, dcalc text) of one OpenSTA run of the broken ring at the given loop_in slews"""
    executable = shutil.which(sta)
    if executable is None:
        raise RingStaError(f"{sta} is not on PATH")
    dcalc_path = Path(run_dir) / DCALC_REPORT
    dcalc_path.unlink(missing_ok=True)
    variables = {**os.environ, **environment, "CHAIN_SLEW": slew_variable(slews),
                 "CHAIN_DCALC": str(dcalc_path.absolute())}
    command = [executable, "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)]
    where = f"sta on {ring.name}"
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=variables, cwd=run_dir,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RingStaError(f"{where} did not finish in {timeout} s") from None
    (Path(run_dir) / STA_LOG).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RingStaError(f"{where} exited with status {result.returncode}: {(result.stdout + result.stderr).strip()}")
    if result.stderr.strip():
        raise RingStaError(f"{where} wrote to stderr: {result.stderr.strip()}")
    if not dcalc_path.is_file():
        raise RingStaError(f"{where}: no dcalc report {dcalc_path}")
    return result.stdout, dcalc_path.read_text()


def ring_environment(ring, libraries, verilog_path, run_dir):
    """the variables of sta/chain_setup.tcl for a broken ring, less the loop_in slews"""
    try:
        environment = setup_environment(ring, libraries, verilog_path, run_dir, held=True)
    except ChainStaError as error:
        raise RingStaError(str(error)) from None
    environment["CHAIN_INPUT"] = LOOP_IN
    environment["CHAIN_PORT_LOADS"] = port_loads(ring, libraries)
    environment["CHAIN_LOAD_PIN"] = LOOP_OUT
    return environment


def slew_variable(slews):
    return f"{slews['rise']:.12g} {slews['fall']:.12g}"


def time_ring(ring, libraries, verilog_path, run_dir, sta="sta", timeout=STA_TIMEOUT_S, steps=SLEW_STEPS):
    """(RingTiming, [SlewStep]) of a broken ring, its loop_in slew iterated from loop_out's"""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    environment = ring_environment(ring, libraries, verilog_path, run_dir)

    def time_with(slews):
        stdout, dcalc = run_sta(ring, environment, slews, run_dir, sta, timeout)
        try:
            timing = ring_timing(ring, libraries, stdout, dcalc)
        except ChainStaError as error:
            raise RingStaError(f"sta on {ring.name}: {error}") from None
        return timing, timing.loop_out_slews()

    start = {edge: ring.start_slew_ns * 1e-9 / libraries[ring.libraries[0]].header().time_scale for edge in EDGES}
    try:
        return iterate_slews(time_with, start, steps)
    except RingStaError as error:
        raise RingStaError(f"{ring.name}: {error}") from None
