# Reference switch schematic writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import SWITCH_PORTS, symbol, transmission_gate

HERE = Path(__file__).resolve().parent
CELL = "reference_switch"
WRITER = "blocks/reference_switch/schematic.py"

# Four times the probe's gate, for VREFP and VREFN only
# It holds a sampling unit's bottom plate through every DA step, so it must stay at most 2 kOhm (design review
# T1). It must also be much stronger than that. When CLKC rises, the comparator's first-stage drains lift both
# virtual grounds by the same charge, and the plates behind them give way in proportion to their switches'
# resistance. VREFP's gate is mostly pMOS and VREFN's mostly nMOS, so at fs and sf the two sides differ by about
# 40 % and the common kick turns into a differential one. With the probe's size that shifted the comparator's
# trip point by up to 2 LSB with the reference code and failed residue_error_corners at both corners.
# A plain gate of the probe's size is 32 kOhm at the mid level at ss_cold, so the mid level takes a boot_switch.
NMOS_FINGERS = 16
PMOS_FINGERS = 32


def main():
    title = "Reference switch: transmission gate from VREFP or VREFN to a sampling unit's bottom plate"
    (HERE / f"{CELL}.sch").write_text(transmission_gate(title, NMOS_FINGERS, PMOS_FINGERS, WRITER))
    (HERE / f"{CELL}.sym").write_text(symbol(SWITCH_PORTS, WRITER))
    print(f"schematic: wrote {CELL}.sch and {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
