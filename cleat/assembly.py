# Block assembly

from dataclasses import dataclass

from .cell import Cell, via_stack
from .geometry import Rect
from .primitives.guard_ring import RING_WIDTH
from .technology import GRID_NM, MAGIC_VIA_NM, area_rule, rule

TRACK_PITCH = 420
TRUNK_PITCH = 2 * TRACK_PITCH
CHANNEL_GAP = 1000

# Groups keep 1.5 um between their boxes, so that the wells and ties of neighbours keep their spacing
GROUP_GAP = 1500


class AssemblyError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    cell: Cell
    x: int
    y: int
    columns: dict
    rail: str
    ring_side: Rect
    box: Rect

    @property
    def name(self):
        return self.cell.name

    def nets(self):
        return set(self.columns) | {self.rail}


@dataclass(frozen=True)
class Request:
    group: str
    net: str
    x: int
    low: int
    high: int
    ring: bool

    def tracks(self):
        first = -(-self.low // TRACK_PITCH)
        return [index * TRACK_PITCH for index in range(first, self.high // TRACK_PITCH + 1)]


def via_reach():
    # Via centre to metal end (V1.c1)
    return MAGIC_VIA_NM // 2 + rule("metal_end_over_via")


def length_for_area(width):
    # Wire length for Mn.d, rounded to 10 nm so that half of it stays on the grid
    length = -(-area_rule("metal_area") // width)
    return length + (-length) % (2 * GRID_NM)


def place(group, x, y):
    # Group as the primitives return it
    try:
        cell, _, columns = group
    except (TypeError, ValueError):
        raise AssemblyError(f"a group is (cell, rows, columns), not {group!r:.60}") from None
    if not isinstance(cell, Cell) or cell.bbox() is None:
        raise AssemblyError(f"a group's cell must be a drawn Cell, not {cell!r:.60}")
    if not isinstance(columns, dict):
        raise AssemblyError(f"{cell.name}: columns must map nets to rectangles, not {columns!r:.60}")
    for value in (x, y):
        if not isinstance(value, int) or value % GRID_NM:
            raise AssemblyError(f"{cell.name}: placement at {x}, {y} is off the {GRID_NM} nm grid")

    # Columns one via wide
    for net, column in columns.items():
        if not isinstance(column, Rect):
            raise AssemblyError(f"{cell.name}: column {net} is {column!r:.60}, not a Rect")
        if column.width != MAGIC_VIA_NM:
            raise AssemblyError(f"{cell.name}: column {net} is {column.width} nm wide, not {MAGIC_VIA_NM} nm")

    rail, side = ring_side(cell)
    moved = {net: column.moved(x, y) for net, column in columns.items()}
    return Placement(cell, x, y, moved, rail, side.moved(x, y), cell.bbox().moved(x, y))


def ring_side(cell):
    # Ring by its label, which sits on the bottom side and shares its right corner with the right side
    labels = [label for label in cell.labels if label.layer == "m1"]
    if not labels:
        raise AssemblyError(f"{cell.name}: the group has no ring label on m1, so its rail can't be joined")
    if len({label.net for label in labels}) > 1:
        raise AssemblyError(f"{cell.name}: ring labels name several nets {sorted({label.net for label in labels})}")
    bottom = labels[0].rect
    for shape in cell.shapes:
        rect = shape.rect
        if (shape.layer == "m1" and rect.right == bottom.right and rect.bottom == bottom.bottom
                and rect.width == RING_WIDTH and rect.height > rect.width):
            return labels[0].net, rect
    raise AssemblyError(f"{cell.name}: the ring labelled {labels[0].net} has no right side on m1")


def stack(rows, gap=GROUP_GAP, x=0, y=0):
    # Rows from the bottom up, groups from left to right
    placements = []
    for row in rows:
        left = x
        top = y
        for group in row:
            box = place(group, 0, 0).box
            placement = place(group, left - box.left, y - box.bottom)
            placements.append(placement)
            left = placement.box.right + gap
            top = max(top, placement.box.top)
        y = top + gap
    return placements


def check_spacing(placements):
    # Boxes apart by the group gap
    for index, first in enumerate(placements):
        for second in placements[index + 1:]:
            if first.box.overlaps(second.box):
                raise AssemblyError(f"group {second.name} at {second.x}, {second.y} overlaps "
                                    f"group {first.name} at {first.x}, {first.y}")
            if first.box.grown(GROUP_GAP).overlaps(second.box):
                raise AssemblyError(f"group {second.name} at {second.x}, {second.y} comes within "
                                    f"{GROUP_GAP / 1000} um of group {first.name} at {first.x}, {first.y}")


def routed_nets(placements, ports, inner=()):
    # Shared nets, ports and rails
    counts = {}
    for placement in placements:
        for net in placement.nets():
            counts[net] = counts.get(net, 0) + 1
    missing = sorted(net for net in ports if net not in counts)
    if missing:
        raise AssemblyError(f"port nets {missing} are in no group (groups hold {sorted(counts)})")
    shared = {net for net, count in counts.items() if count > 1}
    return sorted(shared | set(ports) | set(inner) | {placement.rail for placement in placements})


def stub_requests(placements, routed):
    # One stub per routed column and per ring
    reach = via_reach()
    pad = length_for_area(2 * reach) // 2
    requests = []
    for placement in placements:
        for net, column in placement.columns.items():
            if net in routed:
                centre = column.left + MAGIC_VIA_NM // 2
                requests.append(Request(placement.name, net, centre, column.bottom + reach, column.top - reach, False))
        side = placement.ring_side
        centre = side.left + RING_WIDTH // 2
        requests.append(Request(placement.name, placement.rail, centre, side.bottom + pad, side.top - pad, True))
    return requests


def allocate(requests, trunk_x):
    # Serve the requests with the fewest tracks first, then by position: short columns then find a track,
    # and the order of the placements changes nothing
    reach = via_reach()
    space = rule("metal_space")
    shortest = length_for_area(rule("metal_width"))
    used = {}
    stubs = []
    for request in sorted(requests, key=lambda one: (len(one.tracks()), one.tracks()[:1], one.x, one.net)):
        right = trunk_x[request.net] + reach
        left = min(request.x - reach, right - shortest)

        # Take the lowest track clear of other nets, preferring one whose neighbours are clear too, because
        # neighbouring stubs of two signal nets couple by about 0.08 fF per um. Groups draw nothing on Metal4
        # or Metal5, so a stub needs to clear only the other stubs.
        def clear(track, margin):
            return all(net == request.net or right + margin <= other_left or other_right + margin <= left
                       for net, other_left, other_right in used.get(track, []))

        tracks = request.tracks()
        quiet = [track for track in tracks
                 if clear(track, space) and clear(track - TRACK_PITCH, 0) and clear(track + TRACK_PITCH, 0)]
        free = [track for track in tracks if clear(track, space)]
        if not free:
            taken = sorted({net for track in tracks for net, _, _ in used.get(track, [])})
            what = "ring" if request.ring else "column"
            raise AssemblyError(f"{request.group}: no free Metal4 track for the {what} of {request.net} between "
                                f"y = {request.low / 1000} and {request.high / 1000} um (taken by {taken})")
        track = (quiet or free)[0]
        used.setdefault(track, []).append((request.net, left, right))
        stubs.append((request, track, left, right))
    return stubs


def assemble(name, placements, ports, inner=(), order=None):
    """Join placed groups by one Metal5 trunk per shared net. Ports get a trunk and a label, and inner nets a
    trunk without a label, for parts that the caller joins to them. order, where given, lists every trunk from
    left to right, so that a sensitive net gets quiet neighbours; otherwise the trunks stand in name order."""
    # Inputs and spacing
    if not placements:
        raise AssemblyError(f"{name}: no groups to assemble")
    if not isinstance(ports, dict):
        raise AssemblyError(f"{name}: ports must map net names to port names, not {ports!r:.60}")
    check_spacing(placements)
    routed = routed_nets(placements, ports, inner)
    if order is not None:
        if sorted(order) != routed:
            raise AssemblyError(f"{name}: the trunk order {list(order)} must list exactly the trunks {routed}")
        routed = list(order)

    # Groups in the block
    block = Cell(name)
    for placement in placements:
        block.place(placement.cell, placement.x, placement.y)

    # Trunk positions in the channel
    width = rule("metal_width")
    channel = max(placement.box.right for placement in placements) + CHANNEL_GAP
    # Space the trunks at twice the track pitch, which halves their coupling along the block's height
    trunk_x = {net: channel + width // 2 + index * TRUNK_PITCH for index, net in enumerate(routed)}

    # Stubs and their vias
    half = width // 2
    reach = via_reach()
    pad_half = length_for_area(2 * reach) // 2
    stubs = {}
    spans = {}
    for request, track, left, right in allocate(stub_requests(placements, routed), trunk_x):
        stubs.setdefault(request.net, []).append(block.box("m4", left, track - half, right, track + half))
        block.via("m4", "m5", trunk_x[request.net], track)
        spans.setdefault(request.net, []).append(track)
        if not request.ring:
            block.via("m3", "m4", request.x, track)
            continue

        # Ring via stack, pads long enough for Mn.d
        via_stack(block, "m1", "m4", request.x, track)
        for layer in ("m2", "m3"):
            block.box(layer, request.x - reach, track - pad_half, request.x + reach, track + pad_half)

    # Trunks over their stubs, lengthened for Mn.d
    trunks = {}
    for net in routed:
        bottom = min(spans[net]) - reach
        top = max(spans[net]) + reach
        shortfall = max(0, length_for_area(width) - (top - bottom))
        centre = trunk_x[net]
        trunks[net] = block.box("m5", centre - half, bottom - shortfall // 2, centre + half, top + shortfall // 2)

    # Port labels
    for net, port in ports.items():
        block.label(port, "m5", trunks[net])
    return block, trunks, stubs
