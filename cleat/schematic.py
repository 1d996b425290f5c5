# Schematic writer

import re
from pathlib import Path

PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


class Sheet:
    """An xschem schematic of kit devices on a grid, each pin joined to its net by a label."""

    def __init__(self, finger_um, length_um):
        self.finger_um = finger_um
        self.length_um = length_um
        self.lines = []
        self.labels = 0
        self.x = 0
        self.y = 0

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, name, kind, fingers, drain, gate, source, body, length_um=None, width_um=None):
        x, y = self.next_place()
        width = fingers * (width_um or self.finger_um)
        length = length_um or self.length_um
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={length}u w={width:g}u "
                          f"ng={fingers} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        upper, lower = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, upper, 1)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, lower, 1)
        self.label(x + 20, y, body, 1)

    def capacitor(self, name, side_um, top, bottom):
        x, y = self.next_place()
        size = f"{side_um:g}e-6"
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={size} l={size} m=1 "
                          f"spiceprefix=X}}")
        self.label(x, y - 30, top, 1)
        self.label(x, y + 30, bottom, 1)

    def instance(self, name, symbol_path, nets, x, y):
        """An instance of a block's symbol, its path relative to the project's root, at x and y, each pin joined to
        its net by a label. Every pin of the symbol must be given a net."""
        pins = symbol_pins(symbol_path)
        missing = sorted(set(pins) - set(nets))
        unknown = sorted(set(nets) - set(pins))
        if missing or unknown:
            raise ValueError(f"{name}: {symbol_path} pins without a net {missing}, nets without a pin {unknown}")
        self.lines.append(f"C {{{symbol_path}}} {x} {y} 0 0 {{name={name}}}")
        for pin, (pin_x, pin_y) in pins.items():
            self.label(x + pin_x, y + pin_y, nets[pin], 0 if pin_x < 0 else 1)

    def next_place(self):
        place = (self.x, self.y)
        self.x += 250
        if self.x >= 2500:
            self.x, self.y = 0, self.y + 200
        return place

    def ports(self, ports):
        for index, (net, direction) in enumerate(ports):
            self.lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")

    def text(self, notes):
        # Title and notes above the devices
        header = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, note in enumerate(notes):
            size = 0.5 if index == 0 else 0.3
            header.append(f"T {{{note}}} 0 {-400 + 60 * index} 0 0 {size} {size} {{}}")
        return "\n".join(header + self.lines) + "\n"


def symbol(ports, writer, definition=None):
    """An xschem symbol with the inputs left, the outputs right, VDD on top and VSS below. With a definition the
    netlister writes that text in place of the cell's schematic, for a cell whose schematic is not drawn yet."""
    left = [net for net, direction in ports if direction == "in"]
    right = [net for net, direction in ports if direction in ("out", "inout") and net not in ("VDD", "VSS")]

    # Box tall enough for the longer side
    bottom = max(220, -200 + 40 * len(left) + 20, -40 + 80 * len(right) + 20)
    lines = [
        "v {xschem version=3.4.8RC file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
        + (f'spice_sym_def="{definition}"\n' if definition else "") + "}",
        "V {}", "S {}", "E {}",
        f"B 4 -100 -220 100 {bottom} {{}}",
        f"T {{written by {writer}}} -100 {bottom + 20} 0 0 0.15 0.15 {{}}",
        "T {@symname} -60 -10 0 0 0.3 0.3 {}",
        "T {@name} 60 -250 0 0 0.2 0.2 {}",
    ]
    for index, net in enumerate(left):
        y = -200 + index * 40
        lines += [f"B 5 -182.5 {y - 2.5} -177.5 {y + 2.5} {{name={net} dir=in}}",
                  f"L 7 -180 {y} -100 {y} {{}}", f"T {{{net}}} -95 {y - 8} 0 0 0.2 0.2 {{}}"]
    directions = dict(ports)
    for index, net in enumerate(right):
        y = -40 + index * 80
        lines += [f"B 5 177.5 {y - 2.5} 182.5 {y + 2.5} {{name={net} dir={directions[net]}}}",
                  f"L 7 100 {y} 180 {y} {{}}", f"T {{{net}}} 55 {y - 8} 0 0 0.2 0.2 {{}}"]
    for net, y in (("VDD", -300), ("VSS", bottom + 80)):
        if net not in directions:
            continue
        edge = -220 if y < 0 else bottom
        lines += [f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={net} dir=inout}}",
                  f"L 7 0 {y} 0 {edge} {{}}", f"T {{{net}}} 5 {y - 8 if y < 0 else y - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def symbol_pins(symbol_path):
    """Pin positions of an xschem symbol by pin name, from the centres of its pin boxes."""
    root = Path(__file__).resolve().parents[1]
    text = (root / symbol_path).read_text()
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text):
        left, top, right, bottom = (float(value) for value in match.groups()[:4])
        pins[match[5]] = ((left + right) / 2, (top + bottom) / 2)
    if not pins:
        raise ValueError(f"{symbol_path} has no pins")
    return {pin: (round(x), round(y)) for pin, (x, y) in pins.items()}


# Transmission-gate switch cells
SWITCH_PORTS = [("CLK", "in"), ("CLKB", "in"), ("A", "inout"), ("B", "inout"), ("VDD", "inout"), ("VSS", "inout")]


def transmission_gate(title, nmos_fingers, pmos_fingers, writer):
    """The schematic of a switch cell that joins A and B while CLK is high and CLKB low: an nMOS and a pMOS in
    parallel in 1 um fingers at the minimum length. The level above makes CLKB, once for every switch of a phase."""
    sheet = Sheet(1.0, 0.13)

    # Switch
    sheet.mos("MN", "nmos", nmos_fingers, "B", "CLK", "A", "VSS")
    sheet.mos("MP", "pmos", pmos_fingers, "B", "CLKB", "A", "VDD")

    # Ports, title and notes
    sheet.ports(SWITCH_PORTS)
    return sheet.text([title, f"Written by {writer}; change the sizes there. A and B are joined while CLK is high "
                              "and CLKB low."])
