"""SDF from OpenSTA's write_sdf, made fit for Icarus and carrying the project's net delays.

The net delays between libraries are the project's threshold extension, and a negative one is
folded into the IOPATH entries of the cell that it ends on, so that the path keeps its total and no
tool sees a negative INTERCONNECT (plan, "SDF and Verilog").
"""

import csv
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

from ..kits import BuoytripError

ELEMENTS = ("min", "typ", "max")
EDGES = ("rise", "fall")
EDGE_OF = {"posedge": "rise", "negedge": "fall"}
_OTHER = {"rise": "fall", "fall": "rise"}

_TOKEN = re.compile(r'\s*(?:(\()|(\))|("(?:[^"\\]|\\.)*")|([^\s()"]+))')
_TERM = re.compile(r"([A-Za-z_][A-Za-z0-9_\[\]]*) == 1'b([01])")


class SdfError(BuoytripError):
    pass


# parse and write

def parse(text):
    """the SDF as nested lists of atoms"""
    stack = [[]]
    position = 0
    while True:
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise SdfError(f"unreadable SDF text at {text[position:position + 40]!r}")
            break
        position = match.end()
        opening, closing, string, atom = match.groups()
        if opening:
            stack.append([])
        elif closing:
            if len(stack) == 1:
                raise SdfError("unbalanced ')' in SDF")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(string or atom)
    if len(stack) != 1:
        raise SdfError("unbalanced '(' in SDF")
    top = stack[0]
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise SdfError("the SDF is not one DELAYFILE")
    return top[0]


def _flat(item):
    return all(not isinstance(part, list) or all(not isinstance(inner, list) for inner in part) for part in item)


def _inline(item):
    return "(" + " ".join(part if not isinstance(part, list) else _inline(part) for part in item) + ")"


def _lines(item, indent, out):
    if _flat(item):
        out.append(" " * indent + _inline(item))
        return
    head = []
    rest = list(item)
    while rest and not isinstance(rest[0], list):
        head.append(rest.pop(0))
    out.append(" " * indent + "(" + " ".join(head))
    for part in rest:
        if isinstance(part, list):
            _lines(part, indent + 1, out)
        else:
            out.append(" " * (indent + 1) + part)
    out.append(" " * indent + ")")


def write(tree):
    out = []
    _lines(tree, 0, out)
    return "\n".join(out) + "\n"


# triples

def _decimal(text, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise SdfError(f"{what}: {text!r} is not a number") from None
    if not value.is_finite():
        raise SdfError(f"{what}: {text!r} is not finite")
    return value


@dataclass
class Triple:
    values: list          # Decimal per element, min typ max
    places: int           # decimals written

    def text(self):
        return "(" + ":".join(f"{value + 0:.{self.places}f}" for value in self.values) + ")"


def read_triple(item, what):
    if not isinstance(item, list) or len(item) != 1 or isinstance(item[0], list):
        raise SdfError(f"{what}: {item!r} is not a min:typ:max triple")
    parts = item[0].split(":")
    if len(parts) != 3 or not all(parts):
        raise SdfError(f"{what}: {item[0]!r} is not a full min:typ:max triple")
    values = [_decimal(part, what) for part in parts]
    places = {max(0, -value.as_tuple().exponent) for value in values}
    return Triple(values, max(places))


def _triple_item(triple):
    return [triple.text()[1:-1]]


# the design around the SDF

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    arcs: dict            # (from pin, to pin, sdf_cond or None) -> timing_sense
    ties: dict            # pin -> 0 or 1


@dataclass(frozen=True)
class Design:
    top: str
    instances: dict       # name -> Instance
    input_ports: frozenset
    output_ports: frozenset
    loop_out: str = None  # the output port of a broken ring, which feeds stage 1 in the closed ring


@dataclass
class Entry:
    """one IOPATH of a load instance, perhaps under a COND, perhaps split by input edge"""

    instance: str
    item: list            # the IOPATH list in the tree
    condition: str        # None for an unconditional IOPATH
    sense: str
    decided: object = None  # True, False or None (not decided by ties)

    @property
    def source(self):
        port = self.item[1]
        return port[1] if isinstance(port, list) else port

    @property
    def input_edge(self):
        port = self.item[1]
        return EDGE_OF[port[0]] if isinstance(port, list) else None

    @property
    def output(self):
        return self.item[2]

    def label(self):
        port = self.item[1]
        source = f"({port[0]} {port[1]})" if isinstance(port, list) else port
        prefix = f"COND {self.condition} " if self.condition else ""
        return f"{prefix}IOPATH {source} {self.output}"

    def triples(self, what):
        values = self.item[3:]
        if len(values) == 1:
            values = values * 2
        if len(values) != 2:
            raise SdfError(f"{what}: {self.label()} has {len(self.item) - 3} value triples, not 1 or 2")
        return [read_triple(value, f"{what}: {self.label()}") for value in values]

    def set_triples(self, triples):
        del self.item[3:]
        self.item.extend(_triple_item(triple) for triple in triples)


@dataclass
class Record:
    kind: str             # fold, loop_out or resolve
    instance: str
    pin: str
    edge: str
    element: str
    amount: object        # Decimal, or None for a resolution
    entry: str
    before: Decimal
    after: Decimal


@dataclass
class Folded:
    tree: list
    records: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)   # (driver, load) -> {edge: [min, typ, max]}: the project's values in ns

    def text(self):
        return write(self.tree)

    @property
    def folds(self):
        return [record for record in self.records if record.kind in ("fold", "loop_out")]

    @property
    def resolutions(self):
        return [record for record in self.records if record.kind == "resolve"]


