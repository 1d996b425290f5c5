# Residue amplifier symbol writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import symbol

HERE = Path(__file__).resolve().parent
CELL = "residue_amp"

# Ports of the architecture's table, buses written out bit by bit, most significant first
PORTS = ([("VINP", "in"), ("VINN", "in"), ("VCMI", "in"), ("VCMO", "in"), ("VREFP", "in"), ("VREFN", "in"),
          ("IREF", "in"), ("PH1E", "in"), ("PH1", "in"), ("PH2", "in"), ("PHOP", "in"), ("CLAMP", "in")]
         + [(f"UP{bit}", "in") for bit in (2, 1, 0)] + [(f"DN{bit}", "in") for bit in (2, 1, 0)]
         + [("CLKC", "in")] + [(f"D{bit}", "in") for bit in range(7, -1, -1)]
         + [("COMPP", "out"), ("COMPN", "out"), ("VOUTP", "out"), ("VOUTN", "out"), ("VDD", "inout"),
            ("VSS", "inout")])


def main():
    # Keep xschem out of the missing schematic
    # The top cell is not drawn yet, so a bench's deck carries a comment in place of the cell. signoff gives the
    # cell, and a test its stand-in.
    definition = f"* {CELL} is not drawn yet: the run supplies the cell or a stand-in"
    (HERE / f"{CELL}.sym").write_text(symbol(PORTS, "blocks/residue_amp/symbol.py", definition))
    print(f"symbol: wrote {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
