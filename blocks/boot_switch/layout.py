# Constant-VGS switch layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.assembly import assemble, stack
from cleat.magic import build
from cleat.netlist import device, read_devices
from cleat.primitives.cap_array import draw_unit, top_via1_box, via4_offset
from cleat.recipe import group
from cleat.technology import MAGIC_VIA_NM, MIM_LAYERS, rule

CELL = "boot_switch"
PORTS = ["CLK", "A", "B", "VDD", "VSS"]

# Groups, one device a row, D being the dummy letter: nMOS on VSS, the compensation device of its own width, the pMOS on the lifted
# node TOP in a well of their own, and the pMOS on VDD
NMOS = {"N": "MIN", "I": "MIDN", "V": "MZD", "Z": "MZN", "B": "MBV", "G": "MGV", "P": "MGP", "Y": "MYB",
        "A": "MBA", "S": "MS"}
COMPENSATION = {"M": "MDM"}
PMOS_TOP = {"T": "MTV", "G": "MTG", "Y": "MYT"}

# MYV takes the first row, so that the group's Metal3 column of Y stands between the clock columns, away from
# the columns of Z and A
PMOS_VDD = {"Y": "MYV", "P": "MIP", "I": "MIDP", "Z": "MZP"}

# Trunks from left to right: Y beside CLK, B between two quiet nets, away from BOT, which falls by A at turn-off,
# and the other lifted nets side by side, away from the quiet ones that would take the boost capacitor's charge.
# Keep Y at the left end. Its trunk reaches down to MYV, and beside the other lifted nets it ran along B for most
# of the block's height, where its rise at turn-off pushed the injection spread past its limit.
TRUNKS = ["Y", "CLK", "CLKB", "CLKD", "Z", "VDD", "A", "B", "VSS", "BOT", "G", "TOP"]

# Gap between the stack of groups and the boost capacitor's plate, in nm
CAPACITOR_GAP = 2000
HALF_VIA = MAGIC_VIA_NM // 2


def schematic():
    return read_devices(ROOT / "build" / "netlist" / f"{CELL}.spice", CELL)


def rows(devices, letters):
    # One row for each device, its fingers side by side
    return [letter * device(devices, name).fingers for letter, name in letters.items()]


def draw():
    devices = schematic()

    # Groups and their stack
    nmos = group(f"{CELL}_nmos", devices, NMOS, rows(devices, NMOS), [])
    compensation = group(f"{CELL}_compensation", devices, COMPENSATION, rows(devices, COMPENSATION), [])
    pmos_top = group(f"{CELL}_pmos_top", devices, PMOS_TOP, rows(devices, PMOS_TOP), [], rail="TOP")
    pmos_vdd = group(f"{CELL}_pmos_vdd", devices, PMOS_VDD, rows(devices, PMOS_VDD), [])
    # Stack from the clock side up to the lifted devices, which sit next to the nMOS rows on G
    placements = stack([[compensation], [pmos_vdd], [nmos], [pmos_top]])
    block, trunks, _ = assemble(CELL, placements, {net: net for net in PORTS}, inner=["TOP", "BOT"], order=TRUNKS)

    # Boost capacitor above the stack, its plate clear of the trunks, which run up past it
    boost = device(devices, "CB")
    if boost.multiplier != 1 or boost.width_nm != boost.length_nm:
        raise SystemExit(f"{CELL}: CB must be one square cap_cmim")
    unit = boost.width_nm
    plate = rule("metal5_around_mim")
    channel = min(trunk.left for trunk in trunks.values())
    x = channel - CAPACITOR_GAP - plate - unit
    y = block.bbox().top + CAPACITOR_GAP + plate
    mim, contact, bottom, pad = draw_unit(block, x, y, unit)

    # Top plate: TopMetal1 up from the contact to a TopVia1 above the plate, clear of the contact and the plate
    via1 = top_via1_box()
    drop_x = (mim.left + mim.right) // 2
    drop_x -= drop_x % 5
    drop_bottom = max(contact.top + rule("topvia1_to_mimcc"), bottom.top + rule("wide_metal_space"))
    drop_y = drop_bottom + via1 // 2
    margin = rule("topmetal1_around_topvia1") - rule("metal5_around_topvia1")
    half = max(via1 // 2 + margin, rule("topmetal1_width") // 2)
    block.box(MIM_LAYERS["top_metal1"], drop_x - half, pad.top - 10, drop_x + half, drop_y + via1 // 2 + margin)
    block.box(MIM_LAYERS["top_via1"], drop_x - via1 // 2, drop_y - via1 // 2, drop_x + via1 // 2, drop_y + via1 // 2)
    block.box("m5", drop_x - via1 // 2, drop_y - via1 // 2, drop_x + via1 // 2, drop_y + via1 // 2)
    block.via("m4", "m5", drop_x, drop_y)
    wire_y = drop_y + via1 // 2 + 1000
    reach_up(block, drop_x, drop_y, wire_y, trunks["TOP"])

    # Bottom plate: a tab left of the MIM, Via4, then Metal4 over the top plate's wire to the BOT trunk
    tab_x = mim.left - via4_offset() - HALF_VIA
    tab_y = (mim.bottom + mim.top) // 2
    block.box("m5", tab_x - HALF_VIA - 50, tab_y - HALF_VIA, bottom.left + 10, tab_y + HALF_VIA)
    block.via("m4", "m5", tab_x, tab_y)
    reach_up(block, tab_x, tab_y, wire_y + 1000, trunks["BOT"])
    return block


def reach_up(block, x, y, wire_y, trunk):
    # Metal4 up from a via to a wire above every stub, across to the trunk, and the trunk lengthened to it
    trunk_x = (trunk.left + trunk.right) // 2
    block.box("m4", x - HALF_VIA, y - HALF_VIA - 50, x + HALF_VIA, wire_y + HALF_VIA)
    block.box("m4", min(x, trunk_x) - HALF_VIA - 50, wire_y - HALF_VIA, max(x, trunk_x) + HALF_VIA + 50,
              wire_y + HALF_VIA)
    block.box("m5", trunk.left, trunk.bottom, trunk.right, max(trunk.top, wire_y + HALF_VIA + 50))
    block.via("m4", "m5", trunk_x, wire_y)


def main():
    cell = draw()
    print(f"layout: drawing {cell.name}", flush=True)
    print(f"layout: wrote {build(cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
