# MDAC array symbol writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import symbol

HERE = Path(__file__).resolve().parent
CELL = "mdac_array"

# Ports in the order of the schematic's pins
PORTS = [(net, "inout") for net in ("VXP", "VXN", "BP1", "BP2", "BP3", "BP4", "BN1", "BN2", "BN3", "BN4", "VSS")]


def main():
    (HERE / f"{CELL}.sym").write_text(symbol(PORTS, "blocks/mdac_array/symbol.py"))
    print(f"symbol: wrote {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
