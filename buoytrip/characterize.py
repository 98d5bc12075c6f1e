import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .spice import measurements

DECKS = Path(__file__).resolve().parent.parent / "decks"

LEAD_S = 50e-12
SETTLE_FRACTION = 0.01
RETRIES = 3
SLEW_MARGIN = 2.5


class CharacterizeError(Exception):
    pass


@dataclass
class Thresholds:
    vdd: float
    in_rise: float
    in_fall: float
    out_rise: float
    out_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float
    time_scale: float
    cap_scale: float

    @classmethod
    def from_header(cls, header):
        vdd = header.oc_voltage
        return cls(
            vdd=vdd,
            in_rise=header.input_threshold_pct_rise,
            in_fall=header.input_threshold_pct_fall,
            out_rise=header.output_threshold_pct_rise,
            out_fall=header.output_threshold_pct_fall,
            lower_rise=header.slew_lower_threshold_pct_rise,
            upper_rise=header.slew_upper_threshold_pct_rise,
            lower_fall=header.slew_lower_threshold_pct_fall,
            upper_fall=header.slew_upper_threshold_pct_fall,
            derate=header.slew_derate_from_library,
            time_scale=header.time_scale,
            cap_scale=header.cap_scale,
        )

    def volts(self, pct):
        return self.vdd * pct / 100.0

    def longest_ramp(self, slew):
        return max(self.ramp(slew, "rise"), self.ramp(slew, "fall"))

    def ramp(self, slew, edge):
        # full rail-to-rail ramp whose time between the slew thresholds is slew x derate
        lower, upper = (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)
        return slew * self.time_scale * self.derate * 100.0 / (upper - lower)


@dataclass
class State:
    arc: object
    side: dict
    sense: str


@dataclass
class Point:
    state: int
    slew: float
    load: float
    name: str = ""
    factor: int = 1
    expect: tuple = (0.0, 0.0, 0.0, 0.0)
    smallest_slew: float = 0.0


@dataclass
class Result:
    delay_1: float
    delay_2: float
    slew_1: float
    slew_2: float
    charge_1: float
    charge_2: float
    length_factor: int


def output_edges(sense):
    # input rises first, then falls
    if sense == "positive":
        return "rise", "fall"
    if sense == "negative":
        return "fall", "rise"
    raise CharacterizeError(f"state sense {sense!r} is neither positive nor negative")


def _si(value):
    return f"{value:.6e}"


