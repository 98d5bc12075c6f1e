import csv
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..kits import BuoytripError, get_kit
from ..liberty.reader import parse, read_text
from .cell import CellCharacterizer
from .session import LEAD_S, SENTINEL, SENTINEL_FLOOR
from .spice import DECKS, MEAS_FAILURE, SpiceError, measurements, simulator_faults, spice_value

# a faster drive reaches the far rail while Miller charge is still arriving, and reads low
SHORTEST_S = 2e-9
TARGET_S = 2.5e-9

# the two simulations agree within 0.3 % on every pin checked, so a pin off by a few percent must fail
TOLERANCE_PCT = 1.0
SPLIT_PCT = 0.5

# drive runs
FIRST_GUESS_F = 5e-15
RUNS = 2
STOP_TARGETS = 20.0
STEPS_PER_TARGET = 500.0
RELEASE_S = 1e-12
CLAMP_FRACTION = 0.1


class CapacitanceError(BuoytripError):
    pass


@dataclass
class Comparison:
    edge: str
    written: float
    second: float

    @property
    def error_pct(self):
        return 100.0 * (self.written - self.second) / self.second

    def passes(self, tolerance_pct):
        return abs(self.error_pct) <= tolerance_pct


@dataclass
class Split:
    cell: str
    pin: str
    rise: float
    fall: float
    mean: float

    @property
    def split_pct(self):
        return 100.0 * abs(self.rise - self.fall) / self.mean

    def passes(self, bound_pct):
        return self.split_pct <= bound_pct


@dataclass
class DriveRun:
    edge: str
    current: float
    duration: float
    output: float
    rail: float
    capacitance: float

    @property
    def distance(self):
        return abs(self.output - self.rail)


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CapacitanceError(f"{what} is not a number: {value!r}") from None
    if not number > 0.0 or number != number or number == float("inf"):
        raise CapacitanceError(f"{what} is not a positive capacitance: {value!r}")
    return number


def compare(written, second, tolerance_pct):
    """(comparisons, passes) of written (rise, fall) against the second simulation's (rise, fall)"""
    if not tolerance_pct > 0.0:
        raise CapacitanceError(f"tolerance {tolerance_pct!r} % is not positive")
    rows = []
    for number, edge in enumerate(("rise", "fall")):
        rows.append(Comparison(edge, _positive(written[number], f"written {edge}_capacitance"),
                               _positive(second[number], f"second-simulation {edge} capacitance")))
    return rows, all(row.passes(tolerance_pct) for row in rows)


def pin_capacitance(pin_group, where):
    """(rise_capacitance, fall_capacitance, capacitance) of a pin group"""
    values = []
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        if key not in pin_group.attributes:
            raise CapacitanceError(f"{where} has no {key}")
        values.append(_positive(pin_group.attributes[key], f"{where} {key}"))
    return tuple(values)


def written_capacitance(library_path, cell, pin):
    """(rise_capacitance, fall_capacitance, capacitance) of a pin in a written library"""
    library = parse(read_text(library_path), str(library_path))
    group = library.find("cell", cell)
    if group is None:
        raise CapacitanceError(f"{library_path}: no cell {cell}")
    pin_group = group.find("pin", pin)
    if pin_group is None:
        raise CapacitanceError(f"{library_path}: cell {cell} has no pin {pin}")
    return pin_capacitance(pin_group, f"{library_path}: {cell} pin {pin}")


def library_splits(library_path, bound_pct=SPLIT_PCT):
    """(rows, passes) of the rise and fall split of every input pin of a written library"""
    library = parse(read_text(library_path), str(library_path))
    rows = []
    for cell in library.find_all("cell"):
        for pin in cell.find_all("pin"):
            if pin.attributes.get("direction") != "input":
                continue
            rise, fall, mean = pin_capacitance(pin, f"{library_path}: {cell.name} pin {pin.name}")
            rows.append(Split(cell.name, pin.name, rise, fall, mean))
    if not rows:
        raise CapacitanceError(f"{library_path}: no input pin with a capacitance")
    return rows, all(row.passes(bound_pct) for row in rows)


