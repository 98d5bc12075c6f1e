import bisect
import csv
import json
import math
import os
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ..kits import EXTRACTED, corner_folder, get_kit, provenance
from ..liberty import interp
from ..liberty.header import kit_axes, lef_area, read_header
from ..liberty.writer import TABLES, Arc, Cell, Pin, PgPin, sdf_cond, when, write_cell
from . import extract, netlist, truth
from .logic import TruthTable, analyse
from .session import ArcDeck, CharacterizeError, Expect, Point, State, expectation, first_estimate, run_points
from .spice import Runner, model_setup

REFINE_ROUNDS = 3


@dataclass
class ArcGrid:
    info: object
    index_1: list
    index_2: list
    states: list
    results: dict = field(default_factory=dict)
    pilot: dict = field(default_factory=dict)
    offgrid: list = field(default_factory=list)
    checked: set = field(default_factory=set)
    rounds: int = 0
    slew_rounds: int = 0
    load_rounds: int = 0


def starting_axis(axis):
    # kit axis plus the midpoint of its last interval, where log-spaced axes are widest
    axis = sorted(axis)
    return axis[:-1] + [0.5 * (axis[-2] + axis[-1]), axis[-1]]


class Check(NamedTuple):
    table: str
    slew: float
    load: float
    kind: str
    error: object
    group: str = "-"


def worst_check(checks):
    """the check nearest to or furthest past its allowance"""
    worst = interp.worst([check.error for check in checks])
    return next(check for check in checks if check.error is worst)


def split(low, high):
    # geometric mean, because delay bends most near the small end of log-spaced kit axes
    return math.sqrt(low * high) if low > 0.0 else 0.5 * (low + high)


def edge_values(state, result, derate):
    """(cell_rise, rise_transition, cell_fall, fall_transition) of one state at one point"""
    if state.sense == "positive":
        return result.delay_1, result.slew_1 / derate, result.delay_2, result.slew_2 / derate
    if state.sense == "negative":
        return result.delay_2, result.slew_2 / derate, result.delay_1, result.slew_1 / derate
    raise CharacterizeError(f"state {state.side} has sense {state.sense!r}")


