import re
import sys
from dataclasses import dataclass
from string import Template

from ..kits import BuoytripError
from .spice import DECKS, MEAS_FAILURE, SpiceError, measurements, simulator_faults, spice_value

LEAD_S = 50e-12
SETTLE_FRACTION = 0.01
RETRIES = 3
SLEW_MARGIN = 2.5
STEP_DIVISOR = 20.0

# values that a point passes on hold this until its own run has measured and settled
SENTINEL = -1e30
SENTINEL_FLOOR = -1e29
UNMEASURED_EXIT = 3

# the keys of each input edge's transient; n and w are the output's 20 to 80 % and 10 to 90 % times,
# reported in datasheets and never written to Liberty
EDGE_MEASURES = (("v0", "v1", "d1", "a1", "b1", "s1", "q1", "n1", "w1"),
                 ("v2", "v3", "d2", "a2", "b2", "s2", "q2", "n2", "w2"))
NARROW_PCT = (20.0, 80.0)
WIDE_PCT = (10.0, 90.0)
MEASURES = EDGE_MEASURES[0] + EDGE_MEASURES[1]
CARRIED = ("d1", "s1", "d2", "s2")


class CharacterizeError(BuoytripError):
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
        lower, upper = self.slew_thresholds(edge)
        return slew * self.time_scale * self.derate * 100.0 / (upper - lower)

    def slew_thresholds(self, edge):
        return (self.lower_rise, self.upper_rise) if edge == "rise" else (self.lower_fall, self.upper_fall)

    def settle_rails(self, sense):
        """(output rail at a low input, at a high input, allowed distance)"""
        edge_1, _ = output_edges(sense)
        start, middle = (0.0, self.vdd) if edge_1 == "rise" else (self.vdd, 0.0)
        return start, middle, SETTLE_FRACTION * self.vdd

    def slew_margin(self, edge):
        # expected output slews to run past the delay: a narrow slew window covers less of the edge
        lower, upper = self.slew_thresholds(edge)
        return SLEW_MARGIN * 60.0 / (upper - lower)


@dataclass
class State:
    arc: object
    side: dict
    sense: str


@dataclass
class Expect:
    """how a point's expected delays and slews are found: given, or from measured or earlier points"""

    kind: str
    values: tuple = ()
    smallest: float = 0.0
    parents: tuple = ()
    fraction: float = 0.0
    ramp: float = 0.0


@dataclass
class Point:
    state: State
    slew: float
    load: float
    name: str = ""
    expect: Expect = None
    factor: int = 1
    key: tuple = ()


@dataclass
class Result:
    delay_1: float
    delay_2: float
    slew_1: float
    slew_2: float
    charge_1: float
    charge_2: float
    length_factor: int
    narrow_1: float
    narrow_2: float
    wide_1: float
    wide_2: float


def output_edges(sense):
    # input rises first, then falls
    if sense == "positive":
        return "rise", "fall"
    if sense == "negative":
        return "fall", "rise"
    raise CharacterizeError(f"state sense {sense!r} is neither positive nor negative")


def _literal(value):
    return f"({value:.9e})"


# expectation, written once for python and once for the control block
class _Numbers:
    const = staticmethod(float)

    @staticmethod
    def lerp(a, b, fraction):
        return a + (b - a) * fraction

    maximum = staticmethod(max)
    minimum = staticmethod(min)

    @staticmethod
    def add(a, b):
        return a + b


class _Control:
    @staticmethod
    def const(value):
        return _literal(value)

    @staticmethod
    def lerp(a, b, fraction):
        return a if fraction == 0.0 else f"({a} + ({b} - {a}) * {fraction:.12g})"

    @staticmethod
    def maximum(a, b):
        if b == _literal(0.0):
            return f"({a} + abs({a})) / 2"
        return f"({a} + {b} + abs({a} - {b})) / 2"

    @staticmethod
    def minimum(a, b):
        return f"({a} + {b} - abs({a} - {b})) / 2"

    @staticmethod
    def add(a, b):
        return f"({a} + {b})"


