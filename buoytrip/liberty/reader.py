import gzip
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kits import BuoytripError


class LibertyError(BuoytripError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    source: str = ""
    line: int = 0

    @property
    def name(self):
        return self.args[0] if self.args else None

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def find_all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex_all(self, name):
        return [args for key, args in self.complex if key == name]


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"liberty file not found: {path}")
    if path.name.endswith(".gz"):
        with gzip.open(path, "rt", encoding="utf-8", errors="replace") as stream:
            return stream.read()
    return path.read_text(encoding="utf-8", errors="replace")


_TOKEN = re.compile(
    r"""
    (?P<space>(?:\s+|/\*.*?\*/|\\[ \t]*\r?\n)+)
    | (?P<string>"(?:[^"\\]|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>(?:[^\s(){}:;,"/\\]|/(?!\*)|\\(?![ \t]*\r?\n))+)
    | (?P<bad>.)
    """,
    re.VERBOSE | re.DOTALL,
)

_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


class _Lexer:
    def __init__(self, text, source, start=0, first_line=1):
        self.text = text
        self.source = source
        self.start = start
        self.first_line = first_line
        self.matches = _TOKEN.finditer(text, start)
        self.pending = None
        self.position = start
        self.counted_to = start
        self.counted_lines = 0

    def line(self, position=None):
        if position is None:
            position = self.position

        # count forward from the last answer to keep a full parse linear
        if position < self.counted_to:
            return self.first_line + self.text.count("\n", self.start, position)
        self.counted_lines += self.text.count("\n", self.counted_to, position)
        self.counted_to = position
        return self.first_line + self.counted_lines

    def fail(self, message, position=None):
        raise LibertyError(f"{self.source}:{self.line(position)}: {message}")

    def _next_raw(self):
        for match in self.matches:
            kind = match.lastgroup
            if kind == "space":
                continue
            if kind == "bad":
                self.fail(f"unexpected character {match.group()!r}", match.start())
            return kind, match.group(), match.start()
        return "end", "", len(self.text)

    def peek(self):
        if self.pending is None:
            self.pending = self._next_raw()
        return self.pending

    def take(self):
        token = self.peek()
        self.pending = None
        self.position = token[2]
        return token

    def expect(self, value):
        kind, text, position = self.take()
        if kind != "punct" or text != value:
            self.fail(f"expected {value!r}, found {text or 'end of file'!r}", position)
        return position


def _value(kind, text):
    if kind == "string":
        return _CONTINUATION.sub("", text[1:-1]).replace('\\"', '"')
    return text


def _parse_args(lexer):
    args = []
    kind, text, position = lexer.peek()
    if text == ")" and kind == "punct":
        lexer.take()
        return args
    while True:
        kind, text, position = lexer.take()
        if kind not in ("word", "string"):
            lexer.fail(f"expected an argument, found {text or 'end of file'!r}", position)
        args.append(_value(kind, text))
        kind, text, position = lexer.take()
        if kind == "punct" and text == ")":
            return args
        if not (kind == "punct" and text == ","):
            lexer.fail(f"expected ',' or ')', found {text or 'end of file'!r}", position)


def _skip_semicolon(lexer):
    kind, text, _ = lexer.peek()
    if kind == "punct" and text == ";":
        lexer.take()


def _parse_body(lexer, group, stop_at_first_cell=False):
    while True:
        kind, text, position = lexer.take()
        if kind == "punct" and text == "}":
            return True
        if kind == "punct" and text == ";":
            continue
        if kind == "end":
            lexer.fail(f"group {group.kind} opened on line {group.line} is not closed", position)
        if kind != "word":
            lexer.fail(f"expected a statement, found {text!r}", position)
        name = text

        kind, text, position = lexer.take()
        if kind == "punct" and text == ":":
            kind, text, position = lexer.take()
            if kind not in ("word", "string"):
                lexer.fail(f"attribute {name} has no value", position)
            group.attributes[name] = _value(kind, text)
            _skip_semicolon(lexer)
            continue
        if not (kind == "punct" and text == "("):
            lexer.fail(f"expected ':' or '(' after {name}, found {text or 'end of file'!r}", position)

        # the lazy lexer never reads past this point, so the cells are never tokenized
        if stop_at_first_cell and name == "cell":
            return False

        line = lexer.line(position)
        args = _parse_args(lexer)
        kind, text, _ = lexer.peek()
        if kind == "punct" and text == "{":
            lexer.take()
            child = Group(name, args, source=group.source, line=line)
            _parse_body(lexer, child)
            group.groups.append(child)
        else:
            group.complex.append((name, args))
            _skip_semicolon(lexer)


def _parse_group(lexer, stop_at_first_cell=False):
    kind, name, position = lexer.take()
    if kind != "word":
        lexer.fail(f"expected a group, found {name or 'end of file'!r}", position)
    line = lexer.line(position)
    lexer.expect("(")
    args = _parse_args(lexer)
    lexer.expect("{")
    group = Group(name, args, source=lexer.source, line=line)
    closed = _parse_body(lexer, group, stop_at_first_cell)
    return group, closed


def parse(text, source="", stop_at_first_cell=False):
    lexer = _Lexer(text, source)
    group, closed = _parse_group(lexer, stop_at_first_cell)
    if group.kind != "library":
        lexer.fail(f"expected a library group, found {group.kind}", 0)
    if closed:
        kind, text, position = lexer.take()
        if kind != "end":
            lexer.fail(f"unexpected {text!r} after the library group", position)
    return group


def parse_cell(text, cell, source=""):
    pattern = re.compile(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", re.MULTILINE)
    match = pattern.search(text)
    if match is None:
        raise LibertyError(f"{source}: no cell {cell}")
    start = match.start() + len(match.group()) - len(match.group().lstrip())
    lexer = _Lexer(text, source, start, text.count("\n", 0, start) + 1)
    group, _ = _parse_group(lexer)
    return group
