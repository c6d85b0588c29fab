"""A reader of Liberty text, enough for the files that we write: groups, simple and complex attributes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.|\\\n)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.all(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {what}, not one")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): no {name}")
        return self.attributes[name]


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"cannot read from '{text[position:position + 20]}'")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        tokens.append(token)
    return tokens


def _unquote(token):
    if token.startswith('"'):
        return re.sub(r"\\\n", "", token[1:-1])
    return token


def parse(text):
    tokens = _tokens(text)
    at = 0

    def peek():
        if at >= len(tokens):
            raise LibertyError("the text ends inside a statement")
        return tokens[at]

    def take(expected=None):
        nonlocal at
        token = peek()
        if expected is not None and token != expected:
            raise LibertyError(f"'{expected}' expected, '{token}' found")
        at += 1
        return token

    def statements(group):
        while at < len(tokens) and tokens[at] != "}":
            name = take()
            if peek() == ":":
                take(":")
                value = take()
                take(";")
                group.attributes[name] = _unquote(value)
                continue
            take("(")
            args = []
            while peek() != ")":
                token = take()
                if token != ",":
                    args.append(_unquote(token))
            take(")")
            if at < len(tokens) and tokens[at] == "{":
                take("{")
                child = Group(name, args)
                statements(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.complex.setdefault(name, []).append(args)

    top = Group("file", [])
    statements(top)
    if at != len(tokens):
        raise LibertyError(f"unexpected '{tokens[at]}'")
    libraries = top.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, not one")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def numbers(text):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: '{text}'") from None


def table(library, group):
    """A table group as (index_1, index_2, values), indices from its template where it gives none. A table
    over one variable, whose template has no variable_2, has index_2 None and one row of values."""
    template = None
    for kind in ("lu_table_template", "power_lut_template"):
        template = template or next((item for item in library.all(kind) if item.args == group.args[:1]), None)
    single = template is not None and "variable_1" in template.attributes and "variable_2" not in template.attributes
    index = {}
    for name in ("index_1",) if single else ("index_1", "index_2"):
        source = group.complex.get(name) or (template.complex.get(name) if template else None)
        if not source:
            raise LibertyError(f"{group.kind} ({', '.join(group.args)}): no {name}")
        index[name] = numbers(source[0][0])
    rows = group.complex.get("values")
    if not rows:
        raise LibertyError(f"{group.kind}: no values")
    values = numpy.array([numbers(row) for row in rows[0]])
    if single:
        if values.shape != (1, len(index["index_1"])):
            raise LibertyError(f"{group.kind}: {values.shape} values for {len(index['index_1'])} indices")
        return numpy.array(index["index_1"]), None, values[0]
    if values.shape != (len(index["index_1"]), len(index["index_2"])):
        raise LibertyError(f"{group.kind}: {values.shape} values for {len(index['index_1'])} x "
                           f"{len(index['index_2'])} indices")
    return numpy.array(index["index_1"]), numpy.array(index["index_2"]), values


def lookup(library, group, first, second):
    """Bilinear interpolation inside the table; a point outside its indices fails."""
    index_1, index_2, values = table(library, group)
    if index_2 is None:
        raise LibertyError(f"{group.kind}: a table over one variable has no second index to look up")
    if not (index_1[0] <= first <= index_1[-1] and index_2[0] <= second <= index_2[-1]):
        raise LibertyError(f"{group.kind}: ({first}, {second}) is outside the table")
    row = numpy.searchsorted(index_1, first, side="right") - 1
    column = numpy.searchsorted(index_2, second, side="right") - 1
    row = min(row, len(index_1) - 2)
    column = min(column, len(index_2) - 2)
    x = (first - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (second - index_2[column]) / (index_2[column + 1] - index_2[column])
    corner = values[row:row + 2, column:column + 2]
    return float((1 - x) * (1 - y) * corner[0, 0] + x * (1 - y) * corner[1, 0]
                 + (1 - x) * y * corner[0, 1] + x * y * corner[1, 1])


def own_capacitance(pin_group, table_name):
    """The capacitance of an output pin that OpenSTA adds to its net before it looks up a table of the
    given edge: rise_capacitance or fall_capacitance, else capacitance, else none."""
    edge = "rise" if "rise" in table_name else "fall"
    for name in (f"{edge}_capacitance", "capacitance"):
        if name in pin_group.attributes:
            return float(pin_group.attributes[name])
    return 0.0


def lookup_external(library, pin_group, timing, table_name, slew, load):
    """A table of an output pin's timing or power group at an external load, as OpenSTA times it."""
    return lookup(library, timing.one(table_name), slew, load + own_capacitance(pin_group, table_name))