def _expected(expect, value, ops):
    """(delay_1, slew_1, delay_2, slew_2, smallest output slew); value(parent, key) reads a parent"""
    if expect.kind == "literal":
        return tuple(ops.const(v) for v in tuple(expect.values) + (expect.smallest,))
    if expect.kind not in ("pilot", "row"):
        raise CharacterizeError(f"unknown expectation kind {expect.kind!r}")
    a, b = expect.parents
    estimate, edges = [], []
    for delay_key, slew_key in (("d1", "s1"), ("d2", "s2")):
        delay = ops.lerp(value(a, delay_key), value(b, delay_key), expect.fraction)
        slew = ops.lerp(value(a, slew_key), value(b, slew_key), expect.fraction)
        half = ops.const(0.5 * expect.ramp)
        estimate.append(ops.maximum(ops.add(delay, half), ops.const(0.0)))
        if expect.kind == "pilot":
            # linear in load from the two pilot points, never below the faster pilot edge
            slew = ops.maximum(slew, ops.minimum(value(a, slew_key), value(b, slew_key)))
            estimate.append(ops.maximum(slew, ops.const(0.3 * expect.ramp)))
        else:
            # a slower input adds about half its extra ramp to delay and output slew
            estimate.append(ops.add(slew, half))
        edges.append(slew)
    # a slower input only lengthens the output edge, so the faster row bounds the step
    return tuple(estimate) + (ops.minimum(edges[0], edges[1]),)


def result_value(result, key):
    return {"d1": result.delay_1, "s1": result.slew_1, "d2": result.delay_2, "s2": result.slew_2}[key]


def evaluate(expect, measured):
    """expected (delay_1, slew_1, delay_2, slew_2) and smallest output slew, in python"""

    def value(parent, key):
        if isinstance(parent, Result):
            return result_value(parent, key)
        if parent not in measured:
            raise CharacterizeError(f"expectation needs point {parent}, which is not measured")
        return result_value(measured[parent], key)

    *estimate, smallest = _expected(expect, value, _Numbers)
    return tuple(estimate), smallest


def first_estimate(thresholds, slew):
    """(expected delays and slews, smallest expected output slew) before anything is measured"""
    # short first guess; a point that does not settle runs again at double length
    ramp = min(thresholds.ramp(slew, "rise"), thresholds.ramp(slew, "fall"))
    return (0.5 * ramp + 100e-12, ramp + 200e-12, 0.5 * ramp + 100e-12, ramp + 200e-12), ramp


