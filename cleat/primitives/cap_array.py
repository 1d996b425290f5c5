# MIM capacitor array

from dataclasses import dataclass, field

from ..cell import Cell
from ..geometry import GridError, Rect
from ..technology import MAGIC_VIA_NM, MIM_LAYERS, area_rule, rule

DUMMY = "dummy"

# Bottom-plate tracks and buses
TRACK_WIDTH = 200
TRACK_PITCH = TRACK_WIDTH + 210
BUS_WIDTH = 400
BUS_PITCH = BUS_WIDTH + 240
BUS_CLEARANCE = 600


class ArrayError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    bottom: str
    top: str


@dataclass
class CapArray:
    cell: Cell
    grid: list
    unit: int
    sites: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    tops: dict = field(default_factory=dict)
    ring: Rect = None
    dummy_net: str = ""


# Unit geometry
def contact_inset(unit):
    # Keep the Vmim contact 0.4 um inside the MIM where the unit allows, never under Magic's 0.2 um
    inset = min(400, (unit - rule("mimcc_width")) // 2)
    inset -= inset % 5
    if inset < rule("mim_around_mimcc"):
        raise GridError(f"a unit of {unit / 1000} um leaves no room for a {rule('mimcc_width') / 1000} um Vmim "
                        f"contact inside {rule('mim_around_mimcc') / 1000} um of its edge")
    return inset


def check_unit(unit):
    if unit % 10:
        raise GridError(f"unit side {unit} nm must be a multiple of 10 nm, so that its centre stays on the grid")
    if unit < rule("mim_width") or unit * unit < area_rule("mim_area"):
        raise GridError(f"unit side {unit / 1000} um is below Mim.a or Mim.f")
    contact_inset(unit)


def pitches(unit):
    # Tab for the Via4 on the left of each plate, held off the MIM by the Magic rule
    plate = rule("metal5_around_mim")
    tab_reach = via4_offset() + MAGIC_VIA_NM + 50
    pitch_x = unit + plate + rule("metal_space") + tab_reach
    pitch_y = unit + 2 * plate + rule("wide_metal_space")
    return pitch_x, pitch_y


def via4_offset():
    # Distance from the MIM's left edge to the near side of its Via4
    return rule("via4_to_mim")


def track_slots(unit):
    # Track centres under a plate, from its bottom, spaced by the track pitch
    plate = rule("metal5_around_mim")
    first = -plate + TRACK_WIDTH // 2
    last = unit + plate - TRACK_WIDTH // 2
    return list(range(first, last + 1, TRACK_PITCH))


# Drawing
def draw_unit(cell, x, y, unit, top_pad=True):
    # MIM, its Vmim contact, bottom plate and, unless a sheet covers it, its TopMetal1 pad
    inset = contact_inset(unit)
    plate = rule("metal5_around_mim")
    mim = cell.box(MIM_LAYERS["mim"], x, y, x + unit, y + unit)
    contact = cell.box(MIM_LAYERS["contact"], x + inset, y + inset, x + unit - inset, y + unit - inset)
    bottom = cell.box("m5", x - plate, y - plate, x + unit + plate, y + unit + plate)
    pad = None
    if top_pad:
        pad = cell.add(MIM_LAYERS["top_metal1"], contact_pad(contact))
    return mim, contact, bottom, pad


def contact_pad(contact):
    # TopMetal1 over the Vmim cuts by TV1.d, which sit Mim.d inside Magic's contact
    margin = rule("topmetal1_around_topvia1") - rule("mim_around_vmim")
    pad = contact.grown(margin)
    shortfall = rule("topmetal1_width") - pad.width
    if shortfall > 0:
        pad = pad.grown(-(-shortfall // 10) * 5)
    return pad


def cap_array(name, grid, unit, groups, dummy_net, bus_side="left", top="sheet", up=(), tracks="rows", gap=0):
    """Draw units on a grid, row 0 at the bottom, with one ring of dummy units around them.

    grid holds a group key for each site. groups maps each key to Group(bottom net, top net). top is "sheet"
    (TopMetal1 over every unit, for arrays with one top net) or "straps" (a TopMetal2 strap from each unit to a
    bus above the array for the top nets named in up, and below it for the others).

    With tracks = "rows", bottom plates reach their group's bus through one Metal4 track per group and row
    under the plates, and the buses stand on bus_side. With tracks = "columns", each plate drops through a
    Metal3 jog onto one Metal4 track per group and column, the buses run below the array and end beyond the
    ring on bus_side. Column tracks cross only the narrow gaps between rows, so that a group's coupling to the
    top plate goes with its number of units, which a binary array needs.

    gap widens the space between columns, for arrays whose units must not see their neighbours.
    """
    check_unit(unit)
    check_grid(grid, groups, top, up)
    if bus_side not in ("left", "right"):
        raise ArrayError(f"{name}: buses stand left or right, not {bus_side}")
    if tracks not in ("rows", "columns"):
        raise ArrayError(f"{name}: tracks run along rows or columns, not {tracks}")
    if gap < 0 or gap % 10:
        raise ArrayError(f"{name}: the extra gap between columns is a positive multiple of 10 nm, not {gap}")
    rows, columns = len(grid), len(grid[0])
    pitch_x, pitch_y = pitches(unit)
    pitch_x += gap
    cell = Cell(name)
    array = CapArray(cell, grid, unit, dummy_net=dummy_net)

    # Units, with the dummy ring one site outside the grid
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            inside = 0 <= row < rows and 0 <= column < columns
            x, y = column * pitch_x, row * pitch_y
            drawn = draw_unit(cell, x, y, unit, top_pad=(inside and top == "straps"))
            array.sites[(row, column)] = (grid[row][column] if inside else DUMMY, drawn)

    # Bottom plates, then the ring and the top plates
    if tracks == "rows":
        route_bottoms(array, groups, bus_side, pitch_x, pitch_y)
    else:
        # Keep the buses clear of a TopMetal2 top-plate bus below the array
        down = top == "straps" and any(groups[key].top not in up for row in grid for key in row)
        route_columns(array, groups, bus_side, pitch_x, pitch_y, below_straps=down)
    draw_ring(array, pitch_x, pitch_y)
    if top == "sheet":
        draw_sheet(array, groups)
    else:
        draw_straps(array, groups, up)
    return array


def check_grid(grid, groups, top, up):
    if not grid or not grid[0] or any(len(row) != len(grid[0]) for row in grid):
        raise ArrayError("the grid must be a non-empty rectangle of group keys")
    keys = {key for row in grid for key in row}
    missing = keys - set(groups)
    if missing:
        raise ArrayError(f"the grid names groups {sorted(missing)} that have no nets")
    if DUMMY in keys:
        raise ArrayError(f"'{DUMMY}' is the ring's key, not a group's")
    tops = {groups[key].top for key in keys}
    if top == "sheet" and len(tops) != 1:
        raise ArrayError(f"a TopMetal1 sheet serves one top net, not {sorted(tops)}")
    if top not in ("sheet", "straps"):
        raise ArrayError(f"top plates are joined by 'sheet' or 'straps', not {top}")
    if top == "straps":
        # A strap crosses no other unit, so units going up sit in the top row and the others in the bottom row
        for row_index, row in enumerate(grid):
            for key in row:
                going_up = groups[key].top in up
                if going_up and row_index != len(grid) - 1 or not going_up and row_index != 0:
                    raise ArrayError(f"group {key} in row {row_index} can't strap its top plate "
                                     f"{'up' if going_up else 'down'} past other units")


def first_appearance(cells):
    # Keys in the order that they first appear, row by row
    order = []
    for row in cells:
        for key in row:
            if key not in order:
                order.append(key)
    return order


def route_bottoms(array, groups, bus_side, pitch_x, pitch_y):
    cell, unit = array.cell, array.unit
    rows, columns = len(array.grid), len(array.grid[0])
    slots = track_slots(unit)
    half_via = MAGIC_VIA_NM // 2

    # Buses beyond the ring, the nearest first, in the order that the groups first appear
    order = first_appearance(array.grid)
    ring_edge = ring_outer(array, pitch_x, pitch_y)
    if bus_side == "left":
        bus_x = {key: ring_edge.left - BUS_CLEARANCE - BUS_WIDTH // 2 - index * BUS_PITCH
                 for index, key in enumerate(order)}
    else:
        bus_x = {key: ring_edge.right + BUS_CLEARANCE + BUS_WIDTH // 2 + index * BUS_PITCH
                 for index, key in enumerate(order)}

    # One Metal4 track per group in each row
    spans = {key: [] for key in order}
    for row in range(rows):
        present = first_appearance([array.grid[row]])
        if len(present) > len(slots):
            raise ArrayError(f"{cell.name}: row {row} holds {len(present)} groups, but a "
                             f"{unit / 1000} um unit has room for {len(slots)} tracks")
        y0 = row * pitch_y
        for slot, key in zip(slots, present):
            y = y0 + slot
            xs = []
            for column in range(columns):
                if array.grid[row][column] != key:
                    continue

                # Tab and Via4 left of the MIM
                x = column * pitch_x - via4_offset() - half_via
                cell.box("m5", x - half_via - 50, y - half_via, column * pitch_x - rule("metal5_around_mim") + 10,
                         y + half_via)
                cell.via("m4", "m5", x, y)
                xs.append(x)

            # Track to the bus, then a Via3 onto it
            end = bus_x[key]
            left, right = min(xs + [end]), max(xs + [end])
            cell.box("m4", left - half_via - 50, y - TRACK_WIDTH // 2, right + half_via + 50, y + TRACK_WIDTH // 2)
            cell.via("m3", "m4", end, y)
            spans[key].append(y)

    # Buses and their labels, each at least as long as Mn.d asks
    shortest = -(-area_rule("metal_area") // BUS_WIDTH)
    for key in order:
        low, high = min(spans[key]) - half_via - 50, max(spans[key]) + half_via + 50
        shortfall = max(0, shortest - (high - low))
        shortfall += (-shortfall) % 10
        x = bus_x[key]
        bus = cell.box("m3", x - BUS_WIDTH // 2, low - shortfall // 2, x + BUS_WIDTH // 2, high + shortfall // 2)
        array.buses[groups[key].bottom] = array.buses.get(groups[key].bottom, []) + [bus]
        cell.label(groups[key].bottom, "m3", bus)


def column_slots(unit):
    # Track centres under a plate, from the MIM's left edge, the first clear of the tab's Metal4 pad
    plate = rule("metal5_around_mim")
    pad_right = -via4_offset() + 50
    first = pad_right + rule("metal_space") + TRACK_WIDTH // 2
    first += (-first) % 5
    last = unit + plate - TRACK_WIDTH // 2
    return list(range(first, last + 1, TRACK_PITCH))


def route_columns(array, groups, bus_side, pitch_x, pitch_y, below_straps=False):
    cell, unit = array.cell, array.unit
    rows, columns = len(array.grid), len(array.grid[0])
    slots = column_slots(unit)
    half_via = MAGIC_VIA_NM // 2

    # Buses below the ring, the nearest first, in the order that the groups first appear
    order = first_appearance(array.grid)
    ring = ring_outer(array, pitch_x, pitch_y)
    first = ring.bottom - BUS_CLEARANCE - BUS_WIDTH // 2
    if below_straps:
        first -= rule("topmetal2_space") + rule("topmetal2_width") + BUS_CLEARANCE
    bus_y = {key: first - index * BUS_PITCH for index, key in enumerate(order)}

    # One Metal4 track per group in each column, each plate reaching it through a tab and a Metal3 jog
    spans = {key: [] for key in order}
    for column in range(columns):
        present = first_appearance([[array.grid[row][column] for row in range(rows - 1, -1, -1)]])
        if len(present) > len(slots):
            raise ArrayError(f"{cell.name}: column {column} holds {len(present)} groups, but a "
                             f"{unit / 1000} um unit has room for {len(slots)} tracks")
        left = column * pitch_x
        via_x = left - via4_offset() - half_via
        for slot, key in zip(slots, present):
            x = left + slot
            ys = []
            for row in range(rows):
                if array.grid[row][column] != key:
                    continue
                y = row * pitch_y + unit // 2
                y -= y % 5

                # Tab, Via4 and Via3 in the gap left of the MIM, then the jog under the plate to the track
                cell.box("m5", via_x - half_via - 50, y - half_via, left - rule("metal5_around_mim") + 10, y + half_via)
                cell.via("m4", "m5", via_x, y)
                cell.via("m3", "m4", via_x, y)
                # Metal4 pad long enough for Mn.d, its endcaps along the column
                reach = -(-area_rule("metal_area") // (MAGIC_VIA_NM + 50)) // 2
                reach += (-reach) % 5
                cell.box("m4", via_x - half_via, y - reach, via_x + half_via + 50, y + reach)
                cell.box("m3", via_x - half_via - 50, y - half_via, x + half_via + 50, y + half_via)
                cell.via("m3", "m4", x, y)
                ys.append(y)

            # Track down to its bus
            end = bus_y[key]
            cell.box("m4", x - TRACK_WIDTH // 2, end - half_via - 50, x + TRACK_WIDTH // 2, max(ys) + half_via + 50)
            cell.via("m3", "m4", x, end)
            spans[key].append(x)

    # Buses from their farthest track to beyond the ring on the bus side, and their labels
    for key in order:
        y = bus_y[key]
        low, high = min(spans[key]), max(spans[key])
        if bus_side == "left":
            low = ring.left - BUS_CLEARANCE
        else:
            high = ring.right + BUS_CLEARANCE
        bus = cell.box("m3", low - half_via - 50, y - BUS_WIDTH // 2, high + half_via + 50, y + BUS_WIDTH // 2)
        array.buses[groups[key].bottom] = array.buses.get(groups[key].bottom, []) + [bus]
        cell.label(groups[key].bottom, "m3", bus)


def ring_box(array, pitch_x, pitch_y):
    # Bottom plates of the ring's outer sites
    rows, columns = len(array.grid), len(array.grid[0])
    plate = rule("metal5_around_mim")
    return Rect(-pitch_x - plate, -pitch_y - plate, columns * pitch_x + array.unit + plate,
                rows * pitch_y + array.unit + plate)


def ring_outer(array, pitch_x, pitch_y):
    # Ring plates widened outwards for the TopVia1s, which keep the Magic distance from the dummies' contacts
    inset = contact_inset(array.unit)
    beyond_mim = rule("topvia1_to_mimcc") - inset + top_via1_box() + rule("topmetal1_around_topvia1") \
        - rule("metal5_around_topvia1")
    reach = max(0, beyond_mim - rule("metal5_around_mim"))
    return ring_box(array, pitch_x, pitch_y).grown(reach)


def draw_ring(array, pitch_x, pitch_y):
    cell, unit = array.cell, array.unit
    rows, columns = len(array.grid), len(array.grid[0])
    plate = rule("metal5_around_mim")
    inset = contact_inset(unit)

    # Metal5 band over the ring's bottom plates, whose inner edges keep the core's plates and tabs at bay
    inner = Rect(-pitch_x + unit + plate, -pitch_y + unit + plate, columns * pitch_x - plate, rows * pitch_y - plate)
    outer = ring_outer(array, pitch_x, pitch_y)
    for side in frame(inner, outer):
        cell.add("m5", side)
    array.ring = outer

    # TopMetal1 ring over the dummies' contacts, held off the core's TopMetal1 by TM1.b
    margin = rule("topmetal1_around_topvia1") - rule("mim_around_vmim")
    ring_inner = Rect(-pitch_x + unit - inset + margin, -pitch_y + unit - inset + margin,
                      columns * pitch_x + inset - margin, rows * pitch_y + inset - margin)
    for side in frame(ring_inner, outer):
        cell.add(MIM_LAYERS["top_metal1"], side)

    # TopVia1s between the two rings, along each side beyond the dummies' contacts
    distance = rule("topvia1_to_mimcc") - inset
    box = top_via1_box()
    centre_offset = distance + box // 2
    positions = []
    for column in range(-1, columns + 1):
        centre = column * pitch_x + unit // 2
        positions.append((centre, -pitch_y - centre_offset))
        positions.append((centre, rows * pitch_y + unit + centre_offset))
    for row in range(-1, rows + 1):
        centre = row * pitch_y + unit // 2
        positions.append((-pitch_x - centre_offset, centre))
        positions.append((columns * pitch_x + unit + centre_offset, centre))
    for x, y in positions:
        cell.box(MIM_LAYERS["top_via1"], x - box // 2, y - box // 2, x + box // 2, y + box // 2)
    cell.label(array.dummy_net, "m5", Rect(outer.left, outer.bottom, inner.left, outer.top))


def top_via1_box():
    # Magic's TopVia1 holds the cut and the Metal5 enclosure (TV1.a plus twice TV1.c)
    return rule("topvia1_size") + 2 * rule("metal5_around_topvia1")


def top_via2_box():
    # Magic's TopVia2 holds the cut and the TopMetal1 enclosure (TV2.a plus twice TV2.c)
    return rule("topvia2_size") + 2 * rule("topmetal1_around_topvia2")


def frame(inner, outer):
    # Four sides of a closed frame between two nested rectangles
    return [
        Rect(outer.left, outer.bottom, outer.right, inner.bottom),
        Rect(outer.left, inner.top, outer.right, outer.top),
        Rect(outer.left, outer.bottom, inner.left, outer.top),
        Rect(inner.right, outer.bottom, outer.right, outer.top),
    ]


def draw_sheet(array, groups):
    """Join the top plates with one TopMetal1 strip down each column and a bar along the top row.

    The strips leave the gaps between columns open, because the bottom-plate tracks show through those gaps,
    and a top plate over them would add to each group a coupling that goes with its number of tracks, not
    with its number of units."""
    cell = array.cell
    rows, columns = len(array.grid), len(array.grid[0])
    net = groups[array.grid[0][0]].top
    margin = rule("topmetal1_around_topvia1") - rule("mim_around_vmim")
    contact = {(row, column): drawn[1] for (row, column), (key, drawn) in array.sites.items() if key != DUMMY}

    # Column strips, at least TM1.a wide
    strips = []
    for column in range(columns):
        low, high = contact[(0, column)], contact[(rows - 1, column)]
        strip = Rect(low.left - margin, low.bottom - margin, low.right + margin, high.top + margin)
        shortfall = rule("topmetal1_width") - strip.width
        if shortfall > 0:
            half = -(-shortfall // 10) * 5
            strip = Rect(strip.left - half, strip.bottom, strip.right + half, strip.top)
        strips.append(cell.add(MIM_LAYERS["top_metal1"], strip))

    # Bar over the top row, TM1.a tall, reaching down from the top of its pads
    top_pad = contact[(rows - 1, 0)].grown(margin)
    bar = Rect(strips[0].left, min(top_pad.bottom, top_pad.top - rule("topmetal1_width")), strips[-1].right,
               top_pad.top)
    cell.add(MIM_LAYERS["top_metal1"], bar)

    # TopVia2 on the middle column's top unit, its TopMetal1 reaching down into the gap below
    via = top_via2_box()
    middle = strips[(columns - 1) // 2]
    centre = (middle.left + middle.right) // 2
    centre -= centre % 5
    patch = Rect(centre - via // 2 - 50, bar.top - via - 100, centre + via // 2 + 50, bar.top)
    cell.add(MIM_LAYERS["top_metal1"], patch)
    start = patch.bottom + 50

    # Strap up over the ring on TopMetal2 to a landing pad beyond it
    width = rule("topmetal2_width")
    landing_bottom = array.ring.top + rule("topmetal1_space")
    landing = Rect(centre - width // 2, landing_bottom, centre + width // 2, landing_bottom + width)
    cell.box(MIM_LAYERS["top_via2"], centre - via // 2, start, centre + via // 2, start + via)
    cell.box(MIM_LAYERS["top_metal2"], centre - width // 2, start - 50, centre + width // 2, landing.top)
    cell.box(MIM_LAYERS["top_via2"], centre - via // 2, landing.bottom + 50, centre + via // 2,
             landing.bottom + 50 + via)
    cell.add(MIM_LAYERS["top_metal1"], landing)
    cell.label(net, MIM_LAYERS["top_metal1"], landing)
    array.tops[net] = landing


def draw_straps(array, groups, up):
    cell = array.cell
    via = top_via2_box()
    width = rule("topmetal2_width")
    reach = rule("topmetal2_space")
    ends = {}
    for (row, column), (key, drawn) in sorted(array.sites.items()):
        if key == DUMMY:
            continue
        pad = drawn[3]
        if pad.width < via or pad.height < via:
            raise ArrayError(f"{cell.name}: a {array.unit / 1000} um unit's pad is too small for a TopVia2")
        net = groups[key].top
        centre_x = (pad.left + pad.right) // 2
        centre_y = (pad.bottom + pad.top) // 2
        centre_x -= centre_x % 5
        centre_y -= centre_y % 5
        cell.box(MIM_LAYERS["top_via2"], centre_x - via // 2, centre_y - via // 2, centre_x + via // 2,
                 centre_y + via // 2)

        # Strap beyond the ring, then a bus along the array for each top net
        if net in up:
            end = array.ring.top + reach
            cell.box(MIM_LAYERS["top_metal2"], centre_x - width // 2, centre_y - via // 2 - 50, centre_x + width // 2,
                     end + width)
        else:
            end = array.ring.bottom - reach - width
            cell.box(MIM_LAYERS["top_metal2"], centre_x - width // 2, end, centre_x + width // 2,
                     centre_y + via // 2 + 50)
        ends.setdefault(net, []).append((centre_x, end))
    # Each bus spans the ring, so that every unit's bottom-plate track passes under it alike
    for net, points in ends.items():
        y = points[0][1]
        bus = cell.box(MIM_LAYERS["top_metal2"], array.ring.left, y, array.ring.right, y + width)
        cell.label(net, MIM_LAYERS["top_metal2"], bus)
        array.tops[net] = bus


# Assignments
def binary_grid(bits, termination="CT"):
    """Point-symmetric binary assignment on a square grid of 2**bits units, keys C0 ... C{bits-1} and the
    termination unit, with C0 and the termination at the centre.

    A unit beside the dummy ring couples less to the top plate than one inside, because its neighbour's top
    plate is the dummy's fixed net. So the edge sites are shared out in proportion to each group's size
    first, the corners going to the largest group, and then the inner sites. Within each set a weighted
    round robin spreads every group evenly."""
    if bits < 2 or bits % 2:
        raise ArrayError(f"a square binary grid needs an even number of bits, not {bits}")
    side = 2 ** (bits // 2)
    last = side - 1
    total_pairs = {f"C{bit}": 2 ** bit // 2 for bit in range(1, bits)}

    # Edge sites, one of each point-symmetric pair: the bottom row, then the right column
    edge = [(0, column) for column in range(side)] + [(row, last) for row in range(1, last)]
    edge_pairs = shares(total_pairs, len(edge))
    corners = [(0, 0), (0, last)]
    top_key = f"C{bits - 1}"
    edge_pairs[top_key] -= len(corners)
    order = corners + [site for site in edge if site not in corners]
    keys = [top_key] * len(corners) + round_robin(edge_pairs, len(edge) - len(corners))

    # Inner sites of the lower half, the centre pair kept for C0 and the termination
    centre = (side // 2 - 1, side // 2 - 1)
    inner = [(row, column) for row in range(1, side // 2) for column in range(1, last) if (row, column) != centre]
    inner_pairs = {key: total_pairs[key] - edge_pairs.get(key, 0) - (len(corners) if key == top_key else 0)
                   for key in total_pairs}
    order += inner
    keys += round_robin(inner_pairs, len(inner))

    # Fill each site and its mirror
    grid = [[None] * side for _ in range(side)]
    for (row, column), key in zip(order, keys):
        grid[row][column] = key
        grid[last - row][last - column] = key
    grid[centre[0]][centre[1]] = "C0"
    grid[last - centre[0]][last - centre[1]] = termination
    return grid


def shares(pairs, sites):
    # Split a number of site pairs over the groups in proportion to their pairs, by largest remainder
    whole = sum(pairs.values())
    quota = {key: count * sites / whole for key, count in pairs.items()}
    taken = {key: min(int(value), pairs[key]) for key, value in quota.items()}
    for key in sorted(quota, key=lambda key: (quota[key] - int(quota[key]), pairs[key]), reverse=True):
        if sum(taken.values()) == sites:
            break
        if taken[key] < pairs[key]:
            taken[key] += 1
    if sum(taken.values()) != sites:
        raise ArrayError(f"{sites} site pairs can't be shared over {pairs}")
    return taken


def round_robin(counts, length):
    # Spread the keys evenly: at each step take the key furthest behind its share, the larger key on a tie
    if sum(counts.values()) != length:
        raise ArrayError(f"counts {counts} don't fill {length} sites")
    taken = {key: 0 for key in counts}
    sequence = []
    for step in range(length):
        key = max(counts, key=lambda key: (counts[key] * (step + 1) / length - taken[key], counts[key]))
        taken[key] += 1
        sequence.append(key)
    return sequence


def trailing_zeros(number):
    count = 0
    while number % 2 == 0:
        number //= 2
        count += 1
    return count


def centroids(grid):
    # Centroid of each key in site units, row and column
    sums = {}
    for row_index, row in enumerate(grid):
        for column, key in enumerate(row):
            total = sums.setdefault(key, [0, 0, 0])
            total[0] += row_index
            total[1] += column
            total[2] += 1
    return {key: (total[0] / total[2], total[1] / total[2]) for key, total in sums.items()}


def counts(grid):
    found = {}
    for row in grid:
        for key in row:
            found[key] = found.get(key, 0) + 1
    return found
