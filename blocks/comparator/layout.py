# Comparator layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.assembly import assemble, stack
from cleat.magic import build
from cleat.netlist import read_devices
from cleat.recipe import group, pair

CELL = "comparator"
PORTS = ["INP", "INN", "CLKC", "COMPP", "COMPN", "VDD", "VSS"]

# Groups; each letter is one schematic device and D is the dummy letter. The two halves of every
# differential pair share a group, in rows of one device each, with the rows of each half above and below
# those of the other. Every net's Metal2 track runs the whole length of its row, so two nets of a pair in one
# row would couple along all of it, and a femtofarad more on DP than on DN moves the offset by about 3 mV.
LATCH_P = {"T": "M1", "P": "M12", "N": "M13", "X": "M18", "Y": "M20"}
LATCH_P_ROWS = ["P" * 10, "N" * 10, "N" * 10, "P" * 10, "XX", "YY", "TT"]
LATCH_P_PAIR = {"A": "M6", "B": "M7"}
LATCH_P_PAIR_ROWS = ["AA", "BB", "BB", "AA"]
LATCH_N = {"T": "M14", "P": "M4", "N": "M5", "X": "M17", "Y": "M19"}
LATCH_N_ROWS = ["PN", "X", "Y", "T" * 8]
LATCH_N_PAIR = {"A": "M8", "B": "M9"}
LATCH_N_PAIR_ROWS = ["AAAA", "BBBB", "BBBB", "AAAA"]
LOGIC_N = {"C": "M15", "Q": "M23", "R": "M24", "S": "M27", "U": "M28"}
LOGIC_N_ROWS = ["CC", "QR", "SU"]
LOGIC_P = {"C": "M16", "Q": "M21", "R": "M22", "S": "M25", "U": "M26"}
LOGIC_P_ROWS = ["CCCC", "QRRQ", "SUUS"]
PAIR_DUMMIES = ["MD1", "MD2", "MD3", "MD4"]

# Trunks from left to right, the first stage's and the latch's nodes nearest the groups, where their stubs are
# shortest, each pair side by side, so that its two stubs differ by one pitch only, and a rail between the pairs
TRUNKS = ["DP", "DN", "VSS", "LP", "LN", "VDD", "XP", "XN", "LT", "TAIL", "CLKB", "CLKC", "COMPP", "COMPN", "INP",
          "INN"]


def schematic():
    return read_devices(ROOT / "build" / "netlist" / f"{CELL}.spice", CELL)


def draw():
    devices = schematic()

    # Input pair in common centroid, then the latch halves as interleaved pairs and the logic a device a row
    input_pair = pair(f"{CELL}_input_pair", devices, "M2", "M3", PAIR_DUMMIES)
    latch_p = group(f"{CELL}_latch_p", devices, LATCH_P, LATCH_P_ROWS, [], apart=("LP", "LN"))
    latch_p_pair = group(f"{CELL}_latch_p_pair", devices, LATCH_P_PAIR, LATCH_P_PAIR_ROWS, [], apart=("LP", "LN"))
    latch_n = group(f"{CELL}_latch_n", devices, LATCH_N, LATCH_N_ROWS, [])
    latch_n_pair = group(f"{CELL}_latch_n_pair", devices, LATCH_N_PAIR, LATCH_N_PAIR_ROWS, [])
    logic_n = group(f"{CELL}_logic_n", devices, LOGIC_N, LOGIC_N_ROWS, [])
    logic_p = group(f"{CELL}_logic_p", devices, LOGIC_P, LOGIC_P_ROWS, [])

    # Stack from the output logic through the latch to the input pair
    placements = stack([[logic_p], [logic_n], [latch_n], [latch_n_pair], [latch_p_pair], [latch_p], [input_pair]])
    block, _, _ = assemble(CELL, placements, {net: net for net in PORTS}, order=TRUNKS)
    return block


def main():
    cell = draw()
    print(f"layout: drawing {cell.name}", flush=True)
    print(f"layout: wrote {build(cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
