# Residue amplifier schematic writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import Sheet

HERE = Path(__file__).resolve().parent
CELL = "residue_amp"
WRITER = "blocks/residue_amp/schematic.py"

# Ports, in the order of the symbol that blocks/residue_amp/symbol.py writes
sys.path.insert(0, str(HERE))
from symbol import PORTS  # noqa: E402

# Symbols of the cells
SYMBOLS = {cell: f"blocks/{cell}/{cell}.sym" for cell in ("mdac_array", "ota_fc", "cdac_da", "comparator",
                                                            "boot_switch", "sampling_switch", "reference_switch")}

# Virtual-ground switch, one nMOS a side
# Vx stands at VCMI (about 0.3 V), where an nMOS has about 0.5 V of overdrive at ss_cold. Keep it small, since
# its channel charge lands on Vx when PH1E opens.
VX_SWITCH_FINGERS = 2

# Output clamps, boot_switch cells in parallel on each op-amp output
# The op-amp keeps its gain while PHOP is low. One cell a side leaves gm R at about 0.6, against the 0.1 of the
# architecture's switch table, and the outputs move by at most 10 mV in the DA steps. Four a side at ss_cold
# lowered that to 3.4 mV and left step_settling as it was, for 108 more transistors to simulate.
CLAMPS_PER_SIDE = 1

# Logic, 1 um fingers at the minimum length
LOGIC_NMOS_FINGERS = 2
LOGIC_PMOS_FINGERS = 2


class TopSheet(Sheet):
    """The top cell's sheet: the cells' instances in columns to the right of the devices."""

    def __init__(self):
        super().__init__(1.0, 0.13)
        self.instances = 0

    def cell(self, name, cell, nets):
        column, row = divmod(self.instances, 6)
        self.instances += 1
        self.instance(name, SYMBOLS[cell], nets, 3200 + 700 * column, 800 * row)

    def inverter(self, name, output, input_net, fingers=1):
        self.mos(f"{name}N", "nmos", fingers, output, input_net, "VSS", "VSS")
        self.mos(f"{name}P", "pmos", 2 * fingers, output, input_net, "VDD", "VDD")

    def nand(self, name, output, first, second):
        # Series nMOS from the output to VSS, parallel pMOS to VDD
        middle = f"{output}_STACK"
        self.mos(f"{name}NA", "nmos", LOGIC_NMOS_FINGERS, output, first, middle, "VSS")
        self.mos(f"{name}NB", "nmos", LOGIC_NMOS_FINGERS, middle, second, "VSS", "VSS")
        self.mos(f"{name}PA", "pmos", LOGIC_PMOS_FINGERS, output, first, "VDD", "VDD")
        self.mos(f"{name}PB", "pmos", LOGIC_PMOS_FINGERS, output, second, "VDD", "VDD")

    def nor(self, name, output, inputs):
        # Series pMOS from VDD to the output, parallel nMOS to VSS
        above = "VDD"
        for index, net in enumerate(inputs):
            below = output if index == len(inputs) - 1 else f"{output}_STACK{index}"
            self.mos(f"{name}N{index}", "nmos", 1, output, net, "VSS", "VSS")
            self.mos(f"{name}P{index}", "pmos", 2 * LOGIC_PMOS_FINGERS, below, net, above, "VDD")
            above = below


