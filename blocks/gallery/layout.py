# Gallery of matched cells

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat import recipe
from cleat.magic import build
from cleat.netlist import device, read_devices
from cleat.primitives import current_mirror
from cleat.primitives.cap_array import Group, binary_grid, cap_array
from cleat.primitives.matched import check_dummies
from cleat.technology import MOS_LAYERS

NETLISTS = ROOT / "build" / "netlist"


def schematic(cell):
    return read_devices(NETLISTS / f"{cell}.spice", cell)


def pair(cell):
    layout, _, _ = recipe.pair(cell, schematic(cell), "M1", "M2")
    return layout


def mirror(cell):
    devices = schematic(cell)
    reference, output = device(devices, "M1"), device(devices, "M2")
    if reference.multiplier != 1 or output.multiplier != 1:
        raise SystemExit(f"{cell}: the recipe draws fingers, so give the size with ng and keep m=1")
    kind = reference.kind
    layout, placed, _ = current_mirror(cell, kind, {"gate": reference.gate, "drain": reference.drain},
                                       [{"gate": output.gate, "drain": output.drain}], reference.source,
                                       {"A": reference.fingers, "B": output.fingers},
                                       reference.finger_width_nm, reference.length_nm, {})
    check_dummies(cell, placed, devices, MOS_LAYERS[kind]["off_rail"], reference.finger_width_nm, reference.length_nm)
    return layout


def binary_array(cell):
    # Four binary groups and the termination unit under one top plate, column tracks to buses ending right
    grid = binary_grid(4)
    groups = {f"C{bit}": Group(f"B{bit}", "TOP") for bit in range(4)}
    groups["CT"] = Group("BT", "TOP")
    unit = recipe.unit_array(cell, schematic(cell), grid, groups)
    return cap_array(cell, grid, unit, groups, "VSS", bus_side="right", tracks="columns").cell


def capacitor_pair(cell):
    # ABBA in one row, A's top plate strapped up and B's down
    grid = [["A", "B", "B", "A"]]
    groups = {"A": Group("BA", "TA"), "B": Group("BB", "TB")}
    unit = recipe.unit_array(cell, schematic(cell), grid, groups)
    return cap_array(cell, grid, unit, groups, "VSS", bus_side="left", top="straps", up=("TA",)).cell


def main():
    cells = [pair("gallery_pmos_pair"), pair("gallery_nmos_pair"),
             mirror("gallery_nmos_mirror"), mirror("gallery_pmos_mirror"),
             binary_array("gallery_cap_binary"), capacitor_pair("gallery_cap_pair")]
    for cell in cells:
        print(f"layout: drawing {cell.name}", flush=True)
        print(f"layout: wrote {build(cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
