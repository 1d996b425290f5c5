# Logic column

from dataclasses import dataclass, field

from ..cell import Cell
from ..geometry import Rect
from ..technology import MAGIC_VIA_NM, MOS_LAYERS, rule
from .guard_ring import RING_WIDTH, guard_ring
from .mos_row import Finger, PatternError, mos_row

ROW_GAP = 600
RING_CLEARANCE = 500

# Rings of the two kinds keep 1.5 um between them, for the well and tie spacings
RING_GAP = 1500


@dataclass(frozen=True)
class Half:
    gate: str
    source: str
    drain: str
    fingers: int


@dataclass(frozen=True)
class Stage:
    name: str
    nmos: Half
    pmos: Half


@dataclass
class Column:
    cell: Cell
    tracks: dict = field(default_factory=dict)
    rings: dict = field(default_factory=dict)
    outer: dict = field(default_factory=dict)


def logic_column(name, stages, width, length, nmos_side="left"):
    """Draw stages top to bottom, each an nMOS row beside a pMOS row of the same finger size.

    The nMOS rows stand in one substrate-tie ring and the pMOS rows in one n-well-tie ring. A net on both rows
    of a stage runs across on its Metal2 track, and each rail track ends on its ring. tracks maps each stage to
    its tracks by net, as (left, right, y) with the Metal2 spans that the level above may lengthen."""
    if nmos_side not in ("left", "right"):
        raise PatternError(f"{name}: the nMOS rows stand left or right, not {nmos_side}")
    cell = Cell(name)
    drawn = []

    # Rows of each stage
    for stage in stages:
        rows = {}
        for kind, half in (("nmos", stage.nmos), ("pmos", stage.pmos)):
            finger = Finger(half.gate, half.source, half.drain, width, length)
            rows[kind] = mos_row(f"{name}_{stage.name}_{kind}", kind, "A" * half.fingers, {"A": finger})
        drawn.append((stage, rows))

    # Stack the stages, the widest row setting each side's width
    widths = {kind: max(rows[kind].diffusion.right for _, rows in drawn) for kind in ("nmos", "pmos")}
    inner_gap = 2 * RING_CLEARANCE + 2 * RING_WIDTH + RING_GAP
    left_kind, right_kind = ("nmos", "pmos") if nmos_side == "left" else ("pmos", "nmos")
    left_edge = {left_kind: 0, right_kind: widths[left_kind] + inner_gap}
    placed = []
    y = 0
    for stage, rows in drawn:
        top = max(rect.top for row in rows.values() for rects in row.tracks.values() for rect in rects)
        bottom = min(rect.bottom for row in rows.values() for rects in row.tracks.values() for rect in rects)
        offset = y - top
        positions = {}
        for kind, row in rows.items():
            # Align each row to the column's inner edge, so that the tracks meet across the gap
            x = left_edge[kind] + (widths[kind] - row.diffusion.right if kind == left_kind else 0)
            cell.place(row.cell, x, offset)
            positions[kind] = (row, x, offset)
        placed.append((stage, positions))
        y = offset + bottom - ROW_GAP

    # Rings around each side
    column = Column(cell)
    for kind in ("nmos", "pmos"):
        content = None
        for _, positions in placed:
            row, x, offset = positions[kind]
            box = row.cell.bbox().moved(x, offset)
            content = box if content is None else content.union(box)
        inner = content.grown(RING_CLEARANCE)
        ring, outer = guard_ring(f"{name}_{kind}_ring", kind, inner, MOS_LAYERS[kind]["off_rail"])
        cell.shapes += ring.shapes
        cell.labels += ring.labels
        column.rings[kind] = (inner, outer)
    outer_side = {left_kind: column.rings[left_kind][1].left, right_kind: column.rings[right_kind][1].right}
    column.outer = outer_side

    # Tracks: shared nets across, rails onto their rings, the rest as drawn
    half_via = MAGIC_VIA_NM // 2
    metal_end = rule("metal_end_over_via")
    for stage, positions in placed:
        spans = {}
        for kind, (row, x, offset) in positions.items():
            for net, rects in row.tracks.items():
                for rect in rects:
                    moved = rect.moved(x, offset)
                    spans.setdefault(net, {})[kind] = moved
        stage_tracks = {}
        for net, sides in spans.items():
            if len(sides) == 2:
                first, second = sides[left_kind], sides[right_kind]
                if (first.bottom, first.top) != (second.bottom, second.top):
                    raise PatternError(f"{name}: stage {stage.name} has net {net} on two tracks that don't line up")
                cell.box("m2", first.right - 10, first.bottom, second.left + 10, first.top)
                stage_tracks[net] = Rect(first.left, first.bottom, second.right, first.top)
                continue
            (kind, rect), = sides.items()
            rail = MOS_LAYERS[kind]["off_rail"]
            if net == rail:
                # Run the rail outwards onto its ring's strap
                ring_centre = outer_side[kind] + (RING_WIDTH // 2 if kind == left_kind else -RING_WIDTH // 2)
                if kind == left_kind:
                    cell.box("m2", ring_centre - half_via - metal_end, rect.bottom, rect.left + 10, rect.top)
                else:
                    cell.box("m2", rect.right - 10, rect.bottom, ring_centre + half_via + metal_end, rect.top)
                cell.via("m1", "m2", ring_centre, (rect.bottom + rect.top) // 2)
                continue
            stage_tracks[net] = rect
        column.tracks[stage.name] = stage_tracks
    return column