def schematic():
    sheet = TopSheet()
    rails = {"VDD": "VDD", "VSS": "VSS"}

    # MDAC capacitors, op-amp, correction C-DAC and comparator
    # The op-amp's inputs are crossed, so that it inverts from Vx to its outputs. CMFB_OUT drives CMFB_IN.
    sheet.cell("xmdac", "mdac_array", {net: net for net in ("VXP", "VXN", "BP1", "BP2", "BP3", "BP4", "BN1", "BN2",
                                                            "BN3", "BN4", "VSS")})
    sheet.cell("xota", "ota_fc", {"INP": "VXN", "INN": "VXP", "OUTP": "OAP", "OUTN": "OAN", "VCMO": "VCMO",
                                  "IREF": "IREF", "CMFB_OUT": "CMFB", "CMFB_IN": "CMFB", **rails})
    sheet.cell("xcdac", "cdac_da", {**{f"D{bit}": f"D{bit}" for bit in range(8)}, "RST": "PH1", "VCMO": "VCMO",
                                    "OUTP": "VOUTP", "OUTN": "VOUTN", **rails})
    sheet.cell("xcomp", "comparator", {"INP": "VXP", "INN": "VXN", "CLKC": "CLKC", "EN": "EN", "COMPP": "COMPP",
                                       "COMPN": "COMPN", **rails})

    # Input switches, one a unit, and the output resets
    # One inverter makes PH1B for all ten gates.
    sheet.inverter("MPH1", "PH1B", "PH1", fingers=4)
    sampling = {"CLK": "PH1", "CLKB": "PH1B", **rails}
    for side, source in (("P", "VINP"), ("N", "VINN")):
        for unit in range(1, 5):
            sheet.cell(f"xin{side}{unit}", "sampling_switch", {"A": source, "B": f"B{side}{unit}", **sampling})
        sheet.cell(f"xreset{side}", "sampling_switch", {"A": "VCMO", "B": f"VOUT{side}", **sampling})

    # Virtual-ground switches to VCMI
    for side in ("P", "N"):
        sheet.mos(f"MX{side}", "nmos", VX_SWITCH_FINGERS, f"VX{side}", "PH1E", "VCMI", "VSS")

    # Reference selection
    # Unit k + 1 takes the high reference while UPk and PH2 are high, the low one while DNk and PH2 are high, and
    # the mid level VCMO while PH2 is high and neither line is. Side P's high reference is VREFP and side N's is
    # VREFN. The NAND gates give the complements that the transmission gates need.
    sheet.inverter("MPH2I", "PH2B", "PH2")
    for bit in range(3):
        sheet.nand(f"MSH{bit}", f"HIGHB{bit}", "PH2", f"UP{bit}")
        sheet.inverter(f"MSHI{bit}", f"HIGH{bit}", f"HIGHB{bit}")
        sheet.nand(f"MSL{bit}", f"LOWB{bit}", "PH2", f"DN{bit}")
        sheet.inverter(f"MSLI{bit}", f"LOW{bit}", f"LOWB{bit}")
        sheet.nor(f"MSM{bit}", f"MID{bit}", ["PH2B", f"UP{bit}", f"DN{bit}"])

    # Reference switches
    # Plain gates serve VREFP and VREFN. The mid level needs the constant-VGS switch (design review T1).
    for bit in range(3):
        unit = bit + 1
        high = {"CLK": f"HIGH{bit}", "CLKB": f"HIGHB{bit}", **rails}
        low = {"CLK": f"LOW{bit}", "CLKB": f"LOWB{bit}", **rails}
        for side, high_level, low_level in (("P", "VREFP", "VREFN"), ("N", "VREFN", "VREFP")):
            plate = f"B{side}{unit}"
            sheet.cell(f"xhigh{side}{unit}", "reference_switch", {"A": high_level, "B": plate, **high})
            sheet.cell(f"xlow{side}{unit}", "reference_switch", {"A": low_level, "B": plate, **low})
            sheet.cell(f"xmid{side}{unit}", "boot_switch", {"CLK": f"MID{bit}", "A": "VCMO", "B": plate, **rails})

    # Feedback, PHOP and clamp switches
    # Each boot_switch's A is the terminal driven by the lower impedance.
    for side in ("P", "N"):
        sheet.cell(f"xfeedback{side}", "boot_switch", {"CLK": "PH2", "A": f"VOUT{side}", "B": f"B{side}4", **rails})
        sheet.cell(f"xphop{side}", "boot_switch", {"CLK": "PHOP", "A": f"OA{side}", "B": f"VOUT{side}", **rails})
        for clamp in range(1, CLAMPS_PER_SIDE + 1):
            sheet.cell(f"xclamp{side}{clamp}", "boot_switch", {"CLK": "CLAMP", "A": "VCMO", "B": f"OA{side}",
                                                               **rails})

    # Comparator enable
    # Turn the comparator's first stage on from the fall of PHOP to the fall of PH2.
    sheet.inverter("MEI", "PHOPB", "PHOP")
    sheet.nand("MEN", "ENB", "PH2", "PHOPB")
    sheet.inverter("MEO", "EN", "ENB")

    # Ports, title and notes
    sheet.ports(PORTS)
    return sheet.text([
        "Residue amplifier: MDAC, folded-cascode op-amp, correction C-DAC, DA comparator and their switches",
        f"Written by {WRITER}; change the sizes there. The SA logic that drives D7 to D0 is in the benches.",
    ])


def main():
    (HERE / f"{CELL}.sch").write_text(schematic())
    print(f"schematic: wrote {CELL}.sch", flush=True)


if __name__ == "__main__":
    sys.exit(main())
