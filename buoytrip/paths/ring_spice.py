from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..characterize.session import SETTLE_FRACTION
from ..characterize.spice import DECKS, Runner, spice_value
from ..kits import BuoytripError
from .chain import ChainError, results_folder
from .chain_spice import ChainSpiceError, Environment, check_wires, logged_values, wire_lines
from .ring import LOOP_OUT

SESSION = "ring"

# the run holds this many predicted periods, enough for a ring 1.5 times slower than predicted
RUN_PERIODS = 14.0
STEPS_PER_PERIOD = 400.0

# three periods are left to the start-up, the next five are measured
SKIPPED = 3
MEASURED = 5
CROSSINGS = tuple(range(SKIPPED + 1, SKIPPED + MEASURED + 2))

STEADY_FRACTION = 0.02
AGREE_FRACTION = 0.005


class RingSpiceError(BuoytripError):
    pass


@dataclass(frozen=True)
class RingRun:
    ring: str
    period_s: float       # mean of the five periods
    periods: tuple        # each period of the measured window, in seconds
    rise_slew: float      # stage 1's input, the far end of loop_out's wire, in its library's units
    fall_slew: float
    step_s: float
    stop_s: float
    cpu_s: float
    cached: bool


class RingDeck:
    def __init__(self, ring, libraries, build, period_s, step_divisor=STEPS_PER_PERIOD):
        if not period_s > 0.0 or not step_divisor > 0.0:
            raise RingSpiceError(f"ring {ring.name}: period {period_s!r} s and step divisor {step_divisor!r} "
                                 "must be greater than 0")
        self.ring = ring
        self.build = Path(build)
        self.run_dir = results_folder(build, "rings", libraries) / ring.name / "closed"
        cells = [(stage.library, stage.cell) for stage in ring.stages]
        cells += [(load.library, load.cell) for index in range(len(ring.stages)) for load in ring.loads(index)]
        try:
            self.environment = Environment(f"ring {ring.name}", ring.libraries, libraries, cells, build)
        except ChainSpiceError as error:
            raise RingSpiceError(str(error)) from None
        self.headers = self.environment.headers
        self.first = self.environment.first
        self.vdd = self.environment.vdd
        self.setup = self.environment.setup
        self.netlists = self.environment.netlists

        self.period_s = period_s
        self.step_s = period_s / step_divisor
        self.stop_s = RUN_PERIODS * period_s

        # n2 is timed on its other edge at its own load's trip point
        self.check_net, _, check_load = ring.nets()[1]
        self.check_header = self.headers[ring.stages[check_load].library]
        self.loop_level = self.first.input_threshold_pct_rise * self.vdd / 100.0
        self.check_level = self.check_header.input_threshold_pct_fall * self.vdd / 100.0

        # a wired net's loads sit at the far end of its RC line
        try:
            self.wires = {net: ring.stage_wire(ring.stages[driver]) for net, driver, _ in ring.nets()}
        except ChainError as error:
            raise RingSpiceError(str(error)) from None
        for net, driver, _ in ring.nets():
            if self.wires[net] is not None and ring.loads(driver):
                raise RingSpiceError(f"ring {ring.name}: net {net} carries a wire and extra loads")
        self.far = {net: f"{net}_end" if wire is not None else net for net, wire in self.wires.items()}

        self.nodes = [net for net, _, _ in ring.nets()]
        self.nodes += [far for net, far in self.far.items() if far != net]
        self.nodes += [f"{load.instance}_out" for index in range(len(ring.stages)) for load in ring.loads(index)]

    def where(self, stage):
        return f"ring {self.ring.name} {stage.instance} ({stage.cell})"

    def input_node(self, index):
        """stage 1 closes the ring on loop_out, each other stage takes the net before it, at its far end"""
        ring = self.ring
        return self.far[ring.output_net((index - 1) % len(ring.stages))]

    def instance(self, name, cell, pins, ties, where):
        try:
            return self.environment.instance(name, cell, pins, ties, where)
        except ChainSpiceError as error:
            raise RingSpiceError(str(error)) from None

    # deck
    def names(self):
        """every value the log must hold"""
        names = [f"{LOOP_OUT}_rise{number}" for number in CROSSINGS]
        names += [f"{self.check_net}_fall{number}" for number in CROSSINGS]
        names += [f"{LOOP_OUT}_{edge}_slew" for edge in ("rise", "fall")]
        names += [f"{node}_{which}" for node in self.nodes for which in ("max", "min")]
        return names

    def slew_levels(self, edge):
        lower = self.vdd * getattr(self.first, f"slew_lower_threshold_pct_{edge}") / 100.0
        upper = self.vdd * getattr(self.first, f"slew_upper_threshold_pct_{edge}") / 100.0
        return (lower, upper) if edge == "rise" else (upper, lower)

    def measures(self):
        lines = [f"meas tran {LOOP_OUT}_rise{number} when v({LOOP_OUT})={spice_value(self.loop_level)} rise={number}"
                 for number in CROSSINGS]
        lines += [f"meas tran {self.check_net}_fall{number} when v({self.check_net})={spice_value(self.check_level)} "
                  f"fall={number}" for number in CROSSINGS]

        # slews at stage 1's input on the second edge of the window
        second = CROSSINGS[1]
        stage_input = self.far[LOOP_OUT]
        for edge in ("rise", "fall"):
            start, end = self.slew_levels(edge)
            lines.append(f"meas tran {LOOP_OUT}_{edge}_slew trig v({stage_input}) val={spice_value(start)} {edge}={second} "
                         f"targ v({stage_input}) val={spice_value(end)} {edge}={second}")

        # swing over the measured window, between loop_out crossings found above
        begin, end = f"$&{LOOP_OUT}_rise{CROSSINGS[0]}", f"$&{LOOP_OUT}_rise{CROSSINGS[-1]}"
        for node in self.nodes:
            for which in ("max", "min"):
                lines.append(f"meas tran {node}_{which} {which} v({node}) from={begin} to={end}")
        return lines

    def render(self):
        ring = self.ring
        instances, loads, wires = [], [], []
        for index, stage in enumerate(ring.stages):
            output = ring.output_net(index)
            pins = {stage.input: self.input_node(index), stage.output: output}
            instances.append(self.instance(stage.instance, stage.cell, pins, stage.ties, self.where(stage)))
            for load in ring.loads(index):
                pins = {load.input: output, load.output: f"{load.instance}_out"}
                loads.append(self.instance(load.instance, load.cell, pins, load.ties,
                                           f"ring {ring.name} {load.instance} ({load.cell})"))
            if self.wires[output] is not None:
                wires += wire_lines(output, output, self.far[output], self.wires[output])
        text = Template((DECKS / "ring.sp").read_text()).substitute(
            ring=ring.name,
            stages=", ".join(f"{stage.instance} {stage.cell}" for stage in ring.stages),
            models="\n".join(self.setup.deck_lines),
            includes="\n".join(self.environment.include_lines(self.run_dir)),
            temperature=self.environment.temperature,
            supplies="\n".join(self.environment.supply_lines()),
            instances="\n".join(instances),
            loads="\n".join(loads),
            wires="\n".join(wires),
            step=spice_value(self.step_s),
            stop=spice_value(self.stop_s),
            measures="\n".join(self.measures()),
        )
        return check_wires(text, ring, f"ring {ring.name}", RingSpiceError)

    # log
    def values(self, output):
        """{name: value} of every expected measurement; any fault, failure or missing line raises"""
        name = self.ring.name
        return logged_values(output, self.names(), f"buoytrip ring {name} done", f"ring {name}", RingSpiceError)

    def periods(self, values, node, edge):
        times = [values[f"{node}_{edge}{number}"] for number in CROSSINGS]
        return [later - earlier for earlier, later in zip(times, times[1:])]

    def read(self, output, code):
        """(mean period, periods, rise slew, fall slew) of a steady ring"""
        values = self.values(output)
        where = f"ring {self.ring.name}"

        periods = self.periods(values, LOOP_OUT, "rise")
        period = sum(periods) / len(periods)
        if not period > 0.0:
            raise RingSpiceError(f"{where}: {LOOP_OUT} gives a mean period of {period:.6g} s")
        for number, single in enumerate(periods, start=1):
            if abs(single - period) > STEADY_FRACTION * period:
                raise RingSpiceError(f"{where}: period {number} of {single:.6g} s is more than "
                                     f"{100 * STEADY_FRACTION:g} % from the mean {period:.6g} s, so the ring is not steady")

        checks = self.periods(values, self.check_net, "fall")
        check = sum(checks) / len(checks)
        if abs(check - period) > AGREE_FRACTION * period:
            raise RingSpiceError(f"{where}: the falling edges of {self.check_net} give a mean period of {check:.6g} s, "
                                 f"not within {100 * AGREE_FRACTION:g} % of {period:.6g} s on {LOOP_OUT}")

        tolerance = SETTLE_FRACTION * self.vdd
        for node in self.nodes:
            high, low = values[f"{node}_max"], values[f"{node}_min"]
            if high < self.vdd - tolerance or low > tolerance:
                raise RingSpiceError(f"{where}: {node} swings from {low:.4g} to {high:.4g} V, "
                                     f"not within 1 % of 0 and {self.vdd:g} V")

        slews = []
        for edge in ("rise", "fall"):
            between = values[f"{LOOP_OUT}_{edge}_slew"]
            if not 0.0 < between < period / 2.0:
                raise RingSpiceError(f"{where}: the {edge} edge of {LOOP_OUT} takes {between:.4g} s between its "
                                     f"slew thresholds, outside 0 and half the period")
            slews.append(between / self.first.slew_derate_from_library / self.first.time_scale)
        return period, tuple(periods), slews[0], slews[1]


def simulate_ring(ring, libraries, build, cache, period_s, step_divisor=STEPS_PER_PERIOD):
    """RingRun of the closed ring in ngspice, its run set by the predicted period period_s"""
    deck = RingDeck(ring, libraries, build, period_s, step_divisor)
    runner = Runner(deck.run_dir, deck.setup, cache, extra_files=tuple(deck.netlists.values()))
    period, periods, rise_slew, fall_slew = runner.run(deck.render(), SESSION, read=deck.read)
    return RingRun(ring.name, period, periods, rise_slew, fall_slew, deck.step_s, deck.stop_s,
                   runner.cpu_seconds, runner.cached > 0)
