"""Cell functions in Liberty's syntax, and the timing arcs that they imply."""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(Exception):
    pass


# EXPRESSIONS
# Liberty's operators: ! and postfix ' for not, & * and juxtaposition for and, | + for or, ^ for xor.

def _tokens(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise FunctionError(f"'{text}': unknown symbol '{symbol}'")
        tokens.append(name or constant or symbol)
        position = match.end()
    if text[position:].strip():
        raise FunctionError(f"'{text}': cannot read '{text[position:]}'")
    return tokens


class Expression:
    """A parsed Liberty expression: evaluates on a dict of pin values and lists the pins it reads."""

    def __init__(self, text):
        self.text = text.strip()
        self._tokens = _tokens(self.text)
        if not self._tokens:
            raise FunctionError("empty function")
        self._at = 0
        self._tree = self._or()
        if self._at != len(self._tokens):
            raise FunctionError(f"'{text}': unexpected '{self._tokens[self._at]}'")
        del self._tokens

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"'{self.text}': ends too early")
        self._at += 1
        return token

    # Liberty binds ^ tighter than and, and and tighter than or, as OpenSTA reads it
    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            if self._peek() in ("&", "*"):
                self._take()
            elif self._peek() is None or self._peek() in ("|", "+", ")", "'"):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise FunctionError(f"'{self.text}': unbalanced parenthesis")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if not (token[0].isalpha() or token[0] == "_"):
            raise FunctionError(f"'{self.text}': unexpected '{token}'")
        return ("pin", token)

    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self._tree)
        return found

    def __call__(self, values):
        def walk(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "pin":
                if node[1] not in values:
                    raise FunctionError(f"'{self.text}': no value for pin {node[1]}")
                return int(bool(values[node[1]]))
            if kind == "not":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
        return walk(self._tree)

    def verilog(self):
        def walk(node):
            kind = node[0]
            if kind == "const":
                return f"1'b{node[1]}"
            if kind == "pin":
                return node[1]
            if kind == "not":
                return f"~{walk(node[1])}"
            symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
            return f"({walk(node[1])} {symbol} {walk(node[2])})"
        text = walk(self._tree)
        return text[1:-1] if text.startswith("(") and text.endswith(")") else text


def condition(state):
    """A side state as a Liberty `when` string, pins in the given order."""
    return " & ".join(name if value else f"!{name}" for name, value in state.items())


# CELLS

@dataclass
class Output:
    name: str
    function: Expression
    three_state: Expression = None   # high impedance while true


STATE = ("IQ", "IQN")
LEVELS = {"L": 0, "H": 1}


@dataclass
class Latch:
    """The storage of a sequential cell, as Liberty's latch group with no enable: IQ is cleared while
    clear is true and preset while preset is true, and holds otherwise. Where both are true, IQ and IQN
    take var1 and var2. nets names the netlist's nets that hold IQ and IQN, which a run sets with .ic.
    recovery maps an asynchronous pin to the pin against whose falling edge its release is timed."""
    clear: Expression
    preset: Expression
    var1: int
    var2: int
    nets: dict
    recovery: dict = field(default_factory=dict)

    def pins(self):
        """The pins that clear or preset the latch, each once."""
        return list(dict.fromkeys(self.clear.pins() + self.preset.pins()))

    def settle(self, values, state):
        """IQ and IQN once the inputs have acted on the stored state."""
        clear, preset = self.clear(values), self.preset(values)
        if clear and preset:
            return {"IQ": self.var1, "IQN": self.var2}
        if clear:
            return {"IQ": 0, "IQN": 1}
        if preset:
            return {"IQ": 1, "IQN": 0}
        return {"IQ": state, "IQN": 1 - state}


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    ports: list = field(default_factory=list)
    latch: Latch = None

    def states(self, pins=None):
        pins = self.inputs if pins is None else pins
        for values in itertools.product((0, 1), repeat=len(pins)):
            yield dict(zip(pins, values))

    def stable(self, pins=None):
        """Every input state over the pins, and for a sequential cell every stored value IQ that those
        inputs can hold: one where the inputs force it, both where they hold it."""
        for state in self.states(pins):
            if self.latch is None:
                yield state
                continue
            for stored in (0, 1):
                yield {**state, "IQ": stored}

    def values(self, state):
        """Pin values with IQ and IQN settled from the state, for evaluating the output functions."""
        if self.latch is None:
            return dict(state)
        inputs = {name: value for name, value in state.items() if name != "IQ"}
        return {**inputs, **self.latch.settle(inputs, state.get("IQ", 0))}

    def holds(self, state):
        """True where the inputs leave IQ at the value that the state gives it."""
        return self.latch is None or self.values(state)["IQ"] == state["IQ"]


def subcircuit_ports(path, name):
    """The ports of a .subckt in a SPICE file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"netlist missing: {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = []
            for field in fields[2:]:
                if field.lower() == "params:" or "=" in field:
                    break
                ports.append(field)
            return ports
    raise FunctionError(f"{path}: no .subckt {name}")


def read(path, netlists, supplies=("VDD", "VSS")):
    """The cells of a functions file, with their pins in the order of their netlists (NAME.spice)."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"functions file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FunctionError(f"{path}: {error}") from None
    cells = {}
    for name, entry in table.items():
        if not isinstance(entry, dict) or not entry:
            raise FunctionError(f"{path}: {name} has no outputs")
        ports = subcircuit_ports(Path(netlists) / f"{name}.spice", name)
        entry = dict(entry)
        latch_entry = entry.pop("latch", None)
        if not entry:
            raise FunctionError(f"{path}: {name} has no outputs")
        outputs = []
        for pin, body in entry.items():
            if not isinstance(body, dict) or "function" not in body:
                raise FunctionError(f"{path}: {name}.{pin} has no function")
            unknown = set(body) - {"function", "three_state"}
            if unknown:
                raise FunctionError(f"{path}: {name}.{pin}: unknown key {sorted(unknown)[0]}")
            three_state = Expression(body["three_state"]) if "three_state" in body else None
            outputs.append(Output(pin, Expression(body["function"]), three_state))
        names = {output.name for output in outputs}
        inputs = [port for port in ports if port not in names and port not in supplies]
        latch = _latch(f"{path}: {name}", latch_entry, inputs) if latch_entry is not None else None
        for output in outputs:
            if output.name not in ports:
                raise FunctionError(f"{path}: {name} has no port {output.name}")
            for expression in (output.function, output.three_state):
                for pin in (expression.pins() if expression else []):
                    if pin in STATE and latch is None:
                        raise FunctionError(f"{path}: {name}.{output.name} reads {pin}, but the cell has no latch")
                    if pin not in inputs and pin not in STATE:
                        raise FunctionError(f"{path}: {name}.{output.name} reads {pin}, which is no input")
        missing = [supply for supply in supplies if supply not in ports]
        if missing:
            raise FunctionError(f"{name} has no port {missing[0]}")
        cells[name] = Cell(name, inputs, outputs, ports, latch)
    return cells


def _latch(where, entry, inputs):
    if not isinstance(entry, dict):
        raise FunctionError(f"{where}: latch is not a table")
    known = {"clear", "preset", "clear_preset_var1", "clear_preset_var2", "nets", "recovery"}
    unknown = set(entry) - known
    if unknown:
        raise FunctionError(f"{where}: latch: unknown key {sorted(unknown)[0]}")
    for key in known - {"recovery"}:
        if key not in entry:
            raise FunctionError(f"{where}: latch has no {key}")
    clear, preset = Expression(entry["clear"]), Expression(entry["preset"])
    for expression in (clear, preset):
        for pin in expression.pins():
            if pin not in inputs:
                raise FunctionError(f"{where}: latch reads {pin}, which is no input")
    levels = []
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if entry[key] not in LEVELS:
            raise FunctionError(f"{where}: latch {key} is '{entry[key]}', not L or H")
        levels.append(LEVELS[entry[key]])
    nets = entry["nets"]
    if not isinstance(nets, dict) or set(nets) != set(STATE) or not all(isinstance(net, str) and net
                                                                          for net in nets.values()):
        raise FunctionError(f"{where}: latch nets must name the nets of IQ and IQN")
    recovery = entry.get("recovery", {})
    if not isinstance(recovery, dict):
        raise FunctionError(f"{where}: latch recovery is not a table")
    latch = Latch(clear, preset, levels[0], levels[1], dict(nets), dict(recovery))
    for pin, related in recovery.items():
        if pin not in latch.pins():
            raise FunctionError(f"{where}: latch recovery of {pin}, which is no asynchronous pin")
        if related not in inputs or related == pin:
            raise FunctionError(f"{where}: latch recovery of {pin} against {related}, which is no other input")

    # Each asynchronous pin asserts by rising: a pin that clears or presets only while low is not supported
    for pin in latch.pins():
        others = [name for name in inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            for expression in (clear, preset):
                if expression({**state, pin: 0}) > expression({**state, pin: 1}):
                    raise FunctionError(f"{where}: {pin} asserts the latch while low, which is not supported")
    return latch


# ARCS

@dataclass(frozen=True)
class Arc:
    """One timing group of the Liberty: the related pin, its kind and sense, and the side states that it
    stands for. A table of the arc is the slowest of its side states at each point."""
    cell: str
    output: str
    pin: str
    kind: str                 # combinational, three_state_enable, three_state_disable, preset, clear
    sense: str                # positive_unate, negative_unate
    sides: tuple              # tuples of (pin, value) for the other inputs, and IQ in a sequential cell
    when: str = ""            # set where the pin is not unate and each sense has its own group

    @property
    def key(self):
        parts = [self.cell, self.output, self.pin, self.kind.replace("three_state_", "")]
        if self.when:
            parts.append(self.sense.split("_")[0])
        return "_".join(parts)


def arcs(cell):
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            senses = {}
            if pin in output.function.pins():
                for side in cell.stable(others):
                    low, high = {**side, pin: 0}, {**side, pin: 1}
                    if not (cell.holds(low) and cell.holds(high)):
                        continue
                    low, high = cell.values(low), cell.values(high)
                    enabled = output.three_state is None or not (output.three_state(low) or output.three_state(high))
                    if enabled and output.function(low) != output.function(high):
                        sense = "positive_unate" if output.function(high) else "negative_unate"
                        senses.setdefault(sense, []).append(tuple(side.items()))
            split = len(senses) > 1
            if split and cell.latch is not None:
                raise FunctionError(f"{cell.name}: {pin} to {output.name} needs a condition on the stored state")
            for sense, sides in senses.items():
                when = " | ".join(f"({condition(dict(side))})" for side in sides) if split else ""
                if split and len(sides) == 1:
                    when = condition(dict(sides[0]))
                found.append(Arc(cell.name, output.name, pin, "combinational", sense, tuple(sides), when))
            if cell.latch is not None and pin in cell.latch.pins():
                found.extend(_asynchronous(cell, output, pin, others))
            if output.three_state is None or pin not in output.three_state.pins():
                continue

            # The enable pin: a side state counts where the pin alone turns the driver on and off
            sides, enabling = [], set()
            for side in cell.states(others):
                low, high = {**side, pin: 0}, {**side, pin: 1}
                if output.three_state(low) != output.three_state(high):
                    sides.append(tuple(side.items()))
                    enabling.add(0 if output.three_state(high) else 1)
            if len(enabling) > 1:
                raise FunctionError(f"{cell.name}: {pin} enables {output.name} at both levels")
            if sides:
                rising = enabling.pop() == 1
                found.append(Arc(cell.name, output.name, pin, "three_state_enable",
                                 "positive_unate" if rising else "negative_unate", tuple(sides)))
                found.append(Arc(cell.name, output.name, pin, "three_state_disable",
                                 "negative_unate" if rising else "positive_unate", tuple(sides)))
    return found


def _asynchronous(cell, output, pin, others):
    """The arc of a pin that clears or presets the latch: the pin rises from a state that the inputs
    hold, and the output moves as the stored value does. Liberty calls it preset where the output rises
    and clear where it falls. The release of the pin moves nothing and has no arc."""
    if output.three_state is not None:
        raise FunctionError(f"{cell.name}: a three-state output of a latch is not supported")
    kinds = {}
    for side in cell.stable(others):
        before = {**side, pin: 0}
        if not cell.holds(before):
            continue
        start = output.function(cell.values(before))
        after = output.function(cell.values({**side, pin: 1}))
        if start == after:
            continue
        kinds.setdefault("preset" if after else "clear", []).append(tuple(side.items()))
    if len(kinds) > 1:
        raise FunctionError(f"{cell.name}: {pin} moves {output.name} both ways")
    return [Arc(cell.name, output.name, pin, kind, "positive_unate" if kind == "preset" else "negative_unate",
                tuple(sides)) for kind, sides in kinds.items()]


def input_sides(cell, pin):
    """Every side state in which the pin moves an output or its driver, in a stable order."""
    sides = []
    for arc in arcs(cell):
        if arc.pin == pin:
            sides.extend(side for side in arc.sides if side not in sides)
    return sides


def quiet_sides(cell, pin):
    """Side states in which the pin moves no output and no driver, in either direction. For a sequential
    cell the stored value must also stay where the side state holds it, and no other pin may clear or
    preset the latch."""
    moving = input_sides(cell, pin)
    others = [name for name in cell.inputs if name != pin]
    quiet = []
    for state in cell.stable(others):
        if tuple(state.items()) in moving:
            continue
        if cell.latch is not None:
            low, high = {**state, pin: 0}, {**state, pin: 1}
            if not (cell.holds(low) and cell.holds(high)):
                continue
            # The latch holds while the pin is low: no other pin clears or presets it
            if cell.latch.clear(low) or cell.latch.preset(low):
                continue
        quiet.append(tuple(state.items()))
    return quiet
