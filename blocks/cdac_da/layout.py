# Correction C-DAC layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat import recipe
from cleat.cell import Cell, via_stack
from cleat.geometry import Rect
from cleat.magic import build
from cleat.netlist import device, read_devices
from cleat.primitives.cap_array import (Group, binary_grid, cap_array, draw_unit, top_via1_box,
                                        top_via2_box, via4_offset)
from cleat.primitives.guard_ring import RING_WIDTH
from cleat.primitives.logic_column import Half, Stage, logic_column
from cleat.technology import MAGIC_VIA_NM, MIM_LAYERS, rule

CELL = "cdac_da"
BITS = 8
SIDES = ("P", "N")

# Spacing between the parts, in nm
DROP_START = 1000
DROP_PITCH = 600
DROP_TO_COLUMN = 1500
CHANNEL = 6000
CHANNEL_PITCH = 420
HALF_VIA = MAGIC_VIA_NM // 2


def schematic():
    return read_devices(ROOT / "build" / "netlist" / f"{CELL}.spice", CELL)


# Capacitor arrays
def array(devices, side):
    # Binary groups and the termination unit of one side, buses toward the drivers in the middle
    grid = binary_grid(BITS)
    groups = {f"C{bit}": Group(f"B{bit}{side}", f"TOP{side}") for bit in range(BITS)}
    groups["CT"] = Group("VSS", f"TOP{side}")
    unit = recipe.unit_array(f"{CELL} side {side}", devices, grid, groups)
    return cap_array(f"{CELL}_array{side}", grid, unit, groups, "VSS", bus_side="right" if side == "P" else "left",
                     tracks="columns")


# Driver columns
def half(devices, name):
    one = device(devices, name)
    return Half(one.gate, one.source, one.drain, one.fingers), (one.finger_width_nm, one.length_nm)


def stage(devices, name, nmos, pmos, sizes):
    first, size_n = half(devices, nmos)
    second, size_p = half(devices, pmos)
    sizes.update({size_n, size_p})
    return Stage(name, first, second)


def columns(devices):
    sizes = set()

    # P side: its reset gate, the reset inverter, then each bit's plate driver above the inverter that feeds it
    left = [stage(devices, "resetP", "MSPN", "MSPP", sizes), stage(devices, "reset", "MRN", "MRP", sizes)]
    for bit in reversed(range(BITS)):
        left.append(stage(devices, f"plateP{bit}", f"MP{bit}N", f"MP{bit}P", sizes))
        left.append(stage(devices, f"invert{bit}", f"MI{bit}N", f"MI{bit}P", sizes))

    # N side: its reset gate, then the plate drivers
    right = [stage(devices, "resetN", "MSNN", "MSNP", sizes)]
    for bit in reversed(range(BITS)):
        right.append(stage(devices, f"plateN{bit}", f"MN{bit}N", f"MN{bit}P", sizes))
    if len(sizes) != 1:
        raise SystemExit(f"{CELL}: the drivers mix finger sizes {sorted(sizes)}; the columns take one")
    width, length = sizes.pop()
    return (logic_column(f"{CELL}_left", left, width, length, nmos_side="left"),
            logic_column(f"{CELL}_right", right, width, length, nmos_side="right"))


# Wiring helpers
def vertical(cell, layer, x, low, high):
    # Wire one via wide between two via centres
    low, high = min(low, high), max(low, high)
    return cell.box(layer, x - HALF_VIA, low - HALF_VIA - 50, x + HALF_VIA, high + HALF_VIA + 50)


def horizontal(cell, layer, y, left, right):
    left, right = min(left, right), max(left, right)
    return cell.box(layer, left - HALF_VIA - 50, y - HALF_VIA, right + HALF_VIA + 50, y + HALF_VIA)


def centre_y(rect):
    return (rect.bottom + rect.top) // 2