def condition_value(condition, ties, what):
    """True or False where the tied pins decide an SDF condition, None where they do not"""
    terms = [term.strip() for term in condition.split("&&")]
    values = []
    for term in terms:
        match = _TERM.fullmatch(term)
        if not match:
            raise SdfError(f"{what}: condition {condition!r} is not a conjunction of PIN == 1'bV terms")
        pin, level = match.group(1), int(match.group(2))
        values.append(None if pin not in ties else ties[pin] == level)
    if any(value is False for value in values):
        return False
    if all(value is True for value in values):
        return True
    return None


# the steps

def _cells(tree):
    return [item for item in tree[1:] if isinstance(item, list) and item and item[0] == "CELL"]


def _field(cell, key, what):
    found = [item for item in cell[1:] if isinstance(item, list) and item and item[0] == key]
    if len(found) != 1:
        raise SdfError(f"{what}: {len(found)} {key} fields")
    return found[0]


def _absolute(cell, what):
    delays = [item for item in cell[1:] if isinstance(item, list) and item and item[0] == "DELAY"]
    if len(delays) != 1:
        raise SdfError(f"{what}: {len(delays)} DELAY fields")
    absolute = [item for item in delays[0][1:] if isinstance(item, list) and item and item[0] == "ABSOLUTE"]
    if len(absolute) != 1 or len(delays[0]) != 2:
        raise SdfError(f"{what}: DELAY holds other than one ABSOLUTE")
    return absolute[0]


def complete_conditions(tree):
    """VOLTAGE, PROCESS and TEMPERATURE with typ filled in, which Icarus needs and write_sdf leaves out"""
    for item in tree[1:]:
        if not isinstance(item, list) or not item or item[0] not in ("VOLTAGE", "PROCESS", "TEMPERATURE"):
            continue
        if len(item) != 2 or isinstance(item[1], list):
            raise SdfError(f"{item[0]} is not one triple: {item!r}")
        quoted = item[1].startswith('"') and item[1].endswith('"') and len(item[1]) > 1
        parts = (item[1][1:-1] if quoted else item[1]).split(":")
        if len(parts) == 1:
            parts = parts * 3
        if len(parts) != 3 or not parts[0] or not parts[2]:
            raise SdfError(f"{item[0]} {item[1]!r} is not a min:typ:max triple")
        low, high = _decimal(parts[0], item[0]), _decimal(parts[2], item[0])
        typ = _decimal(parts[1], item[0]) if parts[1] else (low + high) / 2
        text = ":".join(f"{value:f}" for value in (low, typ, high))
        item[1] = f'"{text}"' if quoted else text


