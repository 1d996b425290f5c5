# Gallery of matched cells

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.magic import build
from cleat.netlist import device, read_devices
from cleat.primitives import current_mirror, diff_pair
from cleat.primitives.matched import check_dummies
from cleat.technology import MOS_LAYERS

NETLISTS = ROOT / "build" / "netlist"


def schematic(cell):
    return read_devices(NETLISTS / f"{cell}.spice", cell)


def drawn_size(device):
    return (device.finger_width_nm, device.length_nm, device.fingers, device.multiplier)


def pair(cell, rows=2):
    devices = schematic(cell)
    first, second = device(devices, "M1"), device(devices, "M2")
    if drawn_size(first) != drawn_size(second):
        raise SystemExit(f"{cell}: M1 and M2 differ in size")
    if first.source != second.source:
        raise SystemExit(f"{cell}: M1 and M2 share no source")

    # Split each device's fingers over the rows
    if first.fingers % rows or first.multiplier != 1:
        raise SystemExit(f"{cell}: ng={first.fingers} m={first.multiplier} does not split into {rows} equal rows of fingers")
    per_row = first.fingers // rows
    kind = first.kind
    layout, placed, _ = diff_pair(cell, kind, {"gate": first.gate, "drain": first.drain},
                                  {"gate": second.gate, "drain": second.drain}, first.source,
                                  per_row, first.finger_width_nm, first.length_nm, {})
    check_dummies(cell, placed, devices, MOS_LAYERS[kind]["off_rail"], first.finger_width_nm, first.length_nm)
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