def expectation(known, slew, load, thresholds, pilot):
    """Expect of (slew, load) from the nearest row of faster or equal input that brackets the load

    known maps (slew, load) to a Result, or to the name of a point that runs earlier in the same
    session, which can serve only from a row of faster input."""
    rows = sorted({row for row, _ in known if row <= slew}, reverse=True)
    for row in rows:
        loads = sorted(column for row_slew, column in known if row_slew == row
                       and (row < slew or isinstance(known[(row_slew, column)], Result)))
        below = [column for column in loads if column <= load]
        above = [column for column in loads if column >= load]
        if not below or not above:
            continue
        low, high = below[-1], above[0]
        fraction = 0.0 if high == low else (load - low) / (high - low)
        extra = thresholds.longest_ramp(slew) - thresholds.longest_ramp(row)
        return Expect("row", parents=(known[(row, low)], known[(row, high)]), fraction=fraction, ramp=extra)
    (load_a, ref_a), (load_b, ref_b) = pilot
    span = load_b - load_a
    fraction = (load - load_a) / span if span else 0.0
    return Expect("pilot", parents=(ref_a, ref_b), fraction=fraction, ramp=thresholds.longest_ramp(slew))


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

    def render(self, points, purpose, measured=None):
        """one session over the points, in order; measured maps names of earlier points to Results"""
        measured = measured or {}
        inputs = sorted({p.state.arc.related_pin for p in points} | {pin for p in points for pin in p.state.side})
        outputs = sorted({p.state.arc.pin for p in points})
        sources = [
            f"v_{pin.lower()} {pin} 0 pwl(0 {{{pin.lower()}_from}} {{t0}} {{{pin.lower()}_from}} {{t0+rr}} "
            f"{{{pin.lower()}_to}})"
            for pin in inputs
        ]
        parameters = [f"{pin.lower()}_from=0 {pin.lower()}_to=0" for pin in inputs]
        parameters += [f"cl_{pin.lower()}=1f" for pin in outputs]
        loads = [f"cload_{pin.lower()} {pin} 0 {{cl_{pin.lower()}}}" for pin in outputs]
        names = [p.name for p in points]
        if len(set(names)) != len(names):
            raise CharacterizeError(f"point names repeat in {purpose}")
        order = {name: n for n, name in enumerate(names)}
        body = "\n".join(self.render_point(point, inputs, outputs, order, measured) for point in points)
        closing = "\n".join(
            f"if ${name}_d1 lt {SENTINEL_FLOOR:g}\necho buoytrip unmeasured {name}\nset unmeasured = 1\nend"
            for name in names
        )
        return self.deck_template.substitute(
            cell=self.cell,
            purpose=purpose,
            models="\n".join(self.setup.deck_lines),
            netlist=self.netlist_path,
            temperature=self.temperature,
            lead=spice_value(LEAD_S),
            parameters=" ".join(parameters),
            supplies=self.supply_lines(),
            input_sources="\n".join(sources),
            ports=" ".join(self.ports),
            subckt=self.subckt,
            loads="\n".join(loads),
            points=body,
            closing=closing,
        )

    def render_point(self, point, inputs, outputs, order, measured):
        t = self.thresholds
        state = point.state
        arc = state.arc
        edge_1, edge_2 = output_edges(state.sense)
        ramp_rise = t.ramp(point.slew, "rise")
        ramp_fall = t.ramp(point.slew, "fall")

        # parents in this session are read from their variables, measured ones are written in
        guard = []

        def value(parent, key):
            if isinstance(parent, Result):
                return _literal(result_value(parent, key))
            if parent in measured:
                return _literal(result_value(measured[parent], key))
            if parent not in order or order[parent] >= order[point.name]:
                raise CharacterizeError(f"point {point.name} expects from {parent}, which does not run before it")
            if parent not in guard:
                guard.append(parent)
            return f"(${parent}_{key})"

        e_d1, e_s1, e_d2, e_s2, smallest = _expected(point.expect, value, _Control)
        e_step = f"{_Control.minimum('e_small', _literal(min(ramp_rise, ramp_fall)))} / {STEP_DIVISOR:g}"
        guard_text = " and ".join(
            f"(${parent}_{key} gt {SENTINEL_FLOOR:g})" for parent in guard for key in CARRIED
        ) or "1"
        origin = "expected from " + ", ".join(guard) if guard else f"{point.expect.kind} expectation"

        def out(edge):
            return t.volts(t.out_rise if edge == "rise" else t.out_fall)

        def slew_points(edge):
            if edge == "rise":
                return t.volts(t.lower_rise), t.volts(t.upper_rise)
            return t.volts(t.upper_fall), t.volts(t.lower_fall)

        alter = [f"alterparam cl_{pin.lower()}={spice_value(point.load * t.cap_scale) if pin == arc.pin else spice_value(0.0)}" for pin in outputs]
        for pin in inputs:
            if pin == arc.related_pin:
                continue
            if pin not in state.side:
                raise CharacterizeError(f"point {point.name}: input {pin} has no level in state {state.side}")
            level = t.vdd if state.side[pin] else 0.0
            alter += [f"alterparam {pin.lower()}_from={level:g}", f"alterparam {pin.lower()}_to={level:g}"]
        related = arc.related_pin.lower()

        def edge_lines(ramp, low, high):
            return "\n".join([f"alterparam rr={spice_value(ramp)}", f"alterparam {related}_from={low:g}",
                              f"alterparam {related}_to={high:g}"])

        name = point.name
        low_rail, high_rail, tolerance = t.settle_rails(state.sense)

        def checks(keys, before, after):
            found = [f"({name}_{key} gt {SENTINEL_FLOOR:g})" for key in keys]
            found += [f"(abs({name}_{keys[0]} - {before:g}) lt {tolerance:.6g})",
                      f"(abs({name}_{keys[1]} - {after:g}) lt {tolerance:.6g})"]
            return " and ".join(found)

        def fixed_points(edge, pct):
            low, high = t.volts(pct[0]), t.volts(pct[1])
            return (low, high) if edge == "rise" else (high, low)

        start_1, end_1 = slew_points(edge_1)
        start_2, end_2 = slew_points(edge_2)
        narrow_1, narrow_2 = fixed_points(edge_1, NARROW_PCT), fixed_points(edge_2, NARROW_PCT)
        wide_1, wide_2 = fixed_points(edge_1, WIDE_PCT), fixed_points(edge_2, WIDE_PCT)
        return self.point_template.substitute(
            name=name,
            related_pin=arc.related_pin,
            pin=arc.pin,
            state=" ".join(f"{k}={v}" for k, v in sorted(state.side.items())) or "no side inputs",
            slew=f"{point.slew:g}",
            load=f"{point.load:g}",
            origin=origin,
            sentinel=f"{SENTINEL:g}",
            guard=guard_text,
            e_d1=e_d1,
            e_s1=e_s1,
            e_d2=e_d2,
            e_s2=e_s2,
            e_small=smallest,
            e_step=e_step,
            lead=spice_value(LEAD_S),
            ramp_rise=spice_value(ramp_rise),
            ramp_fall=spice_value(ramp_fall),
            margin_1=f"{t.slew_margin(edge_1):.6g}",
            margin_2=f"{t.slew_margin(edge_2):.6g}",
            factor=point.factor,
            alter="\n".join(alter),
            alter_1=edge_lines(ramp_rise, 0.0, t.vdd),
            alter_2=edge_lines(ramp_fall, t.vdd, 0.0),
            sentinels_1="\n".join(f"let {name}_{key} = {SENTINEL:g}" for key in EDGE_MEASURES[0]),
            sentinels_2="\n".join(f"let {name}_{key} = {SENTINEL:g}" for key in EDGE_MEASURES[1]),
            t0=spice_value(LEAD_S),
            in_rise=spice_value(t.volts(t.in_rise)),
            in_fall=spice_value(t.volts(t.in_fall)),
            out_1=spice_value(out(edge_1)),
            out_2=spice_value(out(edge_2)),
            edge_1=edge_1,
            edge_2=edge_2,
            slew_start_1=spice_value(start_1),
            slew_end_1=spice_value(end_1),
            slew_start_2=spice_value(start_2),
            slew_end_2=spice_value(end_2),
            narrow_start_1=spice_value(narrow_1[0]),
            narrow_end_1=spice_value(narrow_1[1]),
            narrow_start_2=spice_value(narrow_2[0]),
            narrow_end_2=spice_value(narrow_2[1]),
            wide_start_1=spice_value(wide_1[0]),
            wide_end_1=spice_value(wide_1[1]),
            wide_start_2=spice_value(wide_2[0]),
            wide_end_2=spice_value(wide_2[1]),
            source=f"v_{related}",
            ok_1=checks(EDGE_MEASURES[0], low_rail, high_rail),
            ok_2=checks(EDGE_MEASURES[1], high_rail, low_rail),
        )

    def judge(self, point, values):
        """result of a point, or why it must run again ("retry") or fail (None)"""
        name = point.name
        missing = [key for key in MEASURES if values.get(f"{name}_{key}", SENTINEL) <= SENTINEL_FLOOR]
        settle_keys = {"v0", "v1", "v2", "v3", "q1", "q2"}
        if any(key in settle_keys for key in missing):
            return None, f"measurement {missing} failed"
        low_rail, high_rail, tolerance = self.thresholds.settle_rails(point.state.sense)
        v = {key: values.get(f"{name}_{key}") for key in MEASURES}

        # each edge starts from the operating point, so an output off its rail there is a wrong state
        for key, rail in (("v0", low_rail), ("v2", high_rail)):
            if abs(v[key] - rail) > tolerance:
                return None, f"output starts at {v[key]:.4g} V, not at its rail"
        if missing:
            return "retry", f"no output crossing ({', '.join(missing)})"
        if abs(v["v1"] - high_rail) > tolerance or abs(v["v3"] - low_rail) > tolerance:
            return "retry", f"output not settled ({v['v1']:.4g} V, {v['v3']:.4g} V)"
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
            narrow_1=v["n1"],
            narrow_2=v["n2"],
            wide_1=v["w1"],
            wide_2=v["w2"],
        ), ""

    def describe(self, point):
        state = point.state
        side = " ".join(f"{k}={v}" for k, v in sorted(state.side.items())) or "no side inputs"
        return f"{self.cell} {state.arc.related_pin}->{state.arc.pin} ({side}) slew {point.slew:g} load {point.load:g} (point {point.name})"


