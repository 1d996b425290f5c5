# Matched device groups

from ..cell import Cell
from ..geometry import Rect
from ..technology import MAGIC_VIA_NM, MOS_LAYERS, area_rule, rule
from .guard_ring import RING_WIDTH, guard_ring
from .mos_row import DUMMY, TRACK_PITCH, Finger, PatternError, mos_row

ROW_GAP = 600
RING_CLEARANCE = 500


def matched_group(name, kind, patterns, devices, ports, guard=True, apart=None, rail=None):
    # The rail is the ring's net, the off rail unless a group's body sits elsewhere
    layers = MOS_LAYERS[kind]
    rail = rail or layers["off_rail"]
    cell = Cell(name)

    # Stack the rows
    drawn = [mos_row(f"{name}_row{index}", kind, pattern, devices, rail, apart)
             for index, pattern in enumerate(patterns)]
    rows = [(row, offset) for row, _, offset in stack_rows(cell, drawn)]

    # One Metal3 column per net, joined to each of its tracks
    right = max(row.diffusion.right for row, _ in rows)
    nets = []
    for row, _ in rows:
        nets += [net for net in row.tracks if net not in nets and net != rail]
    half_via = MAGIC_VIA_NM // 2
    metal_end = rule("metal_end_over_via")
    columns = {}
    for index, net in enumerate(nets):
        centre = right + 400 + index * TRACK_PITCH
        spans = []
        for row, offset in rows:
            for rect in row.tracks.get(net, []):
                track = rect.moved(0, offset)
                cell.box("m2", track.right - 10, track.bottom, centre + half_via + metal_end, track.top)
                cell.via("m2", "m3", centre, (track.bottom + track.top) // 2)
                spans.append(track)
        bottom = min(span.bottom for span in spans) - metal_end
        top = max(span.top for span in spans) + metal_end

        # Lengthen a short column to the metal area rule (Mn.d)
        shortfall = max(0, -(-area_rule("metal_area") // MAGIC_VIA_NM) - (top - bottom))
        shortfall += (-shortfall) % 10
        column = cell.box("m3", centre - half_via, bottom - shortfall // 2, centre + half_via, top + shortfall // 2)
        columns[net] = column
        cell.label(ports.get(net, net), "m3", column)

    # Guard ring around everything
    if guard:
        rail_tracks = [rect.moved(0, offset) for row, offset in rows for rect in row.tracks.get(rail, [])]
        ring_with_rails(cell, f"{name}_ring", kind, ports.get(rail, rail), rail_tracks)
    else:
        # Without a ring the rail tracks become ports, for a ring drawn at the level above
        for row, offset in rows:
            for rect in row.tracks.get(rail, []):
                cell.label(ports.get(rail, rail), "m2", rect.moved(0, offset))
    return cell, rows, columns


def stack_rows(cell, rows, shift=None):
    """Place rows from the bottom up, ROW_GAP apart between their outermost tracks, each at the x that shift
    gives for it (0 without shift). Returns (row, x, y) for each."""
    placed = []
    y = 0
    for row in rows:
        lowest = min(rect.bottom for rects in row.tracks.values() for rect in rects)
        offset = y - lowest
        x = shift(row) if shift else 0
        cell.place(row.cell, x, offset)
        placed.append((row, x, offset))
        y = offset + max(rect.top for rects in row.tracks.values() for rect in rects) + ROW_GAP
    return placed


def ring_with_rails(cell, name, kind, net, rail_tracks):
    """Draw a guard ring around all that the cell holds and run each rail track, given where it lies in the
    cell, left onto the ring's strap. Returns the ring's inner and outer edges."""
    half_via = MAGIC_VIA_NM // 2
    metal_end = rule("metal_end_over_via")
    inner = cell.bbox().grown(RING_CLEARANCE)
    ring, outer = guard_ring(name, kind, inner, net)
    cell.shapes += ring.shapes
    cell.labels += ring.labels
    ring_centre = inner.left - RING_WIDTH // 2
    for track in rail_tracks:
        cell.box("m2", ring_centre - half_via - metal_end, track.bottom, track.left + 10, track.top)
        cell.via("m1", "m2", ring_centre, (track.bottom + track.top) // 2)
    return inner, outer


def diff_pair(name, kind, first, second, source, fingers_per_row, width, length, ports, body=None):
    # Common centroid: ABBA over BAAB, each half of a row holding one pair of fingers per device
    if fingers_per_row % 2:
        raise PatternError(f"{name}: a diff pair row needs an even number of fingers per device")
    half = "ABBA" * (fingers_per_row // 2)
    mirrored = half.translate(str.maketrans("AB", "BA"))
    patterns = [DUMMY + half + DUMMY, DUMMY + mirrored + DUMMY]
    devices = {
        "A": Finger(first["gate"], source, first["drain"], width, length),
        "B": Finger(second["gate"], source, second["drain"], width, length),
    }
    return matched_group(name, kind, patterns, devices, ports)


def current_mirror(name, kind, reference, outputs, source, fingers, width, length, ports):
    # Symmetric interdigitation: pairs of fingers, the reference in the middle, outputs on both sides
    devices = {"A": Finger(reference["gate"], source, reference["drain"], width, length)}
    letters = "BCEFGH"
    pattern_left, pattern_right = "", ""
    if len(outputs) > len(letters):
        raise PatternError(f"{name}: a mirror takes at most {len(letters)} outputs, not {len(outputs)}")
    for letter, output in zip(letters, outputs):
        devices[letter] = Finger(output["gate"], source, output["drain"], width, length)
    if fingers["A"] < 2 or fingers["A"] % 2:
        raise PatternError(f"{name}: the reference needs an even number of fingers, at least 2")
    centre = "A" * fingers["A"]
    for letter, _ in zip(letters, outputs):
        count = fingers[letter]
        if count % 4:
            raise PatternError(f"{name}: output {letter} needs a multiple of 4 fingers to sit on both sides")
        pattern_left = letter * (count // 2) + pattern_left
        pattern_right = pattern_right + letter * (count // 2)
    pattern = DUMMY + pattern_left + centre + pattern_right + DUMMY
    return matched_group(name, kind, [pattern], devices, ports)


def spread(fingers, rows):
    # Deal each device's pairs of fingers over the rows, then space them evenly along each row and reverse
    # every second row, so that every device's centroid sits near the centre of the group
    for letter, count in fingers.items():
        if count < 2 or count % 2:
            raise PatternError(f"device {letter} has {count} fingers; spread takes an even number, at least 2")
    if rows < 1:
        raise PatternError(f"spread needs at least one row, not {rows}")

    # Deal pairs round the rows
    dealt = [{} for _ in range(rows)]
    row = 0
    for letter in sorted(fingers, key=lambda one: (-fingers[one], one)):
        for _ in range(fingers[letter] // 2):
            dealt[row][letter] = dealt[row].get(letter, 0) + 1
            row = (row + 1) % rows

    # Order each row by the position of each pair within its device
    patterns = []
    for index, counts in enumerate(dealt):
        slots = sorted(((number + 0.5) / count, letter) for letter, count in counts.items()
                       for number in range(count))
        body = "".join(letter * 2 for _, letter in slots)
        if index % 2:
            body = body[::-1]
        patterns.append(DUMMY + body + DUMMY)
    return patterns


def drawn_dummies(rows):
    # Count dummy fingers by the net of their diffusions
    counts = {}
    for row, _ in rows:
        for index, letter in enumerate(row.pattern):
            if letter == DUMMY:
                net = row.diffusion_nets[index]
                counts[net] = counts.get(net, 0) + 1
    return counts


def check_dummies(name, rows, schematic, rail, finger_width, length):
    # The schematic carries the dummies, because LVS keeps a dummy whose gate is on another net.
    # A device with its gate on the off rail and source on drain can only be a dummy.
    drawn = drawn_dummies(rows)
    listed = {}
    for device in {id(one): one for one in schematic.values()}.values():
        if device.gate == rail and device.source == device.drain:
            if (device.finger_width_nm, device.length_nm) != (finger_width, length):
                raise PatternError(f"{name}: dummy {device.name} is {device.finger_width_nm} x {device.length_nm} nm, "
                                   f"the row draws {finger_width} x {length} nm")
            listed[device.drain] = listed.get(device.drain, 0) + device.fingers
    if drawn != listed:
        raise PatternError(f"{name}: the layout draws dummy fingers {drawn}, the schematic lists {listed}")
