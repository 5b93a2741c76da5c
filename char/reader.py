"""Reading Liberty text."""

import re

from .spice import CharError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\[ \t]*\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise CharError(f"expected one {kind} {name or ''} in {self.kind} {' '.join(self.names)}, found {len(found)}")
        return found[0]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise CharError(f"unreadable Liberty at character {position}")
            return
        position = match.end()
        comment, string, symbol, _, word = match.groups()
        if string is not None:
            yield string[1:-1]
        elif symbol is not None:
            yield symbol
        elif word is not None:
            yield word


def parse(text):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(stream) or stream[position] != symbol:
            found = stream[position] if position < len(stream) else "the end"
            raise CharError(f"Liberty: expected '{symbol}', found '{found}' at token {position}")
        position += 1

    def statement(parent):
        nonlocal position
        name = stream[position]
        position += 1
        if stream[position] == ":":
            position += 1
            parent.attributes[name] = stream[position]
            position += 1
            if position < len(stream) and stream[position] == ";":
                position += 1
            return
        expect("(")
        values = []
        while stream[position] != ")":
            if stream[position] != ",":
                values.append(stream[position])
            position += 1
        expect(")")
        if position < len(stream) and stream[position] == "{":
            position += 1
            group = Group(name, values)
            while stream[position] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            parent.complex.setdefault(name, []).append(values)
            if position < len(stream) and stream[position] == ";":
                position += 1

    root = Group("root", [])
    try:
        statement(root)
    except IndexError:
        raise CharError("Liberty ends inside a group") from None
    if position != len(stream) or len(root.groups) != 1:
        raise CharError("Liberty has text after its library group")
    return root.groups[0]


def values(table):
    rows = table.complex.get("values")
    if not rows:
        raise CharError(f"table {table.kind} has no values")
    try:
        return [[float(item) for item in line.replace(",", " ").split()] for line in rows[0]]
    except ValueError as error:
        raise CharError(f"table {table.kind} holds a value that is no number: {error}") from None


def index_points(table, name):
    """The numbers of one index of a table, as written."""
    entries = table.complex.get(name)
    if not entries:
        raise CharError(f"table {table.kind} has no {name}")
    try:
        return [float(item) for item in entries[0][0].replace(",", " ").split()]
    except ValueError as error:
        raise CharError(f"table {table.kind} has an {name} that is no number: {error}") from None


def min_pulse_widths(cell, where):
    """{(level, CLK slew in ns): width in s} of a cell's min_pulse_width, level 1 for the high pulse."""
    for group in cell.one("pin", "CLK").find("timing"):
        if group.attributes.get("timing_type") != "min_pulse_width":
            continue
        widths = {}
        for level, table_name in ((1, "rise_constraint"), (0, "fall_constraint")):
            table = group.one(table_name)
            slews = index_points(table, "index_1")
            row = values(table)[0]
            if len(slews) != len(row):
                raise CharError(f"{where}: {cell.names[0]} {table_name} has {len(slews)} slews and {len(row)} values")
            for slew, width in zip(slews, row):
                widths[(level, slew)] = width * 1e-9
        return widths
    raise CharError(f"{where}: {cell.names[0]} has no min_pulse_width on CLK")
