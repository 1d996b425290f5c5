# Geometry, cell and Tcl writer tests

import pytest

from cleat.cell import Cell
from cleat.geometry import GridError, Rect, snap_up, to_nm, to_um
from cleat.tcl import paint_order, write_tcl

CONTACT_LAYERS = {"ndc", "pdc", "psc", "nsc", "pc", "via1", "via2", "via3", "via4", "mimcc"}


def test_to_nm_round_trips():
    print("geometry: grid values survive um -> nm -> um and nm -> um -> nm")
    for micrometres in (0.0, 0.005, 0.13, 0.16, 0.305, 1.005, 20.0, -0.18, -0.005):
        nanometres = to_nm(micrometres)
        assert nanometres % 5 == 0
        assert to_um(nanometres) == pytest.approx(micrometres, abs=1e-12)
    for nanometres in (0, 5, 130, 335, 1005, 20000, -180):
        assert to_nm(to_um(nanometres)) == nanometres


def test_to_nm_refuses_a_length_off_the_grid():
    print("geometry: 0.1312 um and 0.131 um are off the 5 nm grid")
    with pytest.raises(GridError, match="5 nm grid") as caught:
        to_nm(0.1312, "gate length")
    assert "gate length" in str(caught.value)
    assert "0.1312" in str(caught.value)

    # Refuse a whole nanometre that is not a multiple of 5
    with pytest.raises(GridError, match="5 nm grid"):
        to_nm(0.131)
    with pytest.raises(GridError, match="5 nm grid"):
        to_nm(-0.002)


def test_snap_up_rounds_towards_the_greater_grid_point():
    print("geometry: snap_up rounds up to the grid, on both sides of zero")
    assert snap_up(130) == 130
    assert snap_up(131) == 135
    assert snap_up(134) == 135
    assert snap_up(-3) == 0
    assert snap_up(-5) == -5
    assert snap_up(-6) == -5


def test_rect_refuses_off_grid_coordinates():
    print("geometry: Rect refuses a coordinate off the grid, in each position")
    good = [0, 0, 100, 100]
    for position in range(4):
        corners = list(good)
        corners[position] += 2
        with pytest.raises(GridError, match="off the 5 nm grid"):
            Rect(*corners)

    # Refuse floats even when they sit on the grid
    with pytest.raises(GridError):
        Rect(0, 0, 100.0, 100)


def test_rect_refuses_empty_rectangles():
    print("geometry: Rect refuses zero width, zero height and inverted corners")
    for corners in [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100), (0, 100, 100, 0)]:
        with pytest.raises(GridError, match="empty rectangle"):
            Rect(*corners)


def test_rect_size_centre_and_moves():
    print("geometry: width, height, centre, moved and grown")
    rect = Rect(-10, 20, 130, 520)
    assert (rect.width, rect.height) == (140, 500)
    assert rect.centre == (60, 270)
    assert rect.moved(15, -20) == Rect(5, 0, 145, 500)
    assert rect.grown(70) == Rect(-80, -50, 200, 590)
    with pytest.raises(GridError):
        rect.moved(3, 0)


def test_union_is_the_same_in_both_orders():
    print("geometry: union takes the least and greatest edges whichever rectangle comes first")
    lower_left = Rect(0, 0, 100, 50)
    upper_right = Rect(40, 30, 300, 200)
    expected = Rect(0, 0, 300, 200)
    assert lower_left.union(upper_right) == expected
    assert upper_right.union(lower_left) == expected

    # Take each extreme from a different rectangle
    tall = Rect(50, -100, 60, 400)
    wide = Rect(-200, 0, 500, 10)
    assert tall.union(wide) == Rect(-200, -100, 500, 400)
    assert wide.union(tall) == Rect(-200, -100, 500, 400)


def test_overlaps_is_the_same_in_both_orders():
    print("geometry: overlaps holds for shared area only, in both orders")
    base = Rect(0, 0, 100, 100)
    cases = [
        (Rect(50, 50, 150, 150), True),
        (Rect(20, 20, 40, 40), True),
        (Rect(-50, 40, 200, 60), True),
        (Rect(100, 0, 200, 100), False),
        (Rect(0, 100, 100, 200), False),
        (Rect(100, 100, 200, 200), False),
        (Rect(300, 300, 400, 400), False),
    ]
    for other, expected in cases:
        assert base.overlaps(other) is expected, other
        assert other.overlaps(base) is expected, other