def split_key(row):
    return f"spec:capacitance:split:{row.cell}/{row.pin}"


def split_findings(rows, listed, bound_pct=SPLIT_PCT):
    """every miss not on the pending list, and every listed pin that misses nowhere"""
    findings = []
    missing = {split_key(row) for row in rows if not row.passes(bound_pct)}
    for row in rows:
        if not row.passes(bound_pct) and split_key(row) not in listed:
            findings.append(f"{row.cell} {row.pin} splits {row.split_pct:.3f} % and is not listed as {split_key(row)}")
    for key in sorted(key for key in listed if key.startswith("spec:capacitance:split:")):
        if key not in missing:
            findings.append(f"{key} stands on the pending list, but no library given has a pin that misses")
    return findings


def first_state(job, pin):
    """(grid, state) in which the capacitance of pin is measured"""
    for grid in job.grids:
        if grid.info.related_pin == pin:
            return grid, grid.states[0]
    raise CapacitanceError(f"{job.cell} has no arc from {pin}")


def side_sources(state, vdd):
    return "\n".join(f"vside_{name.lower()} {name} 0 {vdd if level else 0.0}" for name, level in sorted(state.side.items()))


class CurrentDrive:
    """pin capacitance from a constant current that carries the pin from rail to rail: C = I t / VDD"""

    def __init__(self, kit_name, corner, cell, build, cache, log=sys.stderr):
        self.job = CellCharacterizer(kit_name, corner, cell, Path(build) / "capacitance", cache, log=log)
        self.job.prepare()
        self.deck_template = Template((DECKS / "capacitance.sp").read_text())
        self.run_template = Template((DECKS / "capacitance_run.sp").read_text())

    def state(self, pin):
        return first_state(self.job, pin)

    def render(self, pin):
        job = self.job
        thresholds = job.deck.thresholds
        vdd = thresholds.vdd
        grid, state = self.state(pin)
        # stop half a step off the step grid: on a whole number of steps ngspice can end on a step too small to take
        step = TARGET_S / STEPS_PER_TARGET
        stop = LEAD_S + STOP_TARGETS * TARGET_S + 0.5 * step
        runs = []
        for edge in ("rise", "fall"):
            for run in range(RUNS):
                runs.append(self.run_template.substitute(
                    name=f"{edge}{run}",
                    purpose="first guess" if run == 0 else f"current scaled to cross in {TARGET_S * 1e9:g} ns",
                    drive=self.drive(edge, run, vdd),
                    edge=edge,
                    sign="" if edge == "rise" else "-",
                    hold_level=f"{0.0 if edge == 'rise' else vdd:g}",
                    far_rail=f"{vdd if edge == 'rise' else 0.0:g}",
                    step=spice_value(step),
                    stop=spice_value(stop),
                    release=spice_value(self.release_s()),
                    sentinel=f"{SENTINEL:g}",
                    sentinel_floor=f"{SENTINEL_FLOOR:g}",
                    pin=pin,
                    output=state.arc.pin,
                ))
        return self.deck_template.substitute(
            cell=job.cell,
            pin=pin,
            models="\n".join(job.setup.deck_lines),
            netlist=job.netlist_include,
            temperature=job.header.oc_temperature,
            supplies=job.deck.supply_lines(),
            side_sources=side_sources(state, vdd),
            ports=" ".join(job.ports),
            subckt=job.cell,
            output=state.arc.pin,
            load=spice_value(grid.index_2[0] * thresholds.cap_scale),
            on=spice_value(LEAD_S - RELEASE_S),
            t0=spice_value(LEAD_S),
            t0_end=spice_value(LEAD_S + RELEASE_S),
            clamp_high=spice_value((1.0 + CLAMP_FRACTION) * vdd),
            clamp_low=spice_value(-CLAMP_FRACTION * vdd),
            clamp_depth=spice_value(CLAMP_FRACTION * vdd),
            runs="\n".join(runs),
        )

    @staticmethod
    def release_s():
        # the hold switch opens halfway down the release edge
        return LEAD_S + 0.5 * RELEASE_S

    @staticmethod
    def drive(edge, run, vdd):
        """control-block expression of the drive current of a run"""
        if run == 0:
            return spice_value(FIRST_GUESS_F * vdd / TARGET_S)
        last = f"{edge}{run - 1}"
        return f"${last}_i * ${last}_t / {spice_value(TARGET_S)}"

    def read_log(self, output, code):
        faults = [line for line in simulator_faults(output) if not MEAS_FAILURE.match(line)]
        if faults:
            raise CapacitanceError(f"{self.job.cell}: ngspice reported {faults[:3]}")
        return output

    def runs(self, pin):
        """the last run of each edge, rising input first"""
        job = self.job
        vdd = job.deck.thresholds.vdd
        _, state = self.state(pin)
        low_rail, high_rail, allowed = job.deck.thresholds.settle_rails(state.sense)
        try:
            log = job.runner.run(self.render(pin), f"capacitance_{pin.lower()}", read=self.read_log)
        except SpiceError as error:
            raise CapacitanceError(f"{job.cell} {pin}: {error}") from error
        values = measurements(log)
        found = []
        for edge, rail in (("rise", high_rail), ("fall", low_rail)):
            name = f"{edge}{RUNS - 1}"
            where = f"{job.cell} {pin} {edge}"

            # a run that failed leaves the runs after it undriven, so the first failure is named
            keys = [f"{edge}{run}_t" for run in range(RUNS - 1)] + [f"{name}_{key}" for key in ("i", "t", "out")]
            for key in keys:
                if values.get(key, SENTINEL) <= SENTINEL_FLOOR:
                    raise CapacitanceError(f"{where}: measurement {key} is missing or failed")
            current = values[f"{name}_i"]
            if not current > 0.0:
                raise CapacitanceError(f"{where}: drive current {name}_i is not positive")
            duration = values[f"{name}_t"]
            if not duration > 0.0:
                raise CapacitanceError(f"{where}: drive time {name}_t is not positive")
            output = values[f"{name}_out"]
            misses = []
            if abs(output - rail) > allowed:
                misses.append(
                    f"output {state.arc.pin} at {output:.4g} V as the pin reaches its rail, "
                    f"not within {allowed:.4g} V of {rail:g} V"
                )
            if duration < SHORTEST_S:
                misses.append(f"the pin crosses in {duration * 1e9:.4g} ns, under {SHORTEST_S * 1e9:g} ns")
            if misses:
                raise CapacitanceError(f"{where}: {'; '.join(misses)}")
            value = _positive(current * duration / vdd / job.header.cap_scale, f"{where} capacitance")
            found.append(DriveRun(edge, current, duration, output, rail, value))
        return tuple(found)

    def measure(self, pin):
        """(rise, fall) in the library's capacitance unit"""
        return tuple(run.capacitance for run in self.runs(pin))


def check(kit_name, corner, cell, pin, library_path, build, cache, report=None, tolerance_pct=TOLERANCE_PCT, log=sys.stderr):
    # the written values first, so that a wrong library, cell or pin stops before any ngspice run
    rise, fall, _ = written_capacitance(library_path, get_kit(kit_name).full_name(cell), pin)
    drive = CurrentDrive(kit_name, corner, cell, build, cache, log=log)
    runs = drive.runs(pin)
    rows, passes = compare((rise, fall), [run.capacitance for run in runs], tolerance_pct)
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        with open(report, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["cell", "pin", "edge", "written", "second_simulation", "error_pct", "tolerance_pct", "passes",
                             "drive_a", "drive_s", "output_distance_v"])
            for row, run in zip(rows, runs):
                writer.writerow([drive.job.cell, pin, row.edge, row.written, row.second, f"{row.error_pct:.3f}", tolerance_pct,
                                 row.passes(tolerance_pct), f"{run.current:.6e}", f"{run.duration:.6e}", f"{run.distance:.3e}"])
    return drive.job.cell, rows, runs, passes