def instance_entries(design, tree):
    """Entry list per instance, with the sense of each arc and the decision of each COND"""
    entries = {}
    top = None
    for cell in _cells(tree):
        instance = _field(cell, "INSTANCE", "CELL")
        celltype = _field(cell, "CELLTYPE", "CELL")
        name = instance[1] if len(instance) == 2 else None
        what = f"instance {name or '(top)'}"
        if len(instance) > 2 or len(celltype) != 2:
            raise SdfError(f"{what}: unreadable INSTANCE or CELLTYPE")
        if name is None:
            if top is not None:
                raise SdfError("two CELLs of the top level")
            top = _absolute(cell, what)
            continue
        if name not in design.instances:
            raise SdfError(f"{what} is not in the design")
        if name in entries:
            raise SdfError(f"{what} has two CELLs")
        known = design.instances[name]
        if celltype[1].strip('"') != known.cell:
            raise SdfError(f"{what} is a {celltype[1]} in the SDF and a {known.cell} in the design")
        found = []
        absolute = _absolute(cell, what)
        for item in absolute[1:]:
            if not isinstance(item, list) or not item:
                raise SdfError(f"{what}: unreadable delay entry {item!r}")
            condition = None
            if item[0] == "COND":
                if not isinstance(item[-1], list) or any(isinstance(part, list) for part in item[1:-1]):
                    raise SdfError(f"{what}: unreadable COND entry")
                condition = " ".join(item[1:-1])
                path = item[-1]
            else:
                path = item
            if path[0] != "IOPATH" or len(path) < 4:
                raise SdfError(f"{what}: {path[0]} entries are not read")
            if isinstance(path[1], list) or isinstance(path[2], list):
                raise SdfError(f"{what}: write_sdf gave an edge-qualified IOPATH, which is not read")
            decided = None if condition is None else condition_value(condition, known.ties, what)
            key = (path[1], path[2], condition)
            if key not in known.arcs:
                raise SdfError(f"{what}: {known.cell} has no arc {path[1]} to {path[2]}"
                               + (f" when {condition}" if condition else ""))
            entry = Entry(name, path, condition, known.arcs[key], decided)
            entry.triples(what)
            found.append(entry)
        entries[name] = found
    if top is None:
        raise SdfError("no CELL of the top level")
    return top, entries


def resolve(entries, records, what="SDF"):
    """each COND decided true by the ties gives its values to the unconditional IOPATH"""
    for name, found in entries.items():
        pairs = {(entry.source, entry.output) for entry in found}
        for source, output in sorted(pairs):
            true = [entry for entry in found if (entry.source, entry.output) == (source, output) and entry.decided]
            plain = [entry for entry in found if (entry.source, entry.output) == (source, output)
                     and entry.condition is None]
            if not true:
                continue
            where = f"{what}: instance {name}, {source} to {output}"
            if len(true) > 1:
                raise SdfError(f"{where}: the ties satisfy {len(true)} conditions")
            if len(plain) != 1:
                raise SdfError(f"{where}: {len(plain)} unconditional IOPATH entries to take the resolved values")
            before = plain[0].triples(where)
            after = true[0].triples(where)
            plain[0].set_triples(after)
            for edge, old, new in zip(EDGES, before, after):
                for element, old_value, new_value in zip(ELEMENTS, old.values, new.values):
                    records.append(Record("resolve", name, source, edge, element, None,
                                          f"{true[0].label()} into {plain[0].label()}", old_value, new_value))


def split(tree, entries):
    """non-unate IOPATHs as a posedge and a negedge entry with the same values"""
    by_item = {id(entry.item): entry for found in entries.values() for entry in found}
    for cell in _cells(tree):
        absolute = _absolute(cell, "CELL")
        items = []
        for item in absolute[1:]:
            path = item[-1] if item[0] == "COND" else item
            entry = by_item.get(id(path))
            if entry is None or entry.sense != "non_unate":
                items.append(item)
                continue
            edged = []
            for edge in ("posedge", "negedge"):
                new = ["IOPATH", [edge, entry.source], entry.output, *[list(part) for part in path[3:]]]
                edged.append(Entry(entry.instance, new, entry.condition, entry.sense, entry.decided))
                items.append(item[:-1] + [new] if item[0] == "COND" else new)
            found = entries[entry.instance]
            position = found.index(entry)
            found[position:position + 1] = edged
        absolute[1:] = items


