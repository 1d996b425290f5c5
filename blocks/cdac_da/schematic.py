# Correction C-DAC schematic writer

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "cdac_da"
BITS = 8
SIDES = ("P", "N")

# Capacitors
UNIT_UM = 1.6
ATTENUATION_UM = 5.55

# Drivers as (nMOS fingers, pMOS fingers) of 1 um each. Each plate driver is sized for its group in series
# with the rest of the top node plus its tracks, which reach across every row that holds the group, so
# that its time constant stays near 0.1 ns at ss_hot.
DRIVER_FINGERS = {7: (12, 24), 6: (8, 16), 5: (4, 8), 4: (3, 6), 3: (2, 4), 2: (2, 4), 1: (1, 2), 0: (1, 2)}
INVERTER_FINGERS = {7: (3, 6), 6: (2, 4), 5: (1, 2), 4: (1, 2), 3: (1, 2), 2: (1, 2), 1: (1, 2), 0: (1, 2)}
FINGER_UM = 1.0
LENGTH_UM = 0.13

PORTS = [(f"D{bit}", "in") for bit in reversed(range(BITS))] + [
    ("RST", "in"), ("VCMO", "in"), ("OUTP", "out"), ("OUTN", "out"), ("VDD", "inout"), ("VSS", "inout")]


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.x = 0
        self.y = 0

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, name, kind, fingers, drain, gate, source, body):
        x, y = self.next_place()
        width = fingers * FINGER_UM
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={LENGTH_UM}u w={width:g}u "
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

    def next_place(self):
        place = (self.x, self.y)
        self.x += 250
        if self.x >= 2500:
            self.x, self.y = 0, self.y + 200
        return place


def schematic():
    sheet = Sheet()

    # Binary groups, each an instance array of single units (design review R8)
    for side in SIDES:
        for bit in reversed(range(BITS)):
            units = 2 ** bit
            name = f"C{bit}{side}" + (f"[{units - 1}:0]" if units > 1 else "")
            sheet.capacitor(name, UNIT_UM, f"TOP{side}", f"B{bit}{side}")
        sheet.capacitor(f"CT{side}", UNIT_UM, f"TOP{side}", "VSS")
        sheet.capacitor(f"CA{side}", ATTENUATION_UM, f"TOP{side}", f"OUT{side}")

    # Bottom-plate drivers: DB from D, then the P plates from DB and the N plates from D
    for bit in reversed(range(BITS)):
        n, p = INVERTER_FINGERS[bit]
        sheet.mos(f"MI{bit}N", "nmos", n, f"DB{bit}", f"D{bit}", "VSS", "VSS")
        sheet.mos(f"MI{bit}P", "pmos", p, f"DB{bit}", f"D{bit}", "VDD", "VDD")
        n, p = DRIVER_FINGERS[bit]
        sheet.mos(f"MP{bit}N", "nmos", n, f"B{bit}P", f"DB{bit}", "VSS", "VSS")
        sheet.mos(f"MP{bit}P", "pmos", p, f"B{bit}P", f"DB{bit}", "VDD", "VDD")
        sheet.mos(f"MN{bit}N", "nmos", n, f"B{bit}N", f"D{bit}", "VSS", "VSS")
        sheet.mos(f"MN{bit}P", "pmos", p, f"B{bit}N", f"D{bit}", "VDD", "VDD")

    # Top-node reset to VCMO, a transmission gate on each side
    sheet.mos("MRN", "nmos", 1, "RSTB", "RST", "VSS", "VSS")
    sheet.mos("MRP", "pmos", 2, "RSTB", "RST", "VDD", "VDD")
    for side in SIDES:
        sheet.mos(f"MS{side}N", "nmos", 1, f"TOP{side}", "RST", "VCMO", "VSS")
        sheet.mos(f"MS{side}P", "pmos", 2, f"TOP{side}", "RSTB", "VCMO", "VDD")

    # Ports
    pins = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for index, (net, direction) in enumerate(PORTS):
        sheet.lines.append(f"C {{{pins[direction]}}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")

    header = [
        "v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {Differential 8-bit correction C-DAC with attenuation capacitors, bottom-plate drivers and top-node reset} "
        "0 -400 0 0 0.5 0.5 {}",
        "T {Written by blocks/cdac_da/schematic.py; change the sizes there. The dummy ring of the layout is tied "
        "to VSS and left out here, because LVS drops a capacitor whose plates share one net} 0 -340 0 0 0.3 0.3 {}",
    ]
    return "\n".join(header + sheet.lines) + "\n"


def symbol():
    lines = [
        "v {xschem version=3.4.8RC file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        "B 4 -100 -220 100 220 {}",
        "T {written by blocks/cdac_da/schematic.py} -100 240 0 0 0.15 0.15 {}",
        "T {@symname} -60 -10 0 0 0.3 0.3 {}",
        "T {@name} 60 -250 0 0 0.2 0.2 {}",
    ]
    left = [net for net, direction in PORTS if direction == "in"]
    right = [net for net, direction in PORTS if direction == "out"]
    for index, net in enumerate(left):
        y = -200 + index * 40
        lines += [f"B 5 -182.5 {y - 2.5} -177.5 {y + 2.5} {{name={net} dir=in}}",
                  f"L 7 -180 {y} -100 {y} {{}}", f"T {{{net}}} -95 {y - 8} 0 0 0.2 0.2 {{}}"]
    for index, net in enumerate(right):
        y = -40 + index * 80
        lines += [f"B 5 177.5 {y - 2.5} 182.5 {y + 2.5} {{name={net} dir=out}}",
                  f"L 7 100 {y} 180 {y} {{}}", f"T {{{net}}} 55 {y - 8} 0 0 0.2 0.2 {{}}"]
    for net, y in (("VDD", -300), ("VSS", 300)):
        edge = -220 if y < 0 else 220
        lines += [f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={net} dir=inout}}",
                  f"L 7 0 {y} 0 {edge} {{}}", f"T {{{net}}} 5 {y - 8 if y < 0 else y - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def main():
    (HERE / f"{CELL}.sch").write_text(schematic())
    (HERE / f"{CELL}.sym").write_text(symbol())
    print(f"schematic: wrote {CELL}.sch and {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
