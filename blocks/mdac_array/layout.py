# MDAC capacitor array

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat import recipe
from cleat.magic import build
from cleat.netlist import read_devices
from cleat.primitives.cap_array import Group, cap_array, centroids

CELL = "mdac_array"

# One row, P and N units sharing a centroid, the feedback units (4) in the middle
GRID = [["P1", "N1", "N2", "P4", "N4", "P2", "P3", "N3"]]

# Extra space between units, so that a unit's plate sees no neighbour's top plate whichever side it is on
GAP = 4000


def main():
    devices = read_devices(ROOT / "build" / "netlist" / f"{CELL}.spice", CELL)
    groups = {f"{side}{unit}": Group(f"B{side}{unit}", f"VX{side}") for side in "PN" for unit in range(1, 5)}

    # Check the common centroid of the two sides
    centres = centroids([[key[0] for key in row] for row in GRID])
    if centres["P"] != centres["N"]:
        raise SystemExit(f"{CELL}: the sides' centroids differ: {centres}")

    # Draw, the P side strapped up and the N side down, each plate on a column track to buses below
    unit = recipe.unit_array(CELL, devices, GRID, groups)
    array = cap_array(CELL, GRID, unit, groups, "VSS", bus_side="left", top="straps", up=("VXP",), tracks="columns",
                      gap=GAP)
    print(f"layout: drawing {CELL}, unit {unit / 1000} um, centroid of each side at {centres['P']}", flush=True)
    print(f"layout: wrote {build(array.cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
