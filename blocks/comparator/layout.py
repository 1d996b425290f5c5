# Comparator layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.magic import build
from cleat.netlist import read_devices
from cleat.primitives.row_stack import row_stack
from cleat.recipe import region

CELL = "comparator"
PORTS = ["INP", "INN", "CLKC", "EN", "COMPP", "COMPN", "VDD", "VSS"]

# Regions from the bottom up, each letter one schematic device and D the dummy letter. The latch's nodes LP and
# LN are on the adjacent rows of the two middle regions, the drains DP and DN between the input pair, the holds
# and the resets at the top, and the SR latch at the bottom. Each pair of matched devices is in common centroid.
# The two devices of a cross-coupled pair take rows of their own, in the order ABBA, because a row that holds
# both couples LP to LN along all of its tracks. The enable inverter, G in both regions, takes the bottom row and
# the top one, so that no column of a pair or of the latch grows longer.
SR_P = {"Q": "M21", "R": "M22", "S": "M25", "U": "M26", "G": "M30"}
SR_P_ROWS = ["GG", "SUUSSUUS", "QRRQQRRQ"]
LATCH_N = {"Q": "M23", "R": "M24", "S": "M27", "U": "M28", "T": "M14", "A": "M8", "B": "M9", "X": "M17",
           "Y": "M19"}
LATCH_N_ROWS = ["QQRRSSUU", "TTTTTTTT", "AAAA", "BBBB", "BBBB", "AAAA", "XX", "YY"]
LATCH_P = {"X": "M18", "Y": "M20", "A": "M6", "B": "M7", "P": "M12", "N": "M13", "T": "M1", "E": "M2", "F": "M3",
           "C": "M16"}
LATCH_P_ROWS = ["XXXX", "YYYY", "AA", "BB", "BB", "AA", "NNPPPPPPNN", "PPNNNNNNPP", "TTTT", "DFEEFFEEFFEEFD",
                "DEFFEEFFEEFFED", "CCCC"]
PAIR_DUMMIES = ["MD1", "MD2", "MD3", "MD4"]
RESETS = {"P": "M4", "C": "M15", "N": "M5", "G": "M29"}
RESETS_ROWS = ["PPPNNN", "GCC"]

# Columns from left to right, the two nets of each pair at mirrored places about TAIL. An empty position (None)
# keeps each node of the latch and the buffers from the next column that moves while the latch decides, because
# columns beside each other couple by about 0.1 fF per um. EN and ENB take the left end beside VSS, away from the
# clock columns, because a kick on ENB moves the tail's gate.
COLUMNS = ["ENB", "EN", "VSS", "VDD", "XP", None, "COMPP", "CLKB", None, "LP", None, "DP", "INP", "TAIL", "INN", "DN",
           None, "LN", None, "LT", "COMPN", None, "XN", "CLKC"]


def schematic():
    return read_devices(ROOT / "build" / "netlist" / f"{CELL}.spice", CELL)


def draw():
    devices = schematic()

    # Regions from the bottom up
    regions = [
        region("sr_p", devices, "pmos", SR_P, SR_P_ROWS),
        region("latch_n", devices, "nmos", LATCH_N, LATCH_N_ROWS),
        region("latch_p", devices, "pmos", LATCH_P, LATCH_P_ROWS, PAIR_DUMMIES, apart=("LP", "LN")),
        region("resets", devices, "nmos", RESETS, RESETS_ROWS, apart=("DP", "DN")),
    ]
    block, _ = row_stack(CELL, regions, COLUMNS, {net: net for net in PORTS}, axis="TAIL")
    return block


def main():
    cell = draw()
    print(f"layout: drawing {cell.name}", flush=True)
    print(f"layout: wrote {build(cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