_START = re.compile(r"^buoytrip start (\w+)\s*$", re.MULTILINE)
_SKIPPED = re.compile(r"^buoytrip skipped (\w+)\s*$")
_UNMEASURED = re.compile(r"^buoytrip unmeasured (\w+)\s*$")


def read_session(deck, points, output, code):
    """{name: Result, ("retry", reason) or "skipped"} for every point of one session; a fault raises naming its point"""
    preamble, sections, current = [], {}, None
    unmeasured, skipped = set(), set()
    for line in output.splitlines():
        match = _START.match(line)
        if match:
            current = match.group(1)
            sections[current] = []
            continue
        if current is None:
            preamble.append(line)
        for pattern, found in ((_UNMEASURED, unmeasured), (_SKIPPED, skipped)):
            match = pattern.match(line)
            if match:
                found.add(match.group(1))
        if current is not None:
            sections[current].append(line)
    by_name = {point.name: point for point in points}
    if (code == UNMEASURED_EXIT) != bool(unmeasured):
        raise CharacterizeError(f"{deck.cell}: ngspice exited {code} with {len(unmeasured)} unmeasured points")

    faults = simulator_faults("\n".join(preamble))
    if faults:
        raise CharacterizeError(f"{deck.cell}: ngspice reported {faults[:3]} before the first point")

    # every error line must be the failed measurement of a point that the session left unmeasured
    for name, lines in sections.items():
        for line in simulator_faults("\n".join(lines)):
            failure = MEAS_FAILURE.match(line)
            failed = failure and (failure.group(2) or failure.group(3)).lower()
            owner = failed.rsplit("_", 1)[0] if failed else None
            if owner != name or name not in unmeasured:
                where = deck.describe(by_name[name]) if name in by_name else f"{deck.cell} point {name}"
                raise CharacterizeError(f"{where}: ngspice reported {line.strip()!r}")

    outcome = {}
    for point in points:
        if point.name not in sections:
            raise CharacterizeError(f"{deck.describe(point)}: never started, log rejected")
        if point.name in skipped:
            if point.name not in unmeasured:
                raise CharacterizeError(f"{deck.describe(point)}: skipped but not reported unmeasured")
            outcome[point.name] = "skipped"
            continue
        values = measurements("\n".join(sections[point.name]))
        result, reason = deck.judge(point, values)
        if point.name in unmeasured:
            if isinstance(result, Result):
                raise CharacterizeError(f"{deck.describe(point)}: unmeasured in ngspice but complete in its log")
            if result is None:
                raise CharacterizeError(f"{deck.describe(point)}: {reason}")
            outcome[point.name] = ("retry", reason)
        elif isinstance(result, Result):
            outcome[point.name] = result
        else:
            raise CharacterizeError(f"{deck.describe(point)}: log rejected, {reason}")
    extra = (unmeasured | skipped) - set(by_name)
    if extra:
        raise CharacterizeError(f"{deck.cell}: session names unknown points {sorted(extra)}")
    return outcome


