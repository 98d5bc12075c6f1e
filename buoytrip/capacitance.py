import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .cell import CellCharacterizer
from .characterize import DECKS, LEAD_S, SENTINEL, SENTINEL_FLOOR, SETTLE_FRACTION, _si
from .libparse import parse, read_text
from .spice import Runner, measurements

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


def first_state(job, pin):
    """(grid, state) in which the capacitance of pin is measured"""
    for grid in job.grids:
        if grid.info.related_pin == pin:
            return grid, grid.states[0]
    raise CapacitanceError(f"{job.cell} has no arc from {pin}")


def side_sources(state, vdd):
    return "\n".join(f"vside_{name.lower()} {name} 0 {vdd if level else 0.0}" for name, level in sorted(state.side.items()))


class CurrentDrive:
    """pin capacitance from a constant current: C = I dt / dV between the input slew thresholds"""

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
        return self.deck_template.substitute(
            cell=job.cell,
            pin=pin,
            models="\n".join(job.setup.deck_lines),
            netlist=job.netlist_include,
            temperature=job.header.oc_temperature,
            supplies=job.deck.supply_lines(),
            side_sources=side_sources(state, thresholds.vdd),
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


# a buffer of the same kit drives the pin, and a linear capacitor that gives the driver the same delay
# is found between these multiples of the written capacitance
EFFECTIVE_FACTOR = 1.35
SWEEP_LOW, SWEEP_HIGH, SWEEP_STEPS = 0.5, 2.0, 13
HOLD_S = 5e-9


def effective_value(real_delay, capacitors, delays):
    """the capacitor whose delay equals real_delay, linear between the two sweep points around it"""
    if real_delay is None or real_delay != real_delay:
        raise CapacitanceError(f"driver delay into the pin is not a number: {real_delay!r}")
    if len(capacitors) != len(delays) or len(capacitors) < 2:
        raise CapacitanceError("sweep needs at least two capacitors, each with a delay")
    for number in range(1, len(delays)):
        if not (capacitors[number] > capacitors[number - 1] and delays[number] > delays[number - 1]):
            raise CapacitanceError(f"driver delay does not rise with the load at {capacitors[number]:.4g} F")
    if not delays[0] <= real_delay <= delays[-1]:
        raise CapacitanceError(
            f"driver delay {real_delay:.4g} s lies outside the sweep, {delays[0]:.4g} s to {delays[-1]:.4g} s"
        )
    for number in range(1, len(delays)):
        if real_delay <= delays[number]:
            low, high = number - 1, number
            break
    fraction = (real_delay - delays[low]) / (delays[high] - delays[low])
    return capacitors[low] + fraction * (capacitors[high] - capacitors[low])


def within_factor(written, effective, factor):
    """(ratio, passes) of a written capacitance against the effective one"""
    written = _positive(written, "written capacitance")
    effective = _positive(effective, "effective capacitance")
    if not factor > 1.0:
        raise CapacitanceError(f"factor {factor!r} is not above 1")
    ratio = written / effective
    return ratio, 1.0 / factor <= ratio <= factor


class EffectiveLoad:
    """the linear capacitor that gives a driving buffer the same delay as the pin"""

    def __init__(self, kit_name, corner, cell, driver, build, cache, log=sys.stderr):
        folder = Path(build) / "effective_load"
        self.job = CellCharacterizer(kit_name, corner, cell, folder, cache, log=log)
        self.job.prepare()
        self.driver = CellCharacterizer(kit_name, corner, driver, folder, cache, log=log)
        self.driver.prepare()
        arcs = self.driver.analysis.arcs
        if len(arcs) != 1 or arcs[0].timing_sense != "positive_unate":
            raise CapacitanceError(f"driver {self.driver.cell} is not a buffer")
        self.runner = Runner(
            folder / "run" / f"{self.job.cell}__{self.driver.cell}", self.job.setup, cache,
            extra_files=(self.job.netlist_path, self.driver.netlist_path),
        )
        self.deck_template = Template((DECKS / "effective_load.sp").read_text())
        self.run_template = Template((DECKS / "effective_load_run.sp").read_text())

    def state(self, pin):
        return first_state(self.job, pin)

    def load_lines(self, pin):
        grid, state = self.state(pin)
        ports = ["node" if port == pin else port for port in self.job.ports]
        load = _si(grid.index_2[0] * self.job.deck.thresholds.cap_scale)
        return f"xdut {' '.join(ports)} {self.job.cell}\ncload {state.arc.pin} 0 {load}"

    def render(self, pin, capacitors):
        """one session: the real pin when capacitors is empty, else one run per capacitor"""
        job, thresholds = self.job, self.job.deck.thresholds
        grid, state = self.state(pin)
        arc = self.driver.analysis.arcs[0]
        slew = grid.index_1[0]
        rise, fall = thresholds.ramp(slew, "rise"), thresholds.ramp(slew, "fall")
        t0, t1 = LEAD_S, LEAD_S + rise
        t2, t3 = t1 + HOLD_S, t1 + HOLD_S + fall
        stop = t3 + HOLD_S
        step = min(rise, fall) / 20.0
        driver_ports = {arc.related_pin: "drive_in", arc.pin: "node"}
        values = capacitors or [0.0]
        runs = [
            self.run_template.substitute(
                name=f"c{number}", load_c=_si(value), step=_si(step), stop=_si(stop),
                v_in_rise=_si(thresholds.volts(thresholds.in_rise)), v_in_fall=_si(thresholds.volts(thresholds.in_fall)),
                v_out_rise=_si(thresholds.volts(thresholds.out_rise)), v_out_fall=_si(thresholds.volts(thresholds.out_fall)),
                t_high=_si(t2), t_low=_si(stop - 2 * step),
            )
            for number, value in enumerate(values)
        ]
        return self.deck_template.substitute(
            driver=self.driver.cell,
            cell=job.cell,
            pin=pin,
            load_kind="linear capacitor sweep" if capacitors else "the pin",
            models="\n".join(job.setup.deck_lines),
            driver_netlist=os.path.relpath(self.driver.netlist_path, self.runner.run_dir),
            load_include=f".include {os.path.relpath(job.netlist_path, self.runner.run_dir)}",
            temperature=job.header.oc_temperature,
            supplies=job.deck.supply_lines(),
            side_sources=side_sources(state, thresholds.vdd),
            t0=_si(t0), t1=_si(t1), t2=_si(t2), t3=_si(t3), vdd=f"{thresholds.vdd:g}",
            driver_ports=" ".join(driver_ports.get(port, port) for port in self.driver.ports),
            load_lines="cload_pin node 0 {load_c}" if capacitors else self.load_lines(pin),
            runs="\n".join(runs),
        )

    def delays(self, pin, capacitors, name):
        """(rise, fall) driver delay of each run, with the node settled at each rail"""
        values = measurements(self.runner.run(self.render(pin, capacitors), name))
        vdd = self.job.deck.thresholds.vdd
        found = []
        for number in range(len(capacitors) or 1):
            for key in ("rise", "fall", "high", "low"):
                if f"c{number}_{key}" not in values:
                    raise CapacitanceError(f"{self.job.cell} {pin} {name}: measurement c{number}_{key} failed")
            if abs(values[f"c{number}_high"] - vdd) > SETTLE_FRACTION * vdd or abs(values[f"c{number}_low"]) > SETTLE_FRACTION * vdd:
                raise CapacitanceError(f"{self.job.cell} {pin} {name}: run c{number} does not settle at its rails")
            found.append((values[f"c{number}_rise"], values[f"c{number}_fall"]))
        return found

    def measure(self, pin, written):
        """(rise, fall) effective capacitance in the library's unit, swept around the written mean"""
        scale = self.job.header.cap_scale
        centre = _positive(written, "written capacitance") * scale
        ratio = (SWEEP_HIGH / SWEEP_LOW) ** (1.0 / (SWEEP_STEPS - 1))
        capacitors = [centre * SWEEP_LOW * ratio**number for number in range(SWEEP_STEPS)]
        real = self.delays(pin, [], f"effective_{pin.lower()}_pin")[0]
        sweep = self.delays(pin, capacitors, f"effective_{pin.lower()}_sweep")
        return tuple(
            effective_value(real[edge], capacitors, [delay[edge] for delay in sweep]) / scale for edge in (0, 1)
        )


def effective_check(kit_name, corner, cell, pin, driver, library_path, build, cache, factor=EFFECTIVE_FACTOR, log=sys.stderr):
    load = EffectiveLoad(kit_name, corner, cell, driver, build, cache, log=log)
    rise, fall, mean = written_capacitance(library_path, load.job.cell, pin)
    effective = load.measure(pin, mean)
    rows = []
    for edge, written, value in (("rise", rise, effective[0]), ("fall", fall, effective[1])):
        ratio, passes = within_factor(written, value, factor)
        rows.append((edge, written, value, ratio, passes))
    return load.job.cell, load.driver.cell, rows, all(row[4] for row in rows)