def receives(entry, edge):
    """the output edges of an entry whose values an input edge of its source pin sets"""
    if entry.input_edge is not None:
        return list(EDGES) if entry.input_edge == edge else []
    if entry.sense == "positive_unate":
        return [edge]
    if entry.sense == "negative_unate":
        return [_OTHER[edge]]
    raise SdfError(f"{entry.instance}: {entry.label()} is non-unate and was not split")


def _add(entry, output_edges_amounts, kind, pin, net_edge, records, what):
    """add Decimal amounts per element to the given output edges of an entry"""
    triples = entry.triples(what)
    for output_edge, amounts in output_edges_amounts:
        triple = triples[EDGES.index(output_edge)]
        for position, (element, amount) in enumerate(zip(ELEMENTS, amounts)):
            if amount is None:
                continue
            before = triple.values[position]
            after = before + amount
            if after < 0:
                raise SdfError(f"{what}: {amount:f} ns on the {net_edge} edge is larger than the {output_edge} "
                               f"{element} entry {before:f} ns of {entry.instance} {entry.label()} that it would fold into")
            triple.values[position] = after
            records.append(Record(kind, entry.instance, pin, net_edge, element, amount,
                                  f"{entry.label()} {output_edge}", before, after))
    entry.set_triples(triples)


def fold(text, design, interconnect):
    """Folded SDF: write_sdf's text with the project's net delays, negative ones folded

    interconnect maps (driver pin, load pin) to {edge: (min, typ, max)} in seconds, the project's
    value of each net between instances and at a broken ring's loop_out."""
    tree = parse(text)
    records = []
    complete_conditions(tree)
    top, entries = instance_entries(design, tree)
    resolve(entries, records)
    split(tree, entries)

    # the nets of the top level
    nets = [item for item in top[1:] if isinstance(item, list) and item and item[0] == "INTERCONNECT"]
    if len(nets) != len(top) - 1:
        raise SdfError("the top level holds entries other than INTERCONNECT")
    loads = {}
    for item in nets:
        if len(item) not in (4, 5) or isinstance(item[1], list) or isinstance(item[2], list):
            raise SdfError(f"unreadable INTERCONNECT {item!r}")
        loads.setdefault(item[1], []).append(item[2])
    used = set()
    written_nets = {}
    for item in nets:
        driver, load = item[1], item[2]
        what = f"INTERCONNECT {driver} {load}"
        written = [read_triple(value, what) for value in (item[3:] if len(item) == 5 else item[3:] * 2)]
        places = written[0].places
        if driver in design.input_ports:
            continue
        if "/" not in driver:
            raise SdfError(f"{what}: {driver} is neither an instance pin nor an input port")
        if (driver, load) in interconnect:
            used.add((driver, load))
            values = interconnect[(driver, load)]
            triples = []
            for edge in EDGES:
                if edge not in values or len(values[edge]) != 3:
                    raise SdfError(f"{what}: no min, typ and max value of the {edge} edge")
                triples.append(Triple([_decimal(f"{value * 1e9:.{places}f}", what) for value in values[edge]], places))
            written_nets[(driver, load)] = {edge: list(triple.values) for edge, triple in zip(EDGES, triples)}
        elif "/" in load:
            raise SdfError(f"{what}: the project gives no value for this net")
        else:
            triples = written
        item[3:] = [_triple_item(triple) for triple in triples]

        # an output port: only a broken ring's loop_out may carry a term, and only a negative one folds; the
        # project's value of a wired port net is its wire delay, which stays where it is
        if "/" not in load:
            if load not in design.output_ports:
                raise SdfError(f"{what}: {load} is neither an instance pin nor an output port")
            if all(value == 0 for triple in triples for value in triple.values):
                continue
            if (load != design.loop_out and (driver, load) in interconnect
                    and all(value >= 0 for triple in triples for value in triple.values)):
                continue
            if load != design.loop_out:
                raise SdfError(f"{what}: a threshold term of "
                               f"{', '.join(f'{value:f}' for triple in triples for value in triple.values)} ns "
                               f"at output port {load}, which no net has")
            if any(value < 0 for triple in triples for value in triple.values) and loads[driver] != [load]:
                raise SdfError(f"{what}: loop_out is not the only load of {driver}, so its negative term has no "
                               f"single driver path to fold into")
            instance, pin = driver.split("/")
            if instance not in design.instances:
                raise SdfError(f"{what}: {instance} is not in the design")
            # a tied input never switches, so its entries (zero where OpenSTA disables them) take no fold
            tied = design.instances[instance].ties
            targets = [entry for entry in entries.get(instance, [])
                       if entry.output == pin and entry.decided is not False and entry.source not in tied]
            _fold_net(item, triples, targets, "loop_out", driver, records, what,
                      lambda entry, edge: [edge])
            continue

        instance, pin = load.split("/")
        targets = [entry for entry in entries.get(instance, []) if entry.source == pin and entry.decided is not False]
        _fold_net(item, triples, targets, "fold", load, records, what, receives)

    stale = set(interconnect) - used
    if stale:
        raise SdfError(f"the project gives values for nets that the SDF does not hold: {sorted(stale)}")
    return Folded(tree, records, written_nets)