class ArcDeck:
    def __init__(self, cell, netlist_path, ports, subckt, supplies, setup, header, temperature):
        self.cell = cell
        self.netlist_path = netlist_path
        self.ports = ports
        self.subckt = subckt
        self.supplies = supplies
        self.setup = setup
        self.thresholds = Thresholds.from_header(header)
        self.temperature = temperature
        self.deck_template = Template((DECKS / "arc.sp").read_text())
        self.point_template = Template((DECKS / "arc_point.sp").read_text())

    def supply_lines(self):
        lines = []
        for port, role in self.supplies.items():
            level = self.thresholds.vdd if role in ("power", "nwell") else 0.0
            lines.append(f"v{port.lower()} {port} 0 {level}")
        return "\n".join(lines)

    def render(self, state, points, purpose):
        arc = state.arc
        side = "\n".join(
            f"vside_{pin.lower()} {pin} 0 {self.thresholds.vdd if value else 0.0}" for pin, value in sorted(state.side.items())
        )
        body = "\n".join(self.render_point(state, point) for point in points)
        return self.deck_template.substitute(
            cell=self.cell,
            related_pin=arc.related_pin,
            pin=arc.pin,
            purpose=purpose,
            models="\n".join(self.setup.deck_lines),
            netlist=self.netlist_path,
            temperature=self.temperature,
            supplies=self.supply_lines(),
            side_sources=side,
            vdd=self.thresholds.vdd,
            ports=" ".join(self.ports),
            subckt=self.subckt,
            points=body,
        )

    def render_point(self, state, point):
        t = self.thresholds
        edge_1, edge_2 = output_edges(state.sense)
        ramp_rise = t.ramp(point.slew, "rise")
        ramp_fall = t.ramp(point.slew, "fall")
        delay_1, slew_1, delay_2, slew_2 = point.expect

        half_1 = (LEAD_S + ramp_rise + max(delay_1, 0.0) + SLEW_MARGIN * slew_1) * point.factor
        half_2 = (ramp_fall + max(delay_2, 0.0) + SLEW_MARGIN * slew_2) * point.factor
        t0 = LEAD_S
        t1 = t0 + ramp_rise
        t2 = half_1
        t3 = t2 + ramp_fall
        t_end = t2 + half_2
        # a step of a twentieth of a 6.5 ns edge moved the buf_8 delay at 5 pF by 44 ps, so the ramp bounds it too
        max_step = min(point.smallest_slew, ramp_rise, ramp_fall) / 20.0
        if max_step <= 0.0:
            raise CharacterizeError(f"point {point.name} has no expected output slew to set its time step")

        def out(edge):
            return t.volts(t.out_rise if edge == "rise" else t.out_fall)

        def slew_points(edge):
            if edge == "rise":
                return t.volts(t.lower_rise), t.volts(t.upper_rise)
            return t.volts(t.upper_fall), t.volts(t.lower_fall)

        start_1, end_1 = slew_points(edge_1)
        start_2, end_2 = slew_points(edge_2)
        return self.point_template.substitute(
            name=point.name,
            slew=point.slew,
            load=point.load,
            state=" ".join(f"{k}={v}" for k, v in sorted(state.side.items())) or "none",
            load_f=_si(point.load * t.cap_scale),
            t0=_si(t0),
            t1=_si(t1),
            t2=_si(t2),
            t3=_si(t3),
            t_end=_si(t_end),
            t_stop=_si(t_end + max_step),
            max_step=_si(max_step),
            pin=state.arc.pin,
            related_pin=state.arc.related_pin,
            in_rise=_si(t.volts(t.in_rise)),
            in_fall=_si(t.volts(t.in_fall)),
            out_1=_si(out(edge_1)),
            out_2=_si(out(edge_2)),
            edge_1=edge_1,
            edge_2=edge_2,
            slew_start_1=_si(start_1),
            slew_end_1=_si(end_1),
            slew_start_2=_si(start_2),
            slew_end_2=_si(end_2),
        )

    def judge(self, state, point, values):
        """result of a point, or why it must run again or fail"""
        t = self.thresholds
        name = point.name
        edge_1, _ = output_edges(state.sense)
        wanted = ["v0", "v1", "v2", "d1", "d2", "a1", "b1", "a2", "b2", "s1", "s2", "q1", "q2"]
        missing = [key for key in wanted if f"{name}_{key}" not in values]
        settle_keys = {"v0", "v1", "v2", "q1", "q2"}
        if any(key in settle_keys for key in missing):
            return None, f"measurement {missing} failed"
        low, high = 0.0, t.vdd
        start, middle = (low, high) if edge_1 == "rise" else (high, low)
        tolerance = SETTLE_FRACTION * t.vdd
        v = {key: values.get(f"{name}_{key}") for key in wanted}
        if abs(v["v0"] - start) > tolerance:
            return None, f"output starts at {v['v0']:.4g} V, not at its rail"
        if missing:
            return "retry", f"no output crossing ({', '.join(missing)})"
        if abs(v["v1"] - middle) > tolerance or abs(v["v2"] - start) > tolerance:
            return "retry", f"output not settled ({v['v1']:.4g} V, {v['v2']:.4g} V)"
        for first, last in (("a1", "b1"), ("a2", "b2")):
            if abs(v[first] - v[last]) > 1e-15:
                return None, f"output crosses its trip point more than once ({v[first]:.4g} s, {v[last]:.4g} s)"
        return Result(
            delay_1=v["d1"],
            delay_2=v["d2"],
            slew_1=v["s1"],
            slew_2=v["s2"],
            charge_1=v["q1"],
            charge_2=v["q2"],
            length_factor=point.factor,
        ), ""


