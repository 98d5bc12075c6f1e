"""Ring oscillators: their specification, the broken netlist for OpenSTA and the closed one for ngspice.

A ring of an odd number of inverting stages is broken for OpenSTA at the input of stage 1: port
`loop_in` drives stage 1 and port `loop_out` is the last stage's output, which carries stage 1's
input capacitance. Each ring of the specification is built twice: with its own wire on every net,
and with no wire and three extra loads of the next stage's switching pin on every stage output
(fanout 4), so that pin capacitance sets most of each stage's load.
"""

from dataclasses import dataclass, replace

from .chain import (ChainError, PathDesign, check_used, checked_name, checked_number, checked_table, distinct,
                    instance_line, library_refs, spec_tables, stage_from, wire_from)

LOOP_IN = "loop_in"
LOOP_OUT = "loop_out"
FANOUT = 4
_RING_KEYS = {"name", "libraries", "stage", "wire", "start_slew_ns", "about"}


@dataclass(frozen=True)
class Ring(PathDesign):
    name: str
    base: str         # the specification's name, shared by both builds
    libraries: tuple  # Library.ref in the order OpenSTA reads them
    stages: tuple     # chain.Stage, the ring's wire on each output net
    fanout: int       # 1, or FANOUT with extra loads and no wire
    start_slew_ns: float
    about: str = ""
    out_load_ff = 0.0   # a ring has no port out

    @property
    def input_slew_ns(self):
        return self.start_slew_ns

    def input_net(self, index):
        return LOOP_IN if index == 0 else f"n{index}"

    def output_net(self, index):
        return f"n{index + 1}" if index < len(self.stages) - 1 else LOOP_OUT

    def ports(self):
        return [(LOOP_IN, "I"), (LOOP_OUT, "O")]

    def driven_net(self, index):
        return self.output_net(index)

    def net_loads(self, index):
        """the load pins or ports of the net that a stage drives: loop_out stands for stage 1's input"""
        pins = [f"{load.instance}/{load.input}" for load in self.loads(index)]
        if index + 1 < len(self.stages):
            following = self.stages[index + 1]
            return [f"{following.instance}/{following.input}"] + pins
        return [LOOP_OUT] + pins

    def next_stage(self, index):
        return self.stages[(index + 1) % len(self.stages)]

    def loads(self, index):
        """extra loads on the output net of stage index"""
        return self.copies(index, self.next_stage(index), self.fanout - 1)

    def nets(self):
        """(net, driver stage index, load stage index) of every stage output, the closing net last"""
        return [(self.output_net(index), index, (index + 1) % len(self.stages)) for index in range(len(self.stages))]

    @property
    def first(self):
        return self.stages[0]

    @property
    def last(self):
        return self.stages[-1]

    def path_pins(self):
        """the pins of one lap, as OpenSTA reports them"""
        pins = [LOOP_IN]
        for stage in self.stages:
            pins += [f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"]
        return pins + [LOOP_OUT]


def ring_from(data, where):
    checked_table(data, _RING_KEYS, ("name", "libraries", "stage", "wire"), f"{where}: a ring")
    name = checked_name(data["name"], f"{where}: name")
    where = f"{where}: ring {name}"
    refs = library_refs(data, where)
    wire = wire_from(data["wire"], where)
    slew = checked_number(data.get("start_slew_ns", 0.1), f"{where}: start_slew_ns")
    if not slew > 0.0:
        raise ChainError(f"{where}: start_slew_ns must be greater than 0")
    entries = data["stage"]
    if not isinstance(entries, list) or len(entries) < 3 or len(entries) % 2 == 0:
        raise ChainError(f"{where}: a ring needs an odd number of stages, at least 3")
    stages = []
    for index, entry in enumerate(entries):
        if isinstance(entry, dict) and "wire" in entry:
            raise ChainError(f"{where}: stage {index + 1} gives a wire; the ring's wire is on every net")
        stages.append(stage_from(index, entry, refs, where))

    # loop_in takes the trip points of the library read first, and so does loop_out, which stands for stage 1's input
    if stages[0].library != refs[0]:
        raise ChainError(f"{where}: stage 1 belongs to {stages[0].library}, not to {refs[0]}, the library read first")
    check_used(refs, stages, where)
    about = data.get("about", "")
    wired = tuple(replace(stage, wire=wire) for stage in stages)
    bare = tuple(replace(stage, wire=None) for stage in stages)
    return [
        Ring(name, name, tuple(refs), wired, 1, slew, about),
        Ring(f"{name}_fo{FANOUT}", name, tuple(refs), bare, FANOUT, slew, about),
    ]


def load_rings(path):
    entries = spec_tables(path, "ring", "ring")
    return distinct([ring for entry in entries for ring in ring_from(entry, str(path))], path, "ring")


def verilog(ring, source):
    """the broken ring: port loop_in into stage 1, the last stage's output on port loop_out"""
    nets = [f"n{index}" for index in range(1, len(ring.stages))]
    lines = [
        f"// generated by python3 -m buoytrip rings --verilog from {source}; do not edit",
        f"module {ring.name} ({LOOP_IN}, {LOOP_OUT});",
        f"  input {LOOP_IN};",
        f"  output {LOOP_OUT};",
        f"  wire {', '.join(nets)};",
    ]
    for index, stage in enumerate(ring.stages):
        lines.append(instance_line(ring.model_name(stage), stage.instance, ring.input_net(index),
                                   ring.output_net(index), stage.input, stage.output, stage.ties))
    lines += ring.load_lines()
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