def attenuation(cell, devices, side, landing, output_left):
    # Series capacitor above the array's top-plate landing, its pad joined to the landing on TopMetal1
    one = device(devices, f"CA{side}")
    if one.multiplier != 1 or one.width_nm != one.length_nm:
        raise SystemExit(f"{CELL}: CA{side} must be one square unit")
    unit = one.width_nm
    x = (landing.left + landing.right) // 2 - unit // 2
    x -= x % 5
    y = landing.top + rule("metal5_around_mim") + 400
    mim, contact, plate, pad = draw_unit(cell, x, y, unit)
    cell.add(MIM_LAYERS["top_metal1"], Rect(min(landing.left, pad.left), landing.bottom,
                                            max(landing.right, pad.right), pad.bottom + 10))

    # Bottom plate tab and Via4 on the outer side, then the output port on Metal4
    via_x = (mim.left - via4_offset() - HALF_VIA) if output_left else (mim.right + via4_offset() + HALF_VIA)
    via_y = centre_y(mim)
    if output_left:
        cell.box("m5", via_x - HALF_VIA - 50, via_y - HALF_VIA, plate.left + 10, via_y + HALF_VIA)
    else:
        cell.box("m5", plate.right - 10, via_y - HALF_VIA, via_x + HALF_VIA + 50, via_y + HALF_VIA)
    cell.via("m4", "m5", via_x, via_y)
    end = via_x - 2000 if output_left else via_x + 2000
    port = horizontal(cell, "m4", via_y, via_x, end)
    cell.label(f"OUT{side}", "m4", port)
    return plate