def test_cell_bbox_covers_shapes_and_instances_in_either_order():
    print("cell: bbox takes the extremes of shapes and placed cells, whichever is added first")
    inner = Cell("inner")
    inner.box("m1", 0, 0, 100, 100)

    # Add the shape first, then the instance
    first = Cell("first")
    first.box("m2", -50, -50, 20, 20)
    first.place(inner, 500, 300)
    assert first.bbox() == Rect(-50, -50, 600, 400)

    # Add the instance first, then the shape
    second = Cell("second")
    second.place(inner, 500, 300)
    second.box("m2", -50, -50, 20, 20)
    assert second.bbox() == Rect(-50, -50, 600, 400)

    assert Cell("empty").bbox() is None


def test_flat_shapes_adds_offsets_through_levels():
    print("cell: flat_shapes moves shapes by every level of placement")
    leaf = Cell("leaf")
    leaf.box("poly", 0, 0, 10, 20)
    middle = Cell("middle")
    middle.place(leaf, 100, 200)
    top = Cell("top")
    top.box("m1", 0, 0, 5, 5)
    top.place(middle, 1000, 2000)
    flat = [(shape.layer, shape.rect) for shape in top.flat_shapes()]
    assert flat == [("m1", Rect(0, 0, 5, 5)), ("poly", Rect(1100, 2200, 1110, 2220))]
    assert top.subcells() == [leaf, middle]


def tiny_cell():
    # Draw one contacted diffusion and a gate, with contacts added before plain layers
    leaf = Cell("tiny_leaf")
    leaf.box("pc", 400, 600, 560, 760)
    leaf.box("poly", 330, -180, 630, 830)
    cell = Cell("tiny")
    cell.box("ndc", 70, 70, 230, 430)
    cell.box("ndiff", 0, 0, 900, 500)
    cell.box("m1", 20, 20, 280, 480)
    cell.via("m1", "m2", 150, 250)
    cell.box("m2", 0, 150, 900, 350)
    cell.place(leaf, 0, 0)

    # Label net A twice and net B once
    cell.label("A", "m2", Rect(0, 150, 900, 350))
    cell.label("B", "m1", Rect(20, 20, 280, 480))
    cell.label("A", "m1", Rect(20, 20, 280, 480))
    return cell


def test_tcl_paints_every_layer_with_contacts_last(tmp_path):
    print("tcl: every layer is painted, contacts and vias after plain layers")
    cell = tiny_cell()
    script = write_tcl(cell, tmp_path).splitlines()
    paints = [line for line in script if "; paint " in line]
    painted = [line.rsplit(" ", 1)[1] for line in paints]

    # Check one paint line per flattened shape
    layers = [shape.layer for shape in cell.flat_shapes()]
    assert sorted(painted) == sorted(layers)
    assert set(painted) == {"ndc", "ndiff", "m1", "via1", "m2", "pc", "poly"}

    # Check the order of plain layers and cuts
    last_plain = max(index for index, layer in enumerate(painted) if layer not in CONTACT_LAYERS)
    first_cut = min(index for index, layer in enumerate(painted) if layer in CONTACT_LAYERS)
    assert last_plain < first_cut

    # Check one box in micrometres
    assert "box 0.070um 0.070um 0.230um 0.430um; paint ndc" in script
    assert "box 0.330um -0.180um 0.630um 0.830um; paint poly" in script


def test_paint_order_puts_cuts_last_in_either_order():
    print("tcl: paint_order moves cuts after plain layers whichever comes first")
    assert paint_order({"ndc": [], "ndiff": [], "via1": [], "m1": []}) == ["ndiff", "m1", "ndc", "via1"]
    assert paint_order({"m1": [], "via1": [], "ndiff": [], "ndc": []}) == ["m1", "ndiff", "via1", "ndc"]


def test_tcl_makes_one_port_per_net_and_saves(tmp_path):
    print("tcl: port make once per net, then save and gds write")
    script = write_tcl(tiny_cell(), tmp_path).splitlines()

    # Count ports
    assert script.count("port make") == 2
    labels = [line for line in script if line.startswith("label ")]
    assert labels == ["label A c m2", "label B c m1", "label A c m1"]
    assert script[script.index("label A c m2") + 1] == "port make"
    assert script[script.index("label B c m1") + 1] == "port make"
    assert script[script.index("label A c m1") + 1] != "port make"

    # Check the save and stream-out lines come after all painting
    assert "save tiny" in script
    assert f"gds write {tmp_path}/tiny.gds" in script
    last_paint = max(index for index, line in enumerate(script) if "; paint " in line)
    assert script.index("save tiny") > last_paint
    assert script.index(f"gds write {tmp_path}/tiny.gds") > script.index("save tiny")
    assert script[1] == "drc off"
    assert "cellname rename (UNNAMED) tiny" in script
