"""Cell schematics: one .subckt of sg13_lv_nmos and sg13_lv_pmos devices."""

import re
from dataclasses import dataclass
from pathlib import Path

DEVICE_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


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
    def supplies(self):
        return [p for p in self.ports if p in ("VDD", "VSS")]

    @property
    def signals(self):
        return [p for p in self.ports if p not in ("VDD", "VSS")]


def _size(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read size '{text}'")
    return int(round(float(match.group(1)) * SCALE[match.group(2)] * 1000))


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any statement")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def parse(text, origin="netlist"):
    cells, current = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f"{origin}: .subckt {words[1]} inside {current.name}")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{origin}: .ends without .subckt")
            cells[current.name] = current
            current = None
        elif head.startswith("x") and current:
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5 or nodes[4] not in DEVICE_KINDS:
                raise NetlistError(f"{origin}: {words[0]} in {current.name} is not an sg13_lv MOS device")
            if "m" in params or "ng" in params and params["ng"] != "1":
                raise NetlistError(f"{origin}: {words[0]} sets m or ng; the generator folds devices itself")
            where = f"{origin}: {words[0]}"
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: needs w and l")
            drain, gate, source, body, model = nodes
            current.devices.append(Device(words[0], DEVICE_KINDS[model], drain, gate, source, body,
                                          _size(params["w"], where), _size(params["l"], where)))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"{origin}: cannot read '{line}'")
    if current:
        raise NetlistError(f"{origin}: .subckt {current.name} has no .ends")
    return cells


def read_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"schematic missing: {path}")
    cells = parse(path.read_text(), str(path))
    name = name or path.stem
    if name not in cells:
        raise NetlistError(f"{path}: no .subckt {name}")
    cell = cells[name]
    if not cell.devices:
        raise NetlistError(f"{path}: {name} has no devices")
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source):
            if net in ("VDD", "VSS") and net == device.gate:
                raise NetlistError(f"{path}: {device.name} has its gate on a supply")
        wanted = "VSS" if device.kind == "n" else "VDD"
        if device.body != wanted:
            raise NetlistError(f"{path}: {device.name} body must be {wanted}")
    return cell