def _fold_net(item, triples, targets, kind, pin, records, what, outputs_of):
    for edge, triple in zip(EDGES, triples):
        amounts = [value if value < 0 else None for value in triple.values]
        if all(amount is None for amount in amounts):
            continue
        taken = False
        for entry in targets:
            outputs = outputs_of(entry, edge)
            if outputs:
                _add(entry, [(output, amounts) for output in outputs], kind, pin, edge, records, what)
                taken = True
        if not taken:
            raise SdfError(f"{what}: no IOPATH entry takes the negative {edge} value")
        triple.values = [Decimal(0).quantize(value) if value < 0 else value for value in triple.values]
    item[3:] = [_triple_item(triple) for triple in triples]


# the fold list

COLUMNS = ("kind", "instance", "pin", "edge", "element", "amount_ns", "entry", "before_ns", "after_ns")


def write_records(records, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for record in records:
            writer.writerow([record.kind, record.instance, record.pin, record.edge, record.element,
                             "" if record.amount is None else f"{record.amount:f}", record.entry,
                             f"{record.before:f}", f"{record.after:f}"])


# the path as Icarus and read_sdf see it

def unconditional(tree, instance, source, output, input_edge):
    """the IOPATH entry that Icarus annotates for an input edge, which ignores COND entries"""
    found = []
    for cell in _cells(tree):
        name = _field(cell, "INSTANCE", "CELL")
        if len(name) != 2 or name[1] != instance:
            continue
        for item in _absolute(cell, f"instance {instance}")[1:]:
            if item[0] != "IOPATH" or item[2] != output:
                continue
            port = item[1]
            if isinstance(port, list):
                if port[1] == source and EDGE_OF[port[0]] == input_edge:
                    found.append(item)
            elif port == source:
                found.append(item)
    if len(found) != 1:
        raise SdfError(f"instance {instance}: {len(found)} unconditional IOPATH entries {source} to {output} "
                       f"for a {input_edge} input")
    return Entry(instance, found[0], None, "")


def interconnect_value(tree, driver, load, edge):
    top = [cell for cell in _cells(tree) if len(_field(cell, "INSTANCE", "CELL")) == 1]
    if len(top) != 1:
        raise SdfError("no single CELL of the top level")
    found = [item for item in _absolute(top[0], "top")[1:] if item[0] == "INTERCONNECT" and item[1:3] == [driver, load]]
    if len(found) != 1:
        raise SdfError(f"{len(found)} INTERCONNECT entries {driver} {load}")
    values = found[0][3:] if len(found[0]) == 5 else found[0][3:] * 2
    return read_triple(values[EDGES.index(edge)], f"INTERCONNECT {driver} {load}")
