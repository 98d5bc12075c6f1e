"""Chain-only Liberty copies of cells that a chain holds in one side state.

OpenSTA 3.1 gives an output pin the largest transition of every timing group of an arc, even when
constants on the side inputs disable all but one, and the next stage would see the slew of the worst
state. A held cell is timed with a copy of its library in which that arc keeps only the group of the
held state, and OpenSTA still does its own effective capacitance and delay calculation.
"""

import re
from dataclasses import dataclass

from ..characterize.caseanalysis import CaseAnalysisError, state_of
from ..kits import BuoytripError
from ..liberty.reader import LibertyError, parse


class HeldError(BuoytripError):
    pass


@dataclass(frozen=True)
class Hold:
    cell: str
    input: str
    output: str
    ties: tuple       # ((pin, 0 or 1), ...), sorted by pin

    @property
    def state(self):
        return " ".join(f"{pin}={value}" for pin, value in self.ties)

    def describe(self):
        return f"{self.input}->{self.output} at {self.state}"


def holds(stages, what):
    """{(library, cell): Hold} of every stage held in a side state"""
    found = {}
    for stage in stages:
        if not stage.ties:
            continue
        key = (stage.library, stage.cell)
        hold = Hold(stage.cell, stage.input, stage.output, tuple(sorted(stage.ties)))
        other = found.setdefault(key, hold)
        if other != hold:
            raise HeldError(f"{what}: {stage.cell} of {stage.library} is held at {other.describe()} "
                            f"and at {hold.describe()}, but its copy can hold one state only")

    # the copy replaces the cell for every instance, free ones included
    for stage in stages:
        key = (stage.library, stage.cell)
        if not stage.ties and key in found:
            raise HeldError(f"{what}: {stage.cell} of {stage.library} is held at {found[key].describe()} "
                            f"in one stage and not held in another, whose tables the copy would change too")
    return found


# structure of the text

_TOKEN = re.compile(
    r"""
    (?P<space>(?:\s+|/\*.*?\*/|\\[ \t]*\r?\n)+)
    | (?P<string>"(?:[^"\\]|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>(?:[^\s(){}:;,"/\\]|/(?!\*)|\\(?![ \t]*\r?\n))+)
    """,
    re.VERBOSE | re.DOTALL,
)


@dataclass
class _Span:
    kind: str
    name: str
    start: int        # first character of the group's name
    end: int          # one past its closing brace
    attributes: dict
    children: list
    spans: dict = None   # attribute -> (start, end) of its statement, semicolon included


def _unquote(kind, text):
    return text[1:-1] if kind == "string" else text


def _tokens(text):
    for match in _TOKEN.finditer(text):
        if match.lastgroup != "space":
            yield match.lastgroup, match.group(), match.start(), match.end()


def _structure(text):
    """the group tree of a library that libparse has accepted, with the character span of each group"""
    root = _Span("", "", 0, len(text), {}, [], {})
    stack = [root]
    statement = []
    for token in _tokens(text):
        kind, value, position, _ = token
        if (kind, value) == ("punct", "{"):
            head = statement[0]
            name = statement[2] if len(statement) >= 4 else None
            group = _Span(head[1], _unquote(*name[:2]) if name else "", head[2], 0, {}, [], {})
            stack[-1].children.append(group)
            stack.append(group)
            statement = []
        elif (kind, value) == ("punct", "}"):
            stack.pop().end = position + 1
            statement = []
        elif (kind, value) == ("punct", ";"):
            statement = []
        else:
            # an attribute or complex attribute can go without its semicolon
            if statement and statement[-1][:2] == ("punct", ")") and kind == "word":
                statement = []
            statement.append(token)
            if len(statement) == 3 and statement[1][:2] == ("punct", ":"):
                stack[-1].attributes[statement[0][1]] = _unquote(*statement[2][:2])
                end = statement[2][3]
                semicolon = re.match(r"[ \t]*;", text[end:])
                stack[-1].spans[statement[0][1]] = (statement[0][2], end + (semicolon.end() if semicolon else 0))
                statement = []
    return root


