"""Cell schematics: one .subckt of sg13_lv_nmos and sg13_lv_pmos devices."""

import re
from dataclasses import dataclass
from pathlib import Path

DEVICE_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
BODY = {"n": "VSS", "p": "VDD"}
SUPPLIES = ("VDD", "VSS")
PARAMETERS = ("w", "l", "m", "ng")
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
NUMBER = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([unpm]?)")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    width: int       # nm
    length: int      # nm


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list

    @property
    def signals(self):
        return [p for p in self.ports if p not in SUPPLIES]


def _size(text, where):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read size '{text}'")
    value = float(match.group(1)) * SCALE[match.group(2)] * 1000
    if abs(value - round(value)) > 1e-6:
        raise NetlistError(f"{where}: size '{text}' is not a whole number of nm")
    return int(round(value))


def _statements(text, origin):
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{origin}:{number}: continuation line before any statement")
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return statements


def _device(words, cell, gate_length, where):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise NetlistError(f"{where}: needs drain, gate, source, body and model, found {len(nodes)} nodes")
    drain, gate, source, body, model = nodes
    if model not in DEVICE_KINDS:
        raise NetlistError(f"{where}: model '{model}' is not sg13_lv_nmos or sg13_lv_pmos")
    kind = DEVICE_KINDS[model]

    # parameters
    params = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, value = word.lower().split("=", 1)
        if key not in PARAMETERS:
            raise NetlistError(f"{where}: unknown parameter '{key}'")
        if key in params:
            raise NetlistError(f"{where}: parameter '{key}' given twice")
        params[key] = value
    for key in ("m", "ng"):
        if params.get(key, "1") != "1":
            raise NetlistError(f"{where}: {key}={params[key]} is not 1, the generator does its own folding")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: missing {key}")

    # sizes
    width = _size(params["w"], where)
    if width <= 0:
        raise NetlistError(f"{where}: w={params['w']} is not positive")
    length = _size(params["l"], where)
    if length != gate_length:
        raise NetlistError(f"{where}: l={params['l']} differs from the gate length {gate_length} nm")

    # connections
    if gate in SUPPLIES:
        raise NetlistError(f"{where}: gate on supply {gate}")
    if body != BODY[kind]:
        raise NetlistError(f"{where}: body on {body}, must be {BODY[kind]}")
    if any(device.name == words[0] for device in cell.devices):
        raise NetlistError(f"{where}: device name used twice")
    return Device(words[0], kind, drain, gate, source, body, width, length)


def parse(text, gate_length, origin="netlist"):
    cells, current = {}, None
    for number, line in _statements(text, origin):
        at = f"{origin}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{at}: .subckt without a name")
            if current:
                raise NetlistError(f"{at}: .subckt {words[1]} inside {current.name}")
            if words[1] in cells:
                raise NetlistError(f"{at}: .subckt {words[1]} defined twice")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
            opened = at
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{at}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"{at}: .ends {words[1]} closes .subckt {current.name}")
            if not current.devices:
                raise NetlistError(f"{at}: .subckt {current.name} has no devices")
            cells[current.name] = current
            current = None
        elif head.startswith("x"):
            if not current:
                raise NetlistError(f"{at}: {words[0]} outside any .subckt")
            current.devices.append(_device(words, current, gate_length, f"{at}: {words[0]} in {current.name}"))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"{at}: cannot read '{line}'")
    if current:
        raise NetlistError(f"{opened}: .subckt {current.name} has no .ends")
    return cells


def read_cell(path, gate_length, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic missing: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    cells = parse(text, gate_length, str(path))
    name = name or path.stem
    if name not in cells:
        raise NetlistError(f"{path}: no .subckt {name}")
    return cells[name]