def run_points(deck, runner, points, purpose, log=sys.stderr):
    """simulate points in one session, then one session per retry pass

    A point that does not cross or settle runs again at double length, at most RETRIES times,
    and the points that expected from it run again after it."""
    results = {}
    pending = list(points)
    passes = 0
    while pending:
        label = purpose if passes == 0 else f"{purpose}, retry {passes}"
        text = deck.render(pending, label, measured=results)
        try:
            outcome = runner.run(
                text,
                f"{purpose.replace(' ', '_')}_{passes}",
                read=lambda output, code: read_session(deck, pending, output, code),
                accept=(0, UNMEASURED_EXIT),
            )
        except SpiceError as error:
            started = _START.findall(error.output)
            named = {point.name: point for point in pending}
            if started and started[-1] in named:
                raise CharacterizeError(f"{deck.describe(named[started[-1]])}: {error}") from error
            raise
        again, progress = [], False
        for point in pending:
            found = outcome[point.name]
            if isinstance(found, Result):
                results[point.name] = found
                progress = True
            elif found != "skipped":
                if point.factor >= 2 ** RETRIES:
                    raise CharacterizeError(f"{deck.describe(point)}: {found[1]} at {point.factor} times the expected length")
                point.factor *= 2
                again.append(point)
                progress = True
            else:
                again.append(point)
        print(f"{deck.cell} {label}: {len(results)} of {len(points)} points measured", file=log)

        # a pass that neither measured nor lengthened a point would repeat itself
        if not progress:
            raise CharacterizeError(f"{deck.cell} {label}: no point measured or lengthened, {len(again)} left")
        pending = again
        passes += 1
    return results, passes - 1
