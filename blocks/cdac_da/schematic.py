# Correction C-DAC schematic writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import Sheet, symbol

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


def schematic():
    sheet = Sheet(FINGER_UM, LENGTH_UM)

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

    # Ports, title and notes
    sheet.ports(PORTS)
    return sheet.text([
        "Differential 8-bit correction C-DAC with attenuation capacitors, bottom-plate drivers and top-node reset",
        "Written by blocks/cdac_da/schematic.py; change the sizes there. The dummy ring of the layout is tied to VSS "
        "and left out here, because LVS drops a capacitor whose plates share one net",
    ])


def main():
    (HERE / f"{CELL}.sch").write_text(schematic())
    (HERE / f"{CELL}.sym").write_text(symbol(PORTS, "blocks/cdac_da/schematic.py"))
    print(f"schematic: wrote {CELL}.sch and {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
