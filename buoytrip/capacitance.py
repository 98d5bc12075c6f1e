import csv
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .cell import CellCharacterizer
from .characterize import DECKS, LEAD_S, SENTINEL, SENTINEL_FLOOR, _si
from .libparse import parse, read_text
from .spice import measurements

# each edge is driven several times, the current of each run found by a secant step in log-log
# from the runs before it, so that the last run crosses the window in the ramp's time
RUNS = 4

# largest difference measured is 6.7 % of the constant-current value (sg13g2_inv_4 A rising), see the manual
TOLERANCE_PCT = 10.0

FIRST_GUESS_F = 5e-15
STOP_WINDOWS = 40.0
STEPS_PER_WINDOW = 200.0


class CapacitanceError(Exception):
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


def written_capacitance(library_path, cell, pin):
    """(rise_capacitance, fall_capacitance, capacitance) of a pin in a written library"""
    library = parse(read_text(library_path), str(library_path))
    group = library.find("cell", cell)
    if group is None:
        raise CapacitanceError(f"{library_path}: no cell {cell}")
    pin_group = group.find("pin", pin)
    if pin_group is None:
        raise CapacitanceError(f"{library_path}: cell {cell} has no pin {pin}")
    values = []
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        if key not in pin_group.attributes:
            raise CapacitanceError(f"{library_path}: {cell} pin {pin} has no {key}")
        values.append(_positive(pin_group.attributes[key], f"{cell} pin {pin} {key}"))
    return tuple(values)


class CurrentDrive:
    """pin capacitance from a constant current: C = I dt / dV between the input slew thresholds"""

    def __init__(self, kit_name, corner, cell, build, cache, log=sys.stderr):
        self.job = CellCharacterizer(kit_name, corner, cell, Path(build) / "capacitance", cache, log=log)
        self.job.prepare()
        self.deck_template = Template((DECKS / "capacitance.sp").read_text())
        self.run_template = Template((DECKS / "capacitance_run.sp").read_text())

    def state(self, pin):
        for grid in self.job.grids:
            if grid.info.related_pin == pin:
                return grid, grid.states[0]
        raise CapacitanceError(f"{self.job.cell} has no arc from {pin}")

    def render(self, pin):
        job = self.job
        thresholds = job.deck.thresholds
        grid, state = self.state(pin)
        slew, load = grid.index_1[0], grid.index_2[0]
        window = slew * thresholds.time_scale * thresholds.derate
        step, stop = window / STEPS_PER_WINDOW, LEAD_S + STOP_WINDOWS * window
        runs = []
        for edge in ("rise", "fall"):
            lower, upper = thresholds.slew_thresholds(edge)
            first, second = (lower, upper) if edge == "rise" else (upper, lower)
            for run in range(RUNS):
                runs.append(self.run_template.substitute(
                    name=f"{edge}{run}",
                    drive=self.drive(edge, run, thresholds, window),
                    edge=edge,
                    sign="" if edge == "rise" else "-",
                    swing=_si(thresholds.swing(edge)),
                    window=_si(window),
                    hold_level=f"{0.0 if edge == 'rise' else thresholds.vdd:g}",
                    step=_si(step),
                    stop=_si(stop),
                    sentinel=f"{SENTINEL:g}",
                    pin=pin,
                    v_first=_si(thresholds.volts(first)),
                    v_second=_si(thresholds.volts(second)),
                ))
        sides = "\n".join(
            f"vside_{name.lower()} {name} 0 {thresholds.vdd if level else 0.0}" for name, level in sorted(state.side.items())
        )
        return self.deck_template.substitute(
            cell=job.cell,
            pin=pin,
            models="\n".join(job.setup.deck_lines),
            netlist=job.netlist_include,
            temperature=job.header.oc_temperature,
            supplies=job.deck.supply_lines(),
            side_sources=sides,
            ports=" ".join(job.ports),
            subckt=job.cell,
            output=state.arc.pin,
            load=_si(load * thresholds.cap_scale),
            t0=_si(LEAD_S),
            t0_end=_si(LEAD_S + 1e-12),
            runs="\n".join(runs),
        )

    @staticmethod
    def drive(edge, run, thresholds, window):
        """control-block expression of the drive current of a run"""
        if run == 0:
            return _si(FIRST_GUESS_F * thresholds.swing(edge) / window)
        last, before = f"{edge}{run - 1}", f"{edge}{run - 2}"
        if run == 1:
            return f"${last}_i * ${last}_dt / {_si(window)}"
        slope = f"(ln(${last}_i) - ln(${before}_i)) / (ln(${last}_dt) - ln(${before}_dt))"
        return f"exp(ln(${last}_i) + (ln({_si(window)}) - ln(${last}_dt)) * {slope})"

    def measure(self, pin):
        """(rise, fall) in the library's capacitance unit, from the last run of each edge"""
        output = self.job.runner.run(self.render(pin), f"capacitance_{pin.lower()}")
        values = measurements(output)
        found = []
        for edge in ("rise", "fall"):
            name = f"{edge}{RUNS - 1}"
            for key in (f"{name}_t1", f"{name}_t2", f"{name}_c"):
                if values.get(key, SENTINEL) <= SENTINEL_FLOOR:
                    raise CapacitanceError(f"{self.job.cell} {pin} {edge}: measurement {key} failed")
            found.append(_positive(values[f"{name}_c"], f"{self.job.cell} {pin} {edge} capacitance") / self.job.header.cap_scale)
        return tuple(found)


def check(kit_name, corner, cell, pin, library_path, build, cache, report=None, tolerance_pct=TOLERANCE_PCT, log=sys.stderr):
    drive = CurrentDrive(kit_name, corner, cell, build, cache, log=log)
    second = drive.measure(pin)
    rise, fall, _ = written_capacitance(library_path, drive.job.cell, pin)
    rows, passes = compare((rise, fall), second, tolerance_pct)
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        with open(report, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["cell", "pin", "edge", "written", "second_simulation", "error_pct", "tolerance_pct", "passes"])
            for row in rows:
                writer.writerow([drive.job.cell, pin, row.edge, row.written, row.second, f"{row.error_pct:.3f}", tolerance_pct, row.passes(tolerance_pct)])
    return drive.job.cell, rows, passes
