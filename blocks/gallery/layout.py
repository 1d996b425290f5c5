# Gallery of matched cells

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat import recipe
from cleat.magic import build
from cleat.netlist import device, read_devices
from cleat.primitives import current_mirror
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


def main():
    cells = [pair("gallery_pmos_pair"), pair("gallery_nmos_pair"),
             mirror("gallery_nmos_mirror"), mirror("gallery_pmos_mirror")]
    for cell in cells:
        print(f"layout: drawing {cell.name}", flush=True)
        print(f"layout: wrote {build(cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
