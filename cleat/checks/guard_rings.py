# Guard-ring check

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# IHP SG13G2 drawing layers, as in sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# First record of every GDSII stream
GDS_HEADER = b"\x00\x06\x00\x02"

SIDES = ("left", "bottom", "right", "top")


@dataclass
class Report:
    passed: bool
    gates: int
    problems: list[str] = field(default_factory=list)


@dataclass
class Ring:
    tie: str
    polygon: db.Polygon


class LayoutError(Exception):
    pass


def check(gds_path, cell=None) -> Report:
    try:
        layout, top = read_top_cell(Path(gds_path), cell)
    except LayoutError as error:
        return Report(passed=False, gates=0, problems=[str(error)])

    # Flatten the drawing layers
    activ = layer_region(layout, top, ACTIV)
    gatpoly = layer_region(layout, top, GATPOLY)
    contacts = layer_region(layout, top, CONT)
    metal1 = layer_region(layout, top, METAL1)
    psd = layer_region(layout, top, PSD)
    nwell = layer_region(layout, top, NWELL)

    # Sort gates by body
    gates = gatpoly & activ
    pmos = gates.inside(nwell)
    nmos = gates.outside(nwell)
    straddling = gates.not_inside(nwell).not_outside(nwell)
    gate_count = count_polygons(gates)
    if gate_count == 0:
        return Report(passed=False, gates=0, problems=[f"no MOS gate found in cell {top.name}"])

    # Find the tie rings
    # Activ that carries a gate is transistor diffusion, so ties are the merged Activ shapes clear of GatPoly.
    ties = activ.not_interacting(gatpoly)
    ptap = (ties & psd) - nwell
    ntap = (ties & nwell) - psd
    rings = find_rings(ptap, "ptap") + find_rings(ntap, "ntap")

    # Judge each gate
    problems = []
    for kind, region in (("nMOS", nmos), ("pMOS", pmos)):
        for gate in sorted_polygons(region):
            reason = enclosure_fault(gate, kind, rings, metal1, contacts)
            if reason is not None:
                problems.append(f"{kind} gate at {centre_text(gate, layout.dbu)}: {reason}")
    for gate in sorted_polygons(straddling):
        problems.append(f"gate at {centre_text(gate, layout.dbu)}: straddles the NWell edge, body unknown")

    return Report(passed=not problems, gates=gate_count, problems=problems)


def read_top_cell(gds_path, cell_name):
    # Check the file
    if not gds_path.is_file():
        raise LayoutError(f"{gds_path}: no such file")
    with gds_path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise LayoutError(f"{gds_path}: not a GDS file")

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LayoutError(f"{gds_path}: cannot be read: {error}") from error

    # Pick the top cell
    if cell_name is not None:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{gds_path}: no cell named {cell_name}")
        return layout, top
    top_cells = layout.top_cells()
    if not top_cells:
        raise LayoutError(f"{gds_path}: holds no cells")
    if len(top_cells) != 1:
        names = sorted(cell.name for cell in top_cells)[:6]
        shown = ", ".join(names[:5]) + (", ..." if len(names) > 5 else "")
        raise LayoutError(f"{gds_path}: {len(top_cells)} top cells ({shown}), name the one to check")
    return layout, top_cells[0]


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def count_polygons(region):
    return sum(1 for _ in region.each_merged())


def sorted_polygons(region):
    return sorted(region.each_merged(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def find_rings(tie, name):
    return [Ring(name, polygon) for polygon in tie.each_merged() if polygon.holes() > 0]


def holes_around(polygon, gate):
    # Yield each hole of the polygon that holds the whole gate
    gate_region = db.Region(gate)
    for number in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(number)))
        if not gate.bbox().inside(hole.bbox()):
            continue
        if (gate_region - db.Region(hole)).is_empty():
            yield hole


def enclosure_fault(gate, kind, rings, metal1, contacts):
    wanted = "ptap" if kind == "nMOS" else "ntap"

    # Collect enclosing rings
    enclosing = [(ring, hole) for ring in rings for hole in holes_around(ring.polygon, gate)]
    if not enclosing:
        return "no ring"
    matching = [(ring, hole) for ring, hole in enclosing if ring.tie == wanted]
    if not matching:
        return f"ring of wrong tie ({enclosing[0][0].tie} ring, needs {wanted})"

    # Try the innermost ring first
    faults = []
    for ring, hole in sorted(matching, key=lambda pair: pair[1].area()):
        fault = ring_fault(ring, hole, gate, metal1, contacts)
        if fault is None:
            return None
        faults.append(fault)
    return faults[0]


def ring_fault(ring, hole, gate, metal1, contacts):
    # A ring counts only if the Metal1 over it closes around the gate too and it carries
    # at least one Cont on each of its four sides, so that no side is left floating.
    ring_region = db.Region(ring.polygon)

    # Check the Metal1 strap
    strap = ring_region & metal1
    if not any(True for polygon in strap.each_merged() for _ in holes_around(polygon, gate)):
        return f"{ring.tie} ring not strapped: Metal1 over it does not close around the gate"

    # Check the contacts
    missing = uncontacted_sides(ring_region, hole, contacts)
    if missing:
        noun = "side" if len(missing) == 1 else "sides"
        return f"{ring.tie} ring not contacted on its {', '.join(missing)} {noun}"
    return None


def uncontacted_sides(ring_region, hole, contacts):
    # Place each contact by which side of the hole it lies beyond
    hole_box = hole.bbox()
    found = set()
    for contact in contacts.inside(ring_region).each():
        box = contact.bbox()
        if box.right <= hole_box.left:
            found.add("left")
        if box.top <= hole_box.bottom:
            found.add("bottom")
        if box.left >= hole_box.right:
            found.add("right")
        if box.bottom >= hole_box.top:
            found.add("top")
    return [side for side in SIDES if side not in found]


def centre_text(polygon, dbu):
    centre = polygon.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m cleat.checks.guard_rings FILE.gds [CELL]", file=sys.stderr)
        return 2
    gds_path = arguments[0]
    cell = arguments[1] if len(arguments) == 2 else None

    # Run the check
    print(f"guard rings: reading {gds_path}")
    report = check(gds_path, cell)
    print(f"guard rings: {report.gates} gates found")

    # Print the verdict
    if report.passed:
        print(f"guard rings: PASS ({report.gates} gates enclosed)")
        return 0
    print("guard rings: FAIL")
    for problem in report.problems:
        print(f"  {problem}")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
