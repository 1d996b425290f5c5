# Row stack

from dataclasses import dataclass

from ..cell import Cell
from ..technology import MAGIC_VIA_NM, MOS_LAYERS, area_rule, rule
from .matched import ring_with_rails, stack_rows
from .mos_row import TRACK_PITCH, PatternError, mos_row

# Regions keep 1.5 um between their boxes, wells included, for the well and tie spacings
REGION_GAP = 1500

# Centre of the first column
COLUMN_START = 400


@dataclass(frozen=True)
class Region:
    name: str
    kind: str
    patterns: tuple
    devices: dict
    apart: tuple = None


def row_stack(name, regions, order, ports, axis=None):
    """Draw regions of MOS rows from the bottom up, each in its own guard ring, and join each net by one Metal3
    column that runs over the rows of every region that holds it.

    order lists the columns from left to right and must name every net that two or more rows hold, except a
    region's rail when only its own region holds it. None in order leaves a column position empty, which keeps
    the columns on either side apart. Every row is centred on the column of the net axis, or on the middle of
    the columns, so that two columns at the same distance either side of it reach a row's tracks by the same
    lengths. ports maps nets to port names, labelled on the columns and rings. Returns the cell and the columns
    by net."""
    nets = [net for net in order if net is not None]
    if len(set(nets)) != len(nets):
        raise PatternError(f"{name}: the column order names a net twice")
    if order[0] is None or order[-1] is None:
        raise PatternError(f"{name}: the column order starts or ends with an empty position")
    names = [region.name for region in regions]
    if len(set(names)) != len(names):
        raise PatternError(f"{name}: the region names {names} repeat")
    missing = sorted(set(ports) - set(order))
    if missing:
        raise PatternError(f"{name}: ports {missing} have no column")
    half_via = MAGIC_VIA_NM // 2
    metal_end = rule("metal_end_over_via")
    centre = {net: COLUMN_START + index * TRACK_PITCH for index, net in enumerate(order) if net is not None}
    if axis is None:
        middle = (centre[order[0]] + centre[order[-1]]) // 2
    elif axis in centre:
        middle = centre[axis]
    else:
        raise PatternError(f"{name}: the axis {axis} is not a column")

    def centred(row):
        # Centre a row on the axis, on the 5 nm grid
        shift = middle - row.diffusion.right // 2
        return shift - shift % 5

    # Draw the rows and count the rows that hold each net
    drawn = []
    holders = {}
    for region in regions:
        rail = MOS_LAYERS[region.kind]["off_rail"]
        rows = []
        for index, pattern in enumerate(region.patterns):
            row = mos_row(f"{name}_{region.name}_row{index}", region.kind, pattern, region.devices, rail,
                          region.apart)
            rows.append(row)
            for net in row.tracks:
                holders.setdefault(net, []).append((region.name, index))
        drawn.append((region, rail, rows))

    # Check that every shared net has a column
    rails = {rail for _, rail, _ in drawn}
    for net, rows in sorted(holders.items()):
        own_rail_only = net in rails and all(
            MOS_LAYERS[region.kind]["off_rail"] == net for region in regions if region.name in {r for r, _ in rows})
        if len(rows) > 1 and net not in centre and not own_rail_only:
            raise PatternError(f"{name}: net {net} is on {len(rows)} rows but has no column")

    # Build each region: rows, track extensions, rail tracks and ring
    cells = []
    for region, rail, rows in drawn:
        cell = Cell(f"{name}_{region.name}")
        placed = stack_rows(cell, rows, centred)

        # Lengthen each track that ends short of its column, on either side
        for row, shift, offset in placed:
            for net, rects in row.tracks.items():
                if net not in centre:
                    continue
                for rect in rects:
                    track = rect.moved(shift, offset)
                    right = centre[net] + half_via + metal_end
                    left = centre[net] - half_via - metal_end
                    if track.right < right:
                        cell.box("m2", track.right - 10, track.bottom, right, track.top)
                    if track.left > left:
                        cell.box("m2", left, track.bottom, track.left + 10, track.top)

        # Ring around the rows, and the rail tracks run left onto its strap
        rail_tracks = [rect.moved(shift, offset) for row, shift, offset in placed for rect in row.tracks.get(rail, [])]
        ring_with_rails(cell, f"{name}_{region.name}_ring", region.kind, ports.get(rail, rail), rail_tracks)
        cells.append((cell, placed))

    # Stack the regions
    block = Cell(name)
    tracks = {}
    y = 0
    for cell, placed in cells:
        box = cell.bbox()
        offset = y - box.bottom
        block.place(cell, 0, offset)
        for row, shift, row_offset in placed:
            for net, rects in row.tracks.items():
                tracks.setdefault(net, []).extend(rect.moved(shift, row_offset + offset) for rect in rects)
        y = offset + box.top + REGION_GAP

    # One column per net, with a via on each of its tracks
    columns = {}
    for net in nets:
        if net not in tracks:
            raise PatternError(f"{name}: column {net} has no track in any row")
        bottom = min(rect.bottom for rect in tracks[net]) - metal_end
        top = max(rect.top for rect in tracks[net]) + metal_end
        shortfall = max(0, -(-area_rule("metal_area") // MAGIC_VIA_NM) - (top - bottom))
        shortfall += (-shortfall) % 10
        x = centre[net]
        columns[net] = block.box("m3", x - half_via, bottom - shortfall // 2, x + half_via, top + shortfall // 2)
        for rect in tracks[net]:
            block.via("m2", "m3", x, (rect.bottom + rect.top) // 2)
        if net in ports:
            block.label(ports[net], "m3", columns[net])
    return block, columns
