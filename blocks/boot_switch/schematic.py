# Constant-VGS switch schematic writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import Sheet, symbol

HERE = Path(__file__).resolve().parent
CELL = "boot_switch"

# Devices of 1 um fingers at the minimum length
FINGER_UM = 1.0
LENGTH_UM = 0.13

# Switch, in fingers; the one size that every use of the cell takes
SWITCH_FINGERS = 3

# Boost capacitor, large enough that the lifted gate keeps about 0.9 of VDD across it in the schematic
BOOST_UM = 18

# Compensation device, sized on the schematic so that the charge left on B at turn-off does not follow A
COMPENSATION_UM = 2.2

PORTS = [("A", "inout"), ("B", "inout"), ("CLK", "in"), ("VDD", "inout"), ("VSS", "inout")]


def schematic():
    sheet = Sheet(FINGER_UM, LENGTH_UM)

    # Switch, and the device that puts the boost capacitor's bottom plate on A while the switch is on
    sheet.mos("MS", "nmos", SWITCH_FINGERS, "B", "G", "A", "VSS")
    sheet.mos("MBA", "nmos", 5, "BOT", "G", "A", "VSS")

    # Off phase: bottom plate to VSS, top plate to VDD, gate to VSS through a protecting device. The gate's
    # pull-down must overpower MTG at turn-off, which Y holds on until the gate has fallen.
    sheet.mos("MBV", "nmos", 1, "BOT", "CLKB", "VSS", "VSS")
    sheet.mos("MTV", "pmos", 1, "TOP", "G", "VDD", "TOP")
    sheet.mos("MGP", "nmos", 5, "G", "VDD", "GL", "VSS")
    sheet.mos("MGV", "nmos", 5, "GL", "CLKB", "VSS", "VSS")

    # On phase: top plate to the gate through a pMOS whose gate follows the bottom plate
    sheet.mos("MTG", "pmos", 4, "G", "Y", "TOP", "TOP")
    sheet.mos("MYB", "nmos", 4, "Y", "CLK", "BOT", "VSS")
    sheet.mos("MYT", "pmos", 1, "Y", "G", "TOP", "TOP")

    # Off phase: Y to VDD at once, so that MTG lets go of the gate
    # Without MYV, Y rests only on MYT, whose gate is the falling gate itself. Where A falls at turn-off, as an
    # op-amp output does, Y is pulled below VSS and MTG stays on. At ss_cold the gate then stalls near 0.1 V and
    # the pull-down draws about 170 uA for 12 ns, until the boost capacitor has lost its charge.
    sheet.mos("MYV", "pmos", 1, "Y", "CLK", "VDD", "VDD")

    # Clock complement, and a second inverter that delays the compensation
    sheet.mos("MIN", "nmos", 3, "CLKB", "CLK", "VSS", "VSS")
    sheet.mos("MIP", "pmos", 6, "CLKB", "CLK", "VDD", "VDD")
    sheet.mos("MIDN", "nmos", 1, "CLKD", "CLKB", "VSS", "VSS")
    sheet.mos("MIDP", "pmos", 2, "CLKD", "CLKB", "VDD", "VDD")

    # Overlap compensation: after the gate has fallen, Z rises from VSS to A and lifts B through the overlap
    # of MDM, which cancels the part of the gate's overlap charge that follows A
    sheet.mos("MZN", "nmos", 1, "Z", "CLKB", "A", "VSS")
    sheet.mos("MZP", "pmos", 1, "Z", "CLKD", "A", "VDD")
    sheet.mos("MZD", "nmos", 1, "Z", "CLKD", "VSS", "VSS")
    sheet.mos("MDM", "nmos", 1, "B", "Z", "B", "VSS", width_um=COMPENSATION_UM)

    # Boost capacitor, its top plate on the lifted node
    sheet.capacitor("CB", BOOST_UM, "TOP", "BOT")

    # Ports, title and notes
    sheet.ports(PORTS)
    return sheet.text([
        "Constant-VGS (bootstrapped) nMOS switch between A and B, on while CLK is high",
        "Written by blocks/boot_switch/schematic.py; change the sizes there. The boost capacitor CB charges to VDD "
        "while the switch is off and lifts the gate G to A plus about 0.9 VDD while it is on. MGP keeps the lifted "
        "gate off MGV, and the pMOS devices on the lifted node sit in an n-well on TOP",
    ])


def main():
    (HERE / f"{CELL}.sch").write_text(schematic())
    (HERE / f"{CELL}.sym").write_text(symbol(PORTS, "blocks/boot_switch/schematic.py"))
    print(f"schematic: wrote {CELL}.sch and {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