def top_drop(cell, landing, x, y):
    # TopMetal2 from the landing to a point over the reset gate, then vias down to its Metal2 track
    width = rule("topmetal2_width")
    via2 = top_via2_box()
    via1 = top_via1_box()
    landing_y = centre_y(landing)
    cell.box(MIM_LAYERS["top_metal2"], min(landing.left, x - width // 2), landing_y - width // 2,
             max(landing.right, x + width // 2), landing_y + width // 2)
    cell.box(MIM_LAYERS["top_metal2"], x - width // 2, min(y, landing_y) - width // 2, x + width // 2,
             max(y, landing_y) + width // 2)
    cell.box(MIM_LAYERS["top_via2"], x - via2 // 2, y - via2 // 2, x + via2 // 2, y + via2 // 2)
    pad = rule("topmetal1_width") // 2 + 200
    cell.box(MIM_LAYERS["top_metal1"], x - pad, y - pad, x + pad, y + pad)
    cell.box(MIM_LAYERS["top_via1"], x - via1 // 2, y - via1 // 2, x + via1 // 2, y + via1 // 2)
    cell.box("m5", x - via1 // 2 - 100, y - via1 // 2 - 100, x + via1 // 2 + 100, y + via1 // 2 + 100)
    via_stack(cell, "m2", "m5", x, y, area=True)


def main():
    devices = schematic()
    cell = Cell(CELL)

    # Arrays and driver columns
    arrays = {side: array(devices, side) for side in SIDES}
    left, right = columns(devices)

    # P array at the origin, its drops beyond the bus ends, then the left column, its bottom on the ring's
    array_p, array_n = arrays["P"], arrays["N"]
    drops = len(array_p.buses)
    p_bus_right = max(bus.right for buses in array_p.buses.values() for bus in buses)
    left_box = left.cell.bbox()
    drop_p = [p_bus_right + DROP_START + index * DROP_PITCH for index in range(drops)]
    left_x = drop_p[-1] + DROP_TO_COLUMN - left_box.left
    left_y = array_p.ring.bottom - left_box.bottom
    left_y -= left_y % 5
    cell.place(array_p.cell, 0, 0)
    cell.place(left.cell, left_x, left_y)

    # Channel, the right column with its top level with the left's, then the N array beyond its drops
    right_box = right.cell.bbox()
    channel_left = left_x + left_box.right
    right_x = channel_left + CHANNEL - right_box.left
    right_y = left_y + left_box.top - right_box.top
    cell.place(right.cell, right_x, right_y)
    drop_n_start = right_x + right_box.right + DROP_TO_COLUMN
    drop_n = [drop_n_start + index * DROP_PITCH for index in range(drops)]
    n_bus_left = min(bus.left for buses in array_n.buses.values() for bus in buses)
    n_x = drop_n[-1] + DROP_START - n_bus_left
    cell.place(array_n.cell, n_x, 0)
    offsets = {"P": (0, 0), "N": (n_x, 0)}
    column_offsets = {"left": (left_x, left_y), "right": (right_x, right_y)}

    # Drop positions by bottom net: the termination bus (VSS) takes the one nearest its column
    drop_x = {}
    for side, positions in (("P", drop_p), ("N", list(reversed(drop_n)))):
        nets = [f"B{bit}{side}" for bit in range(BITS)] + ["VSS"]
        drop_x[side] = dict(zip(nets, positions))

    def inner_gap(column):
        # Centre of the gap between a column's two rings
        rings = (left if column == "left" else right).rings
        ox, _ = column_offsets[column]
        first, second = sorted((rings["nmos"][1], rings["pmos"][1]), key=lambda rect: rect.left)
        x = ox + (first.right + second.left) // 2
        return x - x % 5

    def track(column, stage_name, net):
        column_cell, key = (left, "left") if column == "left" else (right, "right")
        x, y = column_offsets[key]
        return column_cell.tracks[stage_name][net].moved(x, y)

    # Plate drivers: Metal2 out to the drop, Metal4 down to the bus, which is lengthened to the drop
    def bus_of(side, net):
        dx, dy = offsets[side]
        return arrays[side].buses[net][0].moved(dx, dy)

    def lengthen(bus, x):
        cell.box("m3", min(bus.left, x - HALF_VIA - 50), bus.bottom, max(bus.right, x + HALF_VIA + 50), bus.top)

    for side, column in (("P", "left"), ("N", "right")):
        for bit in range(BITS):
            net = f"B{bit}{side}"
            output = track(column, f"plate{side}{bit}", net)
            bus = bus_of(side, net)
            x, y, bus_y = drop_x[side][net], centre_y(output), centre_y(bus)
            start = output.left if side == "P" else output.right
            cell.box("m2", min(start, x - HALF_VIA - 50), output.bottom, max(start, x + HALF_VIA + 50), output.top)
            via_stack(cell, "m2", "m4", x, y, area=True)
            vertical(cell, "m4", x, bus_y, y)
            cell.via("m3", "m4", x, bus_y)
            lengthen(bus, x)

    # Inverter outputs to the P drivers' gates, one Metal3 link a bit at the column's inner gap
    inner_gap_x = inner_gap("left")
    for bit in range(BITS):
        source = track("left", f"invert{bit}", f"DB{bit}")
        target = track("left", f"plateP{bit}", f"DB{bit}")
        for rect in (source, target):
            cell.via("m2", "m3", inner_gap_x, centre_y(rect))
        vertical(cell, "m3", inner_gap_x, centre_y(source), centre_y(target))

    # Data inputs down the channel, fed from both columns
    for index, bit in enumerate(reversed(range(BITS))):
        x = channel_left + 1000 + index * CHANNEL_PITCH
        feeds = [track("left", f"invert{bit}", f"D{bit}"), track("right", f"plateN{bit}", f"D{bit}")]
        cell.box("m2", feeds[0].right - 10, feeds[0].bottom, x + HALF_VIA + 50, feeds[0].top)
        cell.box("m2", x - HALF_VIA - 50, feeds[1].bottom, feeds[1].left + 10, feeds[1].top)
        for feed in feeds:
            cell.via("m2", "m3", x, centre_y(feed))
        wire = vertical(cell, "m3", x, centre_y(feeds[0]), centre_y(feeds[1]))
        cell.label(f"D{bit}", "m3", wire)

    # Reset controls: RST and RSTB reach both reset gates over Metal3 and Metal4
    # Keep each via's Metal2 endcap on the one-finger rows of the reset gate
    reset_x = left_x + left.rings["nmos"][0].right - 500 - 250
    reset_bar_x = left_x + left.rings["pmos"][0].left + 500 + 250
    for x, net, stages in ((reset_x, "RST", ("resetP", "reset")), (reset_bar_x, "RSTB", ("resetP", "reset"))):
        rects = [track("left", name, net) for name in stages]
        for rect in rects:
            cell.via("m2", "m3", x, centre_y(rect))
        wire = vertical(cell, "m3", x, centre_y(rects[0]), centre_y(rects[1]))
        if net == "RST":
            cell.label("RST", "m3", wire)

    # Cross to the right column's reset gate on Metal4, above the columns
    top_edge = max(left_y + left_box.top, right_y + right_box.top)
    for index, (x, net) in enumerate(((reset_x, "RST"), (reset_bar_x, "RSTB"))):
        target = track("right", "resetN", net)
        target_x = (target.left + target.right) // 2
        target_x -= target_x % 5
        y = top_edge + 1000 + index * 600
        source = track("left", "resetP", net)
        vertical(cell, "m3", x, centre_y(source), y)
        cell.via("m3", "m4", x, y)
        horizontal(cell, "m4", y, x, target_x)
        cell.via("m3", "m4", target_x, y)
        vertical(cell, "m3", target_x, y, centre_y(target))
        cell.via("m2", "m3", target_x, centre_y(target))

    # VCMO from both reset gates to one Metal4 line above the columns, clear of the top-plate drops
    y = top_edge + 2200
    ends = []
    for column, name in (("left", "resetP"), ("right", "resetN")):
        rect = track(column, name, "VCMO")
        x = inner_gap(column) + 600
        cell.via("m2", "m3", x, centre_y(rect))
        vertical(cell, "m3", x, centre_y(rect), y)
        cell.via("m3", "m4", x, y)
        ends.append(x)
    vcmo = horizontal(cell, "m4", y, ends[0], ends[1])
    cell.label("VCMO", "m4", vcmo)

    # Top plates: TopMetal2 from each landing to its reset gate, and the attenuation capacitors above
    for side, column, name in (("P", "left", "resetP"), ("N", "right", "resetN")):
        dx, dy = offsets[side]
        landing = arrays[side].tops[f"TOP{side}"].moved(dx, dy)
        gate = track(column, name, f"TOP{side}")
        top_drop(cell, landing, inner_gap(column), centre_y(gate))
        attenuation(cell, devices, side, landing, output_left=(side == "P"))

    # VDD across the channel on Metal1, between the two n-well tie rings
    ring_p = left.rings["pmos"][1].moved(left_x, left_y)
    ring_n_column = right.rings["pmos"][1].moved(right_x, right_y)
    y = min(ring_p.top, ring_n_column.top) - RING_WIDTH
    cell.box("m1", ring_p.right - 10, y, ring_n_column.left + 10, y + RING_WIDTH)
    cell.label("VDD", "m1", Rect(ring_p.right - RING_WIDTH, y, ring_p.right, y + RING_WIDTH))

    # VSS: each array's dummy ring and each column's substrate tie ring onto the termination bus
    ties = {}
    for side, column in (("P", "left"), ("N", "right")):
        dx, dy = offsets[side]
        ring = (left if column == "left" else right).rings["nmos"][1].moved(*column_offsets[column])
        ties[side] = ring
        band = arrays[side].ring.moved(dx, dy)
        terminations = bus_of(side, "VSS")
        bus_y = centre_y(terminations)

        # Dummy ring: a Via4 in its corner beyond the dummies, Metal4 down to the bus
        band_x = band.right - 600 if side == "P" else band.left + 600
        band_y = band.bottom + 600
        cell.via("m4", "m5", band_x, band_y)
        vertical(cell, "m4", band_x, bus_y, band_y)
        cell.via("m3", "m4", band_x, bus_y)

        # Tie ring: Metal4 up from the drop to the ring's bottom side, then across onto it
        x = drop_x[side]["VSS"]
        ring_y = ring.bottom + RING_WIDTH // 2
        ring_y -= ring_y % 5
        ring_x = ring.left + 1000 if side == "P" else ring.right - 1000
        cell.via("m3", "m4", x, bus_y)
        vertical(cell, "m4", x, bus_y, ring_y)
        horizontal(cell, "m4", ring_y, x, ring_x)
        via_stack(cell, "m1", "m4", ring_x, ring_y, area=True)
        lengthen(terminations, x)

    # Join the two sides' ties below the right column, across both columns on Metal4
    y = ties["N"].bottom + RING_WIDTH // 2
    y -= y % 5
    left_x_tie = ties["P"].left + RING_WIDTH // 2
    right_x_tie = ties["N"].right - RING_WIDTH // 2
    for x in (left_x_tie, right_x_tie):
        via_stack(cell, "m1", "m4", x, y, area=True)
    horizontal(cell, "m4", y, left_x_tie, right_x_tie)
    cell.label("VSS", "m1", Rect(ties["P"].left, ties["P"].bottom, ties["P"].left + RING_WIDTH, ties["P"].top))

    print(f"layout: drawing {CELL}", flush=True)
    print(f"layout: wrote {build(cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
