# Sampling switch schematic writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.schematic import SWITCH_PORTS, symbol, transmission_gate

HERE = Path(__file__).resolve().parent
CELL = "sampling_switch"
WRITER = "blocks/sampling_switch/schematic.py"

# Four times the gate of the architecture's probe
# The architecture sized the input switch for 66 fF on each bottom plate, at most 25 kOhm to settle in PH1E. The
# drawn plate also carries the junctions of its two reference switches, its boot_switch and this gate. A gate
# twice the probe's (16.0 kOhm at mid-rail at ss_cold) left an input near mid-rail short of its final value by
# 1 mV at the output there, so the cell doubles it again.
# It serves each MDAC unit's input and the MDAC outputs' reset to VCMO.
NMOS_FINGERS = 16
PMOS_FINGERS = 32


def main():
    title = "Sampling switch: transmission gate for the MDAC inputs and the output reset, at mid-rail"
    (HERE / f"{CELL}.sch").write_text(transmission_gate(title, NMOS_FINGERS, PMOS_FINGERS, WRITER))
    (HERE / f"{CELL}.sym").write_text(symbol(SWITCH_PORTS, WRITER))
    print(f"schematic: wrote {CELL}.sch and {CELL}.sym", flush=True)


if __name__ == "__main__":
    sys.exit(main())