def state_values(grid, index, slew, load, derate):
    """the four table values of one state at one point, in seconds"""
    state = grid.states[index]
    key = (index, slew, load)
    if key not in grid.results:
        raise CharacterizeError(f"no result for state {state.side} at slew {slew} load {load}")
    return dict(zip(("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
                    edge_values(state, grid.results[key], derate)))


def worst_over_states(grid, slew, load, derate):
    """largest value of each table over the states, with the state that set it; the first state wins a tie"""
    best = {}
    for index in range(len(grid.states)):
        values = state_values(grid, index, slew, load, derate)
        for name in TABLES:
            if name not in best or values[name] > best[name][0]:
                best[name] = (values[name], index)
    return best


def group_values(grid, group, slew, load, derate):
    """(value, state) per table of one timing group: a state's own, or the worst for None"""
    if group is None:
        return worst_over_states(grid, slew, load, derate)
    values = state_values(grid, group, slew, load, derate)
    return {name: (values[name], group) for name in TABLES}


def timing_groups(grid):
    """state index of each written group, None for the group without a condition"""
    return [None] if len(grid.states) == 1 else list(range(len(grid.states))) + [None]


def group_name(grid, group):
    return "-" if group is None else when(grid.states[group].side)


class CellCharacterizer:
    def __init__(self, kit_name, corner, cell, build, cache, header_path=None, log=sys.stderr, axes=None,
                 variant=None, extracted=False):
        self.kit = get_kit(kit_name)
        self.corner = corner
        self.cell = self.kit.full_name(cell)
        self.build = Path(build)
        self.log = log
        self.header_path = Path(header_path) if header_path else self.kit.liberty_path(corner)
        self.header = read_header(self.header_path)
        self.setup = model_setup(self.kit, corner)

        # the plain netlist gives ports, directions and supplies; an extracted one has the same ports
        self.plain_path = plain_netlist_path(self.build, self.kit, self.cell)
        self.plain_path.parent.mkdir(parents=True, exist_ok=True)
        text = netlist.plain_netlist(self.kit, self.cell)
        if not self.plain_path.is_file() or self.plain_path.read_text() != text:
            self.plain_path.write_text(text)
        self.block = netlist.extract_subckt(text, self.cell)
        self.ports = netlist.ports(self.block)

        # a variant or an extracted library measures the kit's cells, so its run folder must differ from
        # the kit's: make runs them at once
        run_dir = self.build / "run" / self.kit.name / corner_folder(corner, variant, extracted) / self.cell
        if run_dir.is_dir():
            shutil.rmtree(run_dir)
        self.extracted = extracted
        self.netlist_path = self.plain_path
        if extracted:
            self.netlist_path = extracted_netlist_path(self.build, self.kit, self.cell)
            self.netlist_path.parent.mkdir(parents=True, exist_ok=True)
            text = extract.extracted_netlist(self.kit, self.cell, self.plain_path, run_dir / "extract", cache)
            if not self.netlist_path.is_file() or self.netlist_path.read_text() != text:
                self.netlist_path.write_text(text)
        self.runner = Runner(run_dir, self.setup, cache, extra_files=(self.netlist_path,))

        # relative include, so that a copy of the project in another folder hits the same cache entries
        self.netlist_include = os.path.relpath(self.netlist_path, run_dir)
        self.deck = ArcDeck(
            self.cell,
            self.netlist_include,
            self.ports,
            self.cell,
            self.kit.supplies,
            self.setup,
            self.header,
            self.header.oc_temperature,
        )
        self.derate = self.header.slew_derate_from_library
        self.axes = axes
        self.grids = []
        self.arc_sessions = 0
        self.retry_passes = 0
        self.rounds = 0

    # logic
    def directions(self):
        signals = netlist.signal_ports(self.block, self.kit.supplies)
        devices = netlist.devices(self.block)
        inputs, outputs = [], []
        for port in signals:
            channel = [d for d in devices if port in (d.drain, d.source)]
            gates = [d for d in devices if d.gate == port]
            if channel:
                outputs.append(port)
            elif gates:
                inputs.append(port)
            else:
                raise CharacterizeError(f"{self.cell} port {port} reaches no device")
        return inputs, outputs

    def truth_table(self):
        inputs, outputs = self.directions()
        deck = truth.render(
            self.cell,
            self.netlist_include,
            self.ports,
            self.deck.supply_lines(),
            self.setup,
            self.deck.thresholds.vdd,
            self.header.oc_temperature,
            inputs,
            outputs,
        )
        output = self.runner.run(deck, "truth")
        rows = truth.truth_rows(output, inputs, outputs, self.deck.thresholds.vdd)
        return TruthTable(inputs=inputs, outputs=outputs, rows=rows)

    # grid
    def prepare(self):
        self.table = self.truth_table()
        self.analysis = analyse(self.table)
        kit_grid = self.axes is None
        axes = kit_axes(self.kit.liberty_path(self.corner), self.cell) if kit_grid else self.axes
        for info in self.analysis.arcs:
            if (info.pin, info.related_pin) not in axes:
                raise CharacterizeError(f"no grid for {self.cell} {info.related_pin}->{info.pin}")
            index_1, index_2 = axes[(info.pin, info.related_pin)]
            if kit_grid:
                index_1, index_2 = starting_axis(index_1), starting_axis(index_2)
            states = [
                State(info, dict(state.values), "positive" if state.sense == "positive_unate" else "negative")
                for state in info.states
            ]
            self.grids.append(ArcGrid(info, list(index_1), list(index_2), states))

    def simulate(self, work, purpose):
        """one session, and its retry passes, over the (slew, load) pairs of work, keyed by grid number"""
        thresholds = self.deck.thresholds
        points = []

        def add(state, key, slew, load, expect, known):
            name = f"p{len(points)}"
            points.append(Point(state, slew, load, name=name, expect=expect, key=key))
            known[(slew, load)] = name

        for number in sorted(work):
            grid = self.grids[number]
            for index, state in enumerate(grid.states):
                todo = sorted({pair for pair in work[number] if (index, *pair) not in grid.results})
                if not todo:
                    continue
                known = {(slew, load): result for (i, slew, load), result in grid.results.items() if i == index}

                # two points at the fastest slew and smallest loads, from a first guess
                if index not in grid.pilot:
                    grid.pilot[index] = [(grid.index_1[0], load) for load in grid.index_2[:2]]
                    guess, smallest = first_estimate(thresholds, grid.index_1[0])
                    for slew, load in grid.pilot[index]:
                        if (slew, load) not in known:
                            add(state, (number, index, slew, load), slew, load, Expect("literal", guess, smallest), known)
                pilot = [(load, known[(slew, load)]) for slew, load in grid.pilot[index]]

                # then rows of rising slew, each expected from a row of faster input
                for slew, load in todo:
                    if (slew, load) not in known:
                        expect = expectation(known, slew, load, thresholds, pilot)
                        add(state, (number, index, slew, load), slew, load, expect, known)
        if not points:
            return
        results, passes = run_points(self.deck, self.runner, points, purpose, self.log)
        self.arc_sessions += 1 + passes
        self.retry_passes += passes
        for point in points:
            number, index, slew, load = point.key
            self.grids[number].results[(index, slew, load)] = results[point.name]

    def tables(self, grid, group=None):
        """table values in library units, and the state that set each, of one timing group"""
        values = {name: [] for name in TABLES}
        states = {name: [] for name in TABLES}
        for slew in grid.index_1:
            rows = {name: [] for name in TABLES}
            row_states = {name: [] for name in TABLES}
            for load in grid.index_2:
                best = group_values(grid, group, slew, load, self.derate)
                for name in TABLES:
                    rows[name].append(best[name][0] / self.header.time_scale)
                    row_states[name].append(best[name][1])
            for name in TABLES:
                values[name].append(rows[name])
                states[name].append(row_states[name])
        return values, states

    def grid_pairs(self, grid):
        return {(slew, load) for slew in grid.index_1 for load in grid.index_2}

    def offgrid_pairs(self, grid):
        """every interval midpoint of the grid in either axis, and every earlier off-grid point"""
        grid.checked |= {(x, y) for x, y, _ in interp.offgrid_points(grid.index_1, grid.index_2)}
        return {(slew, load) for slew, load in grid.checked if not (slew in grid.index_1 and load in grid.index_2)}

    def compare(self, grid):
        """every written table of the arc against direct runs at its off-grid points"""
        located = []
        for slew, load in sorted(self.offgrid_pairs(grid)):
            located.append((slew, load, "load" if slew in grid.index_1 else "slew" if load in grid.index_2 else "both"))
        checks = []
        for group in timing_groups(grid):
            values, _ = self.tables(grid, group)
            label = group_name(grid, group)
            for slew, load, kind in located:
                best = group_values(grid, group, slew, load, self.derate)
                for name in TABLES:
                    table_s = interp.bilinear(grid.index_1, grid.index_2, values[name], slew, load) * self.header.time_scale
                    checks.append(Check(name, slew, load, kind, interp.point_error(table_s, best[name][0]), label))
        grid.offgrid = checks
        return checks

    def split_axes(self, grid, failing):
        """add rows and columns where off-grid checks fail; False once no axis may take more"""
        if grid.slew_rounds >= REFINE_ROUNDS and grid.load_rounds >= REFINE_ROUNDS:
            return False

        # a point off grid in one axis names that axis; one off grid in both splits both,
        # unless one of its intervals is split already
        sides = [((check.slew, check.load, check.kind), check.error) for check in failing if check.kind != "both"]
        slew_intervals, load_intervals = interp.failing_intervals(grid.index_1, grid.index_2, sides) if sides else ([], [])
        slew_intervals, load_intervals = set(slew_intervals), set(load_intervals)
        for check in failing:
            if check.kind != "both":
                continue
            slew, load = check.slew, check.load
            i = bisect.bisect_right(grid.index_1, slew) - 1
            j = bisect.bisect_right(grid.index_2, load) - 1
            if i not in slew_intervals and j not in load_intervals:
                slew_intervals.add(i)
                load_intervals.add(j)
        new_slews = [split(grid.index_1[i], grid.index_1[i + 1]) for i in sorted(slew_intervals)]
        new_loads = [split(grid.index_2[j], grid.index_2[j + 1]) for j in sorted(load_intervals)]
        if grid.slew_rounds >= REFINE_ROUNDS:
            new_slews = []
        if grid.load_rounds >= REFINE_ROUNDS:
            new_loads = []
        if not new_slews and not new_loads:
            return False
        grid.slew_rounds += bool(new_slews)
        grid.load_rounds += bool(new_loads)
        grid.rounds += 1

        where = worst_check(failing)
        worst = where.error
        print(
            f"{self.cell} {grid.info.related_pin}->{grid.info.pin}: refinement round {grid.rounds}, "
            f"{len(failing)} failing checks, worst {where.table} ({where.group}) at slew {where.slew:g} load {where.load:g} "
            f"{worst.error_s * 1e12:+.2f} ps of {worst.allowance_s * 1e12:.2f} ps allowed, "
            f"adds {len(new_slews)} slews and {len(new_loads)} loads",
            file=self.log,
        )
        grid.index_1 = sorted(set(grid.index_1) | set(new_slews))
        grid.index_2 = sorted(set(grid.index_2) | set(new_loads))
        return True

    def characterize_grids(self):
        """the starting grids and their off-grid points in one session, then one session a refinement round"""
        work = {number: self.grid_pairs(grid) | self.offgrid_pairs(grid) for number, grid in enumerate(self.grids)}
        self.simulate(work, "grid")
        failing = {}
        active = list(range(len(self.grids)))
        while active:
            work = {}
            for number in active:
                grid = self.grids[number]
                failing[number] = [check for check in self.compare(grid) if not check.error.passes]
                if failing[number] and self.split_axes(grid, failing[number]):
                    work[number] = self.grid_pairs(grid) | self.offgrid_pairs(grid)
            if not work:
                break
            self.rounds += 1
            self.simulate(work, f"refine {self.rounds}")
            active = sorted(work)
        return [(self.grids[number], worst_check(checks)) for number, checks in sorted(failing.items()) if checks]

    def run(self):
        self.prepare()
        return self.characterize_grids()

    # capacitance
    def capacitance(self, pin):
        """(rise, fall) charge of the whole input edge over the supply, at the first slew and load"""
        vdd = self.deck.thresholds.vdd
        for grid in self.grids:
            if grid.info.related_pin != pin:
                continue
            result = grid.results[(0, grid.index_1[0], grid.index_2[0])]
            rise = abs(result.charge_1) / vdd / self.header.cap_scale
            fall = abs(result.charge_2) / vdd / self.header.cap_scale
            return rise, fall
        raise CharacterizeError(f"{self.cell} input {pin} has no arc, so no state to measure its capacitance in")

    def liberty_cell(self):
        pg = netlist.pg_pins(self.block, self.kit.supplies)
        power = [name for name, kind in pg if kind == "primary_power"]
        ground = [name for name, kind in pg if kind == "primary_ground"]
        if len(power) != 1 or len(ground) != 1:
            raise CharacterizeError(f"{self.cell} needs exactly one primary power and one primary ground pin, has {pg}")
        pins = []
        for port in self.table.inputs:
            rise, fall = self.capacitance(port)
            pins.append(
                Pin(
                    port,
                    "input",
                    capacitance=0.5 * (rise + fall),
                    rise_capacitance=rise,
                    fall_capacitance=fall,
                    related_power_pin=power[0],
                    related_ground_pin=ground[0],
                )
            )
        for port in self.table.outputs:
            pins.append(
                Pin(
                    port,
                    "output",
                    function=self.analysis.functions[port],
                    related_power_pin=power[0],
                    related_ground_pin=ground[0],
                )
            )
        arcs = []
        for grid in self.grids:
            for group in timing_groups(grid):
                values, _ = self.tables(grid, group)
                state = None if group is None else grid.states[group]
                arcs.append(
                    Arc(
                        pin=grid.info.pin,
                        related_pin=grid.info.related_pin,
                        timing_sense=grid.info.timing_sense if state is None else f"{state.sense}_unate",
                        timing_type="combinational",
                        index_1=list(grid.index_1),
                        index_2=list(grid.index_2),
                        tables=values,
                        when=None if state is None else when(state.side),
                        sdf_cond=None if state is None else sdf_cond(state.side),
                    )
                )
        area = lef_area(self.kit.lef_path(), self.cell)
        return Cell(self.cell, area, [PgPin(name, kind, name) for name, kind in pg], pins, arcs)

    def write_measurements(self, path):
        """raw results per state and point; worst_* is 1 where this state set the group without a condition;
        slew_* are the output's own times between those shares of the swing, not divided by the derate"""
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(
                ["related_pin", "pin", "state", "sense", "slew", "load", "delay_in_rise_s", "delay_in_fall_s",
                 "transition_in_rise_s", "transition_in_fall_s", "charge_in_rise_c", "charge_in_fall_c", "length_factor",
                 "on_grid"] + [f"worst_{name}" for name in TABLES]
                + ["slew_20_80_in_rise_s", "slew_20_80_in_fall_s", "slew_10_90_in_rise_s", "slew_10_90_in_fall_s"]
            )
            for grid in self.grids:
                for (index, slew, load), result in sorted(grid.results.items()):
                    state = grid.states[index]
                    best = worst_over_states(grid, slew, load, self.derate)
                    writer.writerow(
                        [grid.info.related_pin, grid.info.pin,
                         state_text(state.side),
                         state.sense, slew, load, result.delay_1, result.delay_2, result.slew_1, result.slew_2,
                         result.charge_1, result.charge_2, result.length_factor,
                         int(slew in grid.index_1 and load in grid.index_2)]
                        + [int(best[name][1] == index) for name in TABLES]
                        + [result.narrow_1, result.narrow_2, result.wide_1, result.wide_2]
                    )

    def write_offgrid(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["related_pin", "pin", "when", "table", "slew", "load", "off_grid_in", "table_s", "spice_s",
                             "error_s", "error_pct", "allowance_s", "passes"])
            for grid in self.grids:
                for name, slew, load, kind, error, group in grid.offgrid:
                    writer.writerow([grid.info.related_pin, grid.info.pin, group, name, slew, load, kind, error.table_s,
                                     error.reference_s, error.error_s, error.error_pct, error.allowance_s, error.passes])

    def summary(self, misses):
        points = sum(len(grid.results) for grid in self.grids)
        arcs = []
        for grid in self.grids:
            where = worst_check(grid.offgrid)
            worst = where.error
            arcs.append({
                "related_pin": grid.info.related_pin,
                "pin": grid.info.pin,
                "timing_sense": grid.info.timing_sense,
                "states": len(grid.states),
                "index_1": grid.index_1,
                "index_2": grid.index_2,
                "refinement_rounds": grid.rounds,
                "slew_rounds": grid.slew_rounds,
                "load_rounds": grid.load_rounds,
                "timing_groups": len(timing_groups(grid)),
                "offgrid_points": len({(check.slew, check.load) for check in grid.offgrid}),
                "worst_table": where.table,
                "worst_when": where.group,
                "worst_slew": where.slew,
                "worst_load": where.load,
                "worst_error_ps": worst.error_s * 1e12,
                "worst_error_pct": worst.error_pct,
                "worst_allowance_ps": worst.allowance_s * 1e12,
                "passes": worst.passes,
            })
        return {
            "cell": self.cell,
            "kit": self.kit.name,
            "corner": self.corner,
            "header": str(self.header_path),
            "passes": not misses,
            "arcs": arcs,
            "sessions": self.runner.sessions,
            "cached_sessions": self.runner.cached,
            "arc_sessions": self.arc_sessions,
            "refinement_rounds": self.rounds,
            "retry_passes": self.retry_passes,
            "ngspice_cpu_s": round(self.runner.cpu_seconds, 2),
            "points": points,
            # one transient for each input edge of a point
            "transients": 2 * points,
        }


def plain_netlist_path(build, kit, cell):
    return Path(build) / "netlist" / kit.name / f"{cell}.sp"


def extracted_netlist_path(build, kit, cell):
    return Path(build) / "netlist" / kit.name / EXTRACTED / f"{cell}.sp"


def characterize(kit_name, corner, cell, build, cache, out_dir, header_path=None, log=sys.stderr, axes=None,
                 variant=None, extracted=False):
    job = CellCharacterizer(kit_name, corner, cell, build, cache, header_path, log, axes=axes, variant=variant,
                            extracted=extracted)
    misses = job.run()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    job.write_measurements(out_dir / f"{job.cell}.csv")
    job.write_offgrid(out_dir / f"{job.cell}.offgrid.csv")
    summary = job.summary(misses)
    summary["variant"] = variant
    summary["netlist"] = EXTRACTED if extracted else "plain"
    summary["made_by"] = provenance([Path(sys.executable).name, "-m", "buoytrip", *sys.argv[1:]])
    (out_dir / f"{job.cell}.json").write_text(json.dumps(summary, indent=1) + "\n")

    lib = out_dir / f"{job.cell}.lib"
    miss = out_dir / f"{job.cell}.miss"
    for stale in (lib, miss):
        if stale.exists():
            stale.unlink()
    if misses:
        lines = []
        for grid, (name, slew, load, _, error, group) in misses:
            condition = "" if group == "-" else f" when {group}"
            lines.append(
                f"{job.cell} {grid.info.related_pin}->{grid.info.pin} {name}{condition}: worst off-grid error "
                f"{error.error_s * 1e12:.2f} ps ({error.error_pct:.1f} %) at slew {slew:g} load {load:g}, "
                f"allowed {error.allowance_s * 1e12:.2f} ps"
            )
        miss.write_text("\n".join(lines) + "\n")
    else:
        lib.write_text(write_cell(job.liberty_cell()))
    return summary

def state_text(side):
    """the state column of a measurement file: NAME=0|1 of each side pin, sorted, or - for none"""
    return " ".join(f"{name}={bit}" for name, bit in sorted(side.items())) or "-"


def read_state(text):
    """the side pins of a state column as sorted (name, bit) pairs, () for -"""
    if text == "-":
        return ()
    side = []
    for item in str(text).split():
        name, equal, bit = item.partition("=")
        if not equal or bit not in ("0", "1") or not name:
            raise CharacterizeError(f"state {text!r} is not NAME=0|1 ...")
        side.append((name, int(bit)))
    if not side:
        raise CharacterizeError(f"state {text!r} is not NAME=0|1 ...")
    return tuple(sorted(side))


def linear_shares(path, related_pin, pin, output_edge, ties=()):
    """(slews, loads, shares) on the grid of one arc from a cell's measurements: the output edge's time
    from 20 % to 80 % over its time between the library's slew thresholds, in the side state that the
    ties select, or the arc's only state"""
    path = Path(path)
    if output_edge not in ("rise", "fall"):
        raise CharacterizeError(f"edge must be rise or fall, not {output_edge!r}")
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle)
                    if row.get("related_pin") == related_pin and row.get("pin") == pin and row.get("on_grid") == "1"]
    except OSError as error:
        raise CharacterizeError(f"{path}: {error.strerror}") from None
    if not rows:
        raise CharacterizeError(f"{path}: no grid point of {related_pin} to {pin}")
    try:
        sides = {row["state"]: read_state(row["state"]) for row in rows}
    except CharacterizeError as error:
        raise CharacterizeError(f"{path}: {related_pin} to {pin}: {error}") from None
    states = sorted(sides)
    if len(states) > 1:
        tied = dict(ties)
        states = [state for state in states if sides[state] and all(tied.get(side) == bit for side, bit in sides[state])]
        if len(states) != 1:
            raise CharacterizeError(f"{path}: the ties {tied} select no single state of {related_pin} to {pin}")
    rows = [row for row in rows if row["state"] == states[0]]

    values = {}
    for row in rows:
        where = f"{path}: {related_pin} to {pin} at slew {row.get('slew')} load {row.get('load')}"
        sense = row.get("sense")
        if sense not in ("positive", "negative"):
            raise CharacterizeError(f"{where}: sense {sense!r}")
        input_edge = output_edge if sense == "positive" else ("fall" if output_edge == "rise" else "rise")
        try:
            slew, load = float(row["slew"]), float(row["load"])
            narrow = float(row[f"slew_20_80_in_{input_edge}_s"])
            between = float(row[f"transition_in_{input_edge}_s"])
        except (KeyError, TypeError, ValueError):
            raise CharacterizeError(f"{where}: a garbled or missing time") from None
        if not all(math.isfinite(value) and value > 0.0 for value in (narrow, between)):
            raise CharacterizeError(f"{where}: times {narrow!r} and {between!r} are not both positive")
        values[(slew, load)] = narrow / between
    slews, loads = sorted({key[0] for key in values}), sorted({key[1] for key in values})
    if len(slews) < 2 or len(loads) < 2 or len(values) != len(slews) * len(loads):
        raise CharacterizeError(f"{path}: the grid of {related_pin} to {pin} is not a full table of two slews and loads or more")
    return slews, loads, [[values[(slew, load)] for load in loads] for slew in slews]
