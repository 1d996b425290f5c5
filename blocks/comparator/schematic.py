# Comparator schematic writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import Sheet, symbol

HERE = Path(__file__).resolve().parent
CELL = "comparator"

# Input pair, pMOS for the virtual-ground common mode of about 0.3 V
# Make the pair wide at a low current density. Its gm / ID sets the first stage's gain when the latch takes
# over, and with it how far the latch's own mismatch reaches the input, so that a wider pair lowers the offset
# without slowing the decision. Keep its length short, because its gate capacitance loads the virtual ground
# and lowers the feedback factor (68 fF on each input in reset).
PAIR_FINGERS = 12
PAIR_FINGER_UM = 4.0
PAIR_LENGTH_UM = 0.2

# Everything else in 1 um fingers at the minimum length
FINGER_UM = 1.0
LENGTH_UM = 0.13

PORTS = [("INP", "in"), ("INN", "in"), ("CLKC", "in"), ("EN", "in"), ("COMPP", "out"), ("COMPN", "out"), ("VDD", "inout"),
         ("VSS", "inout")]


def schematic():
    sheet = Sheet(FINGER_UM, LENGTH_UM)

    # First stage: pMOS tail, input pair, drains held at VSS in reset
    # Keep the tail on in reset too while EN is high. Its current then flows to VSS through M4 and M5, but the
    # tail node no longer sags through the pair in reset and needs no recharge at the rise of CLKC, which saves
    # 100 to 150 ps. EN low turns the tail off, and the cell then draws only leakage.
    sheet.mos("M1", "pmos", 4, "TAIL", "ENB", "VDD", "VDD")
    sheet.mos("M2", "pmos", PAIR_FINGERS, "DP", "INP", "TAIL", "VDD", length_um=PAIR_LENGTH_UM, width_um=PAIR_FINGER_UM)
    sheet.mos("M3", "pmos", PAIR_FINGERS, "DN", "INN", "TAIL", "VDD", length_um=PAIR_LENGTH_UM, width_um=PAIR_FINGER_UM)
    sheet.mos("M4", "nmos", 3, "DP", "CLKB", "VSS", "VSS")
    sheet.mos("M5", "nmos", 3, "DN", "CLKB", "VSS", "VSS")

    # Input-pair end dummies, gates on the off rail and both diffusions on the drain beside them (design
    # review R6), one of each drain in each row
    for name, drain in (("MD1", "DP"), ("MD2", "DP"), ("MD3", "DN"), ("MD4", "DN")):
        sheet.mos(name, "pmos", 1, drain, "VDD", drain, "VDD", length_um=PAIR_LENGTH_UM, width_um=PAIR_FINGER_UM)

    # Second stage: the latch on an nMOS tail, its outputs held at VDD by the first stage's drains through
    # M12 and M13 in reset. The drain that rises first lets its output go, so that DN, which rises first when
    # INP is above INN, releases LN. M12 and M13 must hold the outputs against the latch until the drains
    # rise, or the latch decides on its own mismatch before the input has spoken.
    # Keep the pMOS half of the latch at the minimum length. Its mismatch hardly reaches the input, and at
    # 0.13 um it pulls the outputs apart sooner from the common level of about 0.5 V, where both halves of the
    # latch are weak at ss_hot.
    sheet.mos("M6", "pmos", 4, "LP", "LN", "VDD", "VDD")
    sheet.mos("M7", "pmos", 4, "LN", "LP", "VDD", "VDD")
    sheet.mos("M8", "nmos", 8, "LP", "LN", "LT", "VSS", length_um=0.26)
    sheet.mos("M9", "nmos", 8, "LN", "LP", "LT", "VSS", length_um=0.26)
    sheet.mos("M12", "pmos", 10, "LP", "DP", "VDD", "VDD", width_um=2.0)
    sheet.mos("M13", "pmos", 10, "LN", "DN", "VDD", "VDD", width_um=2.0)
    sheet.mos("M14", "nmos", 8, "LT", "CLKC", "VSS", "VSS")

    # Enable complement for the tail's gate
    sheet.mos("M29", "nmos", 1, "ENB", "EN", "VSS", "VSS")
    sheet.mos("M30", "pmos", 2, "ENB", "EN", "VDD", "VDD")

    # Clock complement
    sheet.mos("M15", "nmos", 2, "CLKB", "CLKC", "VSS", "VSS")
    sheet.mos("M16", "pmos", 4, "CLKB", "CLKC", "VDD", "VDD")

    # Buffers, so that the latch's outputs see the same load whatever the SR latch holds
    sheet.mos("M17", "nmos", 2, "XP", "LP", "VSS", "VSS")
    sheet.mos("M18", "pmos", 4, "XP", "LP", "VDD", "VDD")
    sheet.mos("M19", "nmos", 2, "XN", "LN", "VSS", "VSS")
    sheet.mos("M20", "pmos", 4, "XN", "LN", "VDD", "VDD")

    # SR latch of two NOR gates, which holds the decision while both buffers are back at VSS
    sheet.mos("M21", "pmos", 4, "QP", "XP", "VDD", "VDD")
    sheet.mos("M22", "pmos", 4, "COMPP", "COMPN", "QP", "VDD")
    sheet.mos("M23", "nmos", 2, "COMPP", "XP", "VSS", "VSS")
    sheet.mos("M24", "nmos", 2, "COMPP", "COMPN", "VSS", "VSS")
    sheet.mos("M25", "pmos", 4, "QN", "XN", "VDD", "VDD")
    sheet.mos("M26", "pmos", 4, "COMPN", "COMPP", "QN", "VDD")
    sheet.mos("M27", "nmos", 2, "COMPN", "XN", "VSS", "VSS")
    sheet.mos("M28", "nmos", 2, "COMPN", "COMPP", "VSS", "VSS")

    # Ports, title and notes
    sheet.ports(PORTS)
    return sheet.text([
        "Double-tail latch comparator with a pMOS input stage, an nMOS-tailed latch and an SR latch",
        "Written by blocks/comparator/schematic.py; change the sizes there. Decides while CLKC is high and is in "
        "reset while CLKC is low. COMPP goes high when INP is above INN. EN low turns the first-stage tail off.",
    ])


def main():
    (HERE / f"{CELL}.sch").write_text(schematic())
    (HERE / f"{CELL}.sym").write_text(symbol(PORTS, "blocks/comparator/schematic.py"))
    print(f"schematic: wrote {CELL}.sch and {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