def run_points(deck, runner, state, points, purpose, log=sys.stderr):
    """simulate points of one state; doubles the run length of unsettled points at most RETRIES times"""
    results = {}
    pending = list(points)
    for attempt in range(RETRIES + 1):
        if not pending:
            break
        text = deck.render(state, pending, purpose if attempt == 0 else f"{purpose}, retry {attempt}")
        output = runner.run(text, f"{purpose.replace(' ', '_')}_{attempt}")
        values = measurements(output)
        again = []
        for point in pending:
            result, reason = deck.judge(state, point, values)
            if isinstance(result, Result):
                results[point.name] = result
            elif result == "retry" and attempt < RETRIES:
                point.factor *= 2
                again.append(point)
            else:
                raise CharacterizeError(
                    f"{deck.cell} {state.arc.related_pin}->{state.arc.pin} state {state.side} "
                    f"slew {point.slew} load {point.load}: {reason}"
                )
        pending = again
        print(f"{deck.cell} {state.arc.related_pin}->{state.arc.pin} {purpose}: {len(results)} of {len(points)} points done", file=log)
    return results


def first_estimate(thresholds, slew):
    """(expected delays and slews, smallest expected output slew) before anything is measured"""
    # short first guess; a point that does not settle runs again at double length
    ramp = min(thresholds.ramp(slew, "rise"), thresholds.ramp(slew, "fall"))
    return (0.5 * ramp + 100e-12, ramp + 200e-12, 0.5 * ramp + 100e-12, ramp + 200e-12), ramp


def extrapolate(pilot, load, slew, thresholds):
    (load_a, result_a), (load_b, result_b) = pilot
    span = load_b - load_a
    fraction = (load - load_a) / span if span else 0.0
    ramp = thresholds.longest_ramp(slew)
    estimate, smallest = [], []
    for delay_key, slew_key in (("delay_1", "slew_1"), ("delay_2", "slew_2")):
        delay_a, delay_b = getattr(result_a, delay_key), getattr(result_b, delay_key)
        slew_a, slew_b = getattr(result_a, slew_key), getattr(result_b, slew_key)
        delay = delay_a + (delay_b - delay_a) * fraction + 0.5 * ramp
        fast_input = max(slew_a + (slew_b - slew_a) * fraction, min(slew_a, slew_b))
        estimate.extend([max(delay, 0.0), max(fast_input, 0.3 * ramp)])
        smallest.append(fast_input)

    # the step follows the output slew at the fastest input, which a slow input only lengthens
    return tuple(estimate), min(smallest)


def expectation(measured, slew, load, thresholds, pilot):
    """expected delays and slews at (slew, load) from the nearest measured row of slower-or-equal inputs"""
    rows = sorted({row for row, _ in measured if row <= slew}, reverse=True)
    for row in rows:
        loads = sorted(column for row_slew, column in measured if row_slew == row)
        below = [column for column in loads if column <= load]
        above = [column for column in loads if column >= load]
        if not below or not above:
            continue
        low, high = below[-1], above[0]
        fraction = 0.0 if high == low else (load - low) / (high - low)
        a, b = measured[(row, low)], measured[(row, high)]
        extra = thresholds.longest_ramp(slew) - thresholds.longest_ramp(row)
        estimate, smallest = [], []
        for delay_key, slew_key in (("delay_1", "slew_1"), ("delay_2", "slew_2")):
            delay = getattr(a, delay_key) + (getattr(b, delay_key) - getattr(a, delay_key)) * fraction
            output_slew = getattr(a, slew_key) + (getattr(b, slew_key) - getattr(a, slew_key)) * fraction
            estimate.extend([max(delay + 0.5 * extra, 0.0), output_slew + 0.5 * extra])
            smallest.append(output_slew)

        # a slower input only lengthens the output edge, so the row below bounds the step
        return tuple(estimate), min(smallest)
    return extrapolate(pilot, load, slew, thresholds)
