# MOS row

from dataclasses import dataclass, field

from ..cell import Cell
from ..geometry import GridError, Rect, snap_up
from ..technology import MAGIC_VIA_NM, MOS_LAYERS, rule

DUMMY = "D"
TRACK_PITCH = 420
GATE_TRACK_GAP = 500
DIFFUSION_TRACK_GAP = 300


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    gate: str
    source: str
    drain: str
    width: int
    length: int


@dataclass
class Row:
    cell: Cell
    kind: str
    pattern: str
    diffusion_nets: list
    gate_nets: list
    tracks: dict = field(default_factory=dict)
    diffusion: Rect = None

    def track_nets(self):
        return list(self.tracks)


def assign_diffusions(pattern, devices, rail):
    # Find the first real device, then walk both ways from its left diffusion
    gates = [rail if letter == DUMMY else devices[letter].gate for letter in pattern]
    real = [index for index, letter in enumerate(pattern) if letter != DUMMY]
    if not real:
        raise PatternError(f"pattern {pattern} holds no device")
    first = real[0]
    first_device = devices[pattern[first]]
    problems = []
    for start in (first_device.drain, first_device.source):
        nets = [None] * (len(pattern) + 1)
        nets[first] = start
        try:
            for index in range(first, len(pattern)):
                nets[index + 1] = next_net(pattern, devices, index, nets[index])
            for index in range(first - 1, -1, -1):
                nets[index] = nets[index + 1]
            return nets, gates
        except PatternError as error:
            problems.append(str(error))
    raise PatternError(f"pattern {pattern} can't share its diffusions: {problems[0]}")


def next_net(pattern, devices, index, left):
    letter = pattern[index]
    if letter == DUMMY:
        # A dummy takes its neighbour's net on both sides (design review R6)
        return left
    device = devices[letter]
    if left == device.source:
        return device.drain
    if left == device.drain:
        return device.source
    neighbour = pattern[index - 1] if index else "?"
    if neighbour == DUMMY:
        raise PatternError(f"dummy at {index - 1} would join {left} to {device.source}/{device.drain} of {letter}")
    raise PatternError(f"finger {index} ({letter}) meets net {left}, which is neither its source nor its drain")


def check_devices(pattern, devices):
    if not set(pattern) - {DUMMY}:
        raise PatternError(f"pattern {pattern} holds no device")
    for letter in pattern:
        if letter != DUMMY and letter not in devices:
            raise PatternError(f"pattern {pattern} names device {letter}, which is not given")
    sizes = {(devices[letter].width, devices[letter].length) for letter in set(pattern) - {DUMMY}}
    if len(sizes) != 1:
        raise PatternError(f"pattern {pattern} mixes finger sizes {sorted(sizes)}; one row takes one size")
    width, length = sizes.pop()
    contact_width = rule("contact_size") + 2 * rule("active_around_contact")
    if width < max(rule("active_width"), contact_width):
        raise GridError(f"finger width {width / 1000} um is below {contact_width / 1000} um "
                        f"(Act.a with a contact, Cnt.a plus Cnt.c)")
    if length < rule("gate_length"):
        raise GridError(f"gate length {length / 1000} um is below {rule('gate_length') / 1000} um (Gat.a)")
    return width, length


def mos_row(name, kind, pattern, devices, rail=None, apart=None):
    layers = MOS_LAYERS[kind]
    rail = rail or layers["off_rail"]
    width, length = check_devices(pattern, devices)
    nets, gates = assign_diffusions(pattern, devices, rail)
    cell = Cell(name)

    # Rule values
    contact = rule("contact_size")
    enclosure = rule("active_around_contact")
    to_gate = rule("contact_to_gate")
    metal_end = rule("metal1_end_over_contact")
    pitch = length + 2 * to_gate + contact
    half_via = MAGIC_VIA_NM // 2

    # Metal1 columns are wider than Magic's via, whose cut of V1.a leaves only 5 nm on each side (V1.c)
    half_column = half_via + 10

    # Diffusion strip
    contact_left = [enclosure + index * pitch for index in range(len(pattern) + 1)]
    gate_left = [enclosure + contact + to_gate + index * pitch for index in range(len(pattern))]
    right = contact_left[-1] + contact + enclosure
    diffusion = cell.box(layers["diffusion"], 0, 0, right, width)

    # Track rows for gate nets above and diffusion nets below
    gate_order = unique(gates)
    diffusion_order = unique(nets)
    if apart and set(apart) <= set(diffusion_order) and rail in diffusion_order:
        # Run the rail's track between the two nets named, so that a differential pair of drains, which
        # couples twice as hard as a drain and a rail, has no neighbouring tracks
        first, second = apart
        others = [net for net in diffusion_order if net not in (first, second, rail)]
        diffusion_order = [first, rail, second] + others
    gate_base = width + GATE_TRACK_GAP
    diffusion_base = -DIFFUSION_TRACK_GAP
    track_y = {}
    for index, net in enumerate(gate_order):
        bottom = gate_base + index * TRACK_PITCH
        track_y[("gate", net)] = (bottom, bottom + MAGIC_VIA_NM)
    for index, net in enumerate(diffusion_order):
        top = diffusion_base - index * TRACK_PITCH
        track_y[("diffusion", net)] = (top - MAGIC_VIA_NM, top)

    # Diffusion contacts and their columns down to the tracks
    for index, net in enumerate(nets):
        left = contact_left[index]
        centre = left + contact // 2
        cell.box(layers["diffusion_contact"], left, enclosure, left + contact, width - enclosure)
        bottom, top = track_y[("diffusion", net)]
        cell.box("m1", centre - half_column, bottom - metal_end, centre + half_column, width - enclosure + metal_end)
        cell.via("m1", "m2", centre, (bottom + top) // 2)

    # Gates with a contact pad above the strip
    pad_half = snap_up(max(length, contact + 2 * rule("poly_around_contact")) // 2)
    contact_bottom = width + 220
    for index, net in enumerate(gates):
        left = gate_left[index]
        centre = left + length // 2
        centre -= centre % 5
        cell.box("poly", left, -rule("poly_over_active"), left + length, contact_bottom)
        cell.box("poly", centre - pad_half, contact_bottom - rule("poly_around_contact"),
                 centre + pad_half, contact_bottom + contact + rule("poly_around_contact"))
        cell.box("pc", centre - contact // 2, contact_bottom, centre + contact // 2, contact_bottom + contact)
        bottom, top = track_y[("gate", net)]
        cell.box("m1", centre - half_column, contact_bottom - metal_end, centre + half_column, top + metal_end)
        cell.via("m1", "m2", centre, (bottom + top) // 2)

    # Metal2 tracks along the row
    tracks = {}
    for (group, net), (bottom, top) in track_y.items():
        rect = cell.box("m2", 0, bottom, right, top)
        tracks.setdefault(net, []).append(rect)

    return Row(cell, kind, pattern, nets, gates, tracks, diffusion)


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen
