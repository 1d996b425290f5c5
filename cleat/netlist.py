# Netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import to_nm
from .technology import MODELS as MOS_MODELS, kind_of_model

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    @property
    def kind(self):
        return kind_of_model(self.model)

    def number(self, key, default=None):
        if key not in self.parameters:
            if default is None:
                raise NetlistError(f"{self.name} has no parameter {key}")
            return default
        return parse_number(self.parameters[key], f"{self.name} {key}")

    @property
    def width_nm(self):
        return to_nm(self.number("w") * 1e6, f"{self.name} w")

    @property
    def length_nm(self):
        return to_nm(self.number("l") * 1e6, f"{self.name} l")

    def whole_number(self, key, what):
        count = self.number(key, 1)
        if count != int(count) or count < 1:
            raise NetlistError(f"{self.name} has {key}={count}, which is no whole number of {what}")
        return int(count)

    @property
    def fingers(self):
        return self.whole_number("ng", "fingers")

    @property
    def multiplier(self):
        return self.whole_number("m", "devices")

    @property
    def finger_width_nm(self):
        total = self.number("w") * 1e6
        return to_nm(total / self.fingers, f"{self.name} finger width")

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def body(self):
        return self.nodes[3]


def parse_number(text, what="value"):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{what}: can't read '{text}' as a number")
    value = float(match.group(1))
    return value * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_devices(path, subcircuit=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    devices, current = {}, None
    found_subcircuit = subcircuit is None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found_subcircuit |= current == subcircuit
            continue
        if head == ".ends":
            current = None
            continue
        if head.startswith(".") or (subcircuit is not None and current != subcircuit):
            continue
        if head[0] not in "xm":
            continue

        # Take the model as the last word before the first parameter
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        if len(positional) < 3:
            raise NetlistError(f"{path}: can't read device line '{line}'")
        name = words[0]
        model = positional[-1]
        if model.lower() in MOS_MODELS and len(positional) != 6:
            raise NetlistError(f"{path}: {name} is a MOS device and needs four nodes: '{line}'")
        device = Device(name, positional[1:-1], model, {key.lower(): value for key, value in parameters.items()})
        devices[name] = device
        if name[0] in "xX":
            devices.setdefault(name[1:], device)
    if not found_subcircuit:
        raise NetlistError(f"{path} has no subcircuit {subcircuit}")
    return devices


def device(devices, name):
    if name not in devices:
        raise NetlistError(f"the schematic has no instance {name} (it has {', '.join(sorted(devices))})")
    return devices[name]