def _cut(text, start, end):
    """the span of a group widened to its whole lines when nothing else shares them"""
    line_start = text.rfind("\n", 0, start) + 1
    if not text[line_start:start].strip():
        start = line_start
    line_end = text.find("\n", end)
    line_end = len(text) if line_end < 0 else line_end + 1
    if not text[end:line_end].strip():
        end = line_end
    return start, end


def _removed(hold, library, source):
    """spans of the timing groups of hold's arc that the held state rules out, and of the kept group's condition

    The kept group loses its when and sdf_cond, so that it is the arc's one unconditional group and the
    SDF carries it as a plain IOPATH, which Icarus reads."""
    where = f"{source}: {hold.cell} {hold.describe()}"
    cells = [group for group in library.children if group.kind == "cell" and group.name == hold.cell]
    if len(cells) != 1:
        raise HeldError(f"{where}: the library has {len(cells) or 'no'} cells {hold.cell}")
    pins = [group for group in cells[0].children if group.kind == "pin" and group.name == hold.output]
    if len(pins) != 1:
        raise HeldError(f"{where}: the cell has {len(pins) or 'no'} pins {hold.output}")
    timings = [group for group in pins[0].children
               if group.kind == "timing" and group.attributes.get("related_pin", "").strip() == hold.input]
    if not timings:
        raise HeldError(f"{where}: no timing from {hold.input} to {hold.output}")
    if all("when" not in group.attributes for group in timings):
        return []

    ties = dict(hold.ties)
    kept, removed = [], []
    for group in timings:
        when = group.attributes.get("when")
        if when is None:
            removed.append(group)
            continue
        try:
            state = state_of(when)
        except CaseAnalysisError as error:
            raise HeldError(f"{where}: {error}") from None
        loose = sorted(pin for pin in state if pin not in ties)
        if loose:
            raise HeldError(f"{where}: when {when!r} names {' and '.join(loose)}, which is not tied")
        (kept if all(ties[pin] == value for pin, value in state.items()) else removed).append(group)
    if len(kept) != 1:
        whens = ", ".join(repr(group.attributes["when"]) for group in kept)
        raise HeldError(f"{where}: {len(kept)} timing groups hold in this state{': ' + whens if kept else ''}")
    conditions = [kept[0].spans[name] for name in ("when", "sdf_cond") if name in kept[0].spans]
    return [(group.start, group.end) for group in removed] + conditions


def held_text(text, holds, source):
    """the library text with each held arc left with only the timing group of its held state"""
    by_cell = {}
    for hold in holds:
        other = by_cell.setdefault(hold.cell, hold)
        if other != hold:
            raise HeldError(f"{source}: {hold.cell} is held at {other.describe()} and at {hold.describe()}")
    held = ", ".join(f"{hold.cell} {hold.describe()}" for hold in by_cell.values()) or "no cell"

    try:
        library = parse(text, source)
    except LibertyError as error:
        raise HeldError(f"{error} (holding {held})") from None
    structure = [group for group in _structure(text).children if group.kind == "library"]
    if len(structure) != 1:
        raise HeldError(f"{source}: {len(structure)} library groups (holding {held})")

    spans = []
    notes = []
    for hold in by_cell.values():
        removed = _removed(hold, structure[0], source)
        if removed:
            spans += [_cut(text, start, end) for start, end in removed]
            notes.append(f"/* chain-only copy of {library.name}: {hold.cell} holds only the timing group of "
                         f"{hold.input} at {hold.state}, without its condition, written by buoytrip.paths.held */\n")
    if not spans:
        return text

    spans.sort()
    pieces = []
    position = 0
    for start, end in spans:
        pieces.append(text[position:start])
        position = end
    pieces.append(text[position:])
    result = "".join(notes) + "".join(pieces)

    try:
        parse(result, source)
    except LibertyError as error:
        raise HeldError(f"the copy holding {held} does not parse: {error}") from None
    return result
