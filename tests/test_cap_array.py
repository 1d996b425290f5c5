# Capacitor array tests

import pytest

from cleat.geometry import GridError
from cleat.netlist import read_devices
from cleat.primitives.cap_array import (DUMMY, ArrayError, Group, binary_grid, cap_array, centroids, counts,
                                        pitches, track_slots)
from cleat.recipe import RecipeError, unit_array
from cleat.technology import MIM_LAYERS, rule

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 1600


def binary_groups(bits, top="TOP"):
    groups = {f"C{bit}": Group(f"B{bit}", top) for bit in range(bits)}
    groups["CT"] = Group("BT", top)
    return groups


def shapes(cell, layer):
    return [shape.rect for shape in cell.flat_shapes() if shape.layer == layer]


def gap(first, second):
    # Return the Euclidean distance between two rectangles, zero where they touch or overlap
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return (dx * dx + dy * dy) ** 0.5


# Assignments
@pytest.mark.parametrize("bits", [4, 6, 8])
def test_binary_grid_counts_and_centroids(bits):
    grid = binary_grid(bits)
    print(f"binary grid: {bits} bits on {len(grid)} by {len(grid[0])}")
    found = counts(grid)
    assert found == {**{f"C{bit}": 2 ** bit for bit in range(bits)}, "CT": 1}

    # Every group but the two single units sits on the centre, and those two sit point-symmetric about it
    centre = (len(grid) - 1) / 2
    centres = centroids(grid)
    for key, (row, column) in centres.items():
        if key not in ("C0", "CT"):
            assert (row, column) == (centre, centre), key
    assert centres["C0"][0] + centres["CT"][0] == 2 * centre
    assert centres["C0"][1] + centres["CT"][1] == 2 * centre


def test_binary_grid_rows_fit_the_tracks():
    # A 1.6 um unit has room for seven tracks, one a group
    grid = binary_grid(8)
    widest = max(len(set(row)) for row in grid)
    print(f"binary grid: at most {widest} groups a row, {len(track_slots(UNIT))} tracks")
    assert widest <= len(track_slots(UNIT)) == 7


def test_binary_grid_shares_the_edge_by_weight():
    # The largest group holds half the sites beside the dummy ring and all four corners, each smaller group
    # about half of the next larger one's
    grid = binary_grid(8)
    last = len(grid) - 1
    edge = {}
    for row in range(len(grid)):
        for column in range(len(grid)):
            if row in (0, last) or column in (0, last):
                edge[grid[row][column]] = edge.get(grid[row][column], 0) + 1
    print(f"binary grid: edge sites {edge}")
    assert edge == {"C7": 30, "C6": 16, "C5": 8, "C4": 4, "C3": 2}
    assert {grid[0][0], grid[0][last], grid[last][0], grid[last][last]} == {"C7"}


@pytest.mark.parametrize("bits", [0, 3, 7])
def test_binary_grid_refuses_odd_bits(bits):
    with pytest.raises(ArrayError):
        binary_grid(bits)


# Drawing
def test_sheet_array_geometry():
    grid = binary_grid(4)
    array = cap_array("sheet", grid, UNIT, binary_groups(4), "VSS", bus_side="right")
    cell = array.cell
    mims = shapes(cell, MIM_LAYERS["mim"])
    print(f"sheet array: {len(mims)} MIMs, ring {array.ring}")

    # Core and ring units
    assert len(mims) == (len(grid) + 2) * (len(grid[0]) + 2)

    # Each Via4 keeps the Magic distance from every MIM
    for via in shapes(cell, "via4"):
        assert min(gap(via, mim) for mim in mims) >= rule("via4_to_mim")

    # Each TopVia1 keeps its distance from every Vmim contact
    contacts = shapes(cell, MIM_LAYERS["contact"])
    for via in shapes(cell, MIM_LAYERS["top_via1"]):
        assert min(gap(via, contact) for contact in contacts) >= rule("topvia1_to_mimcc")

    # Labels for every bottom net, the top net and the dummy net
    assert {label.net for label in cell.labels} == {"B3", "B2", "B1", "B0", "BT", "TOP", "VSS"}


def test_sheet_keeps_topmetal1_space_to_the_ring():
    array = cap_array("sheet", binary_grid(4), UNIT, binary_groups(4), "VSS")
    top_metal = shapes(array.cell, MIM_LAYERS["top_metal1"])

    # Sheet pieces cover core contacts, ring pieces don't
    core = [drawn[1] for key, drawn in array.sites.values() if key != DUMMY]
    sheet = [rect for rect in top_metal if any(rect.overlaps(contact) for contact in core)]
    ring = [rect for rect in top_metal if rect not in sheet and rect != array.tops["TOP"]]
    closest = min(gap(piece, rect) for piece in sheet for rect in ring)
    print(f"sheet array: {len(sheet)} TopMetal1 pieces, {closest / 1000} um from the ring")
    assert closest >= rule("topmetal1_space")


def test_sheet_leaves_the_gaps_between_columns_open():
    # Column strips no wider than TM1.a, so that the tracks under the gaps see no top plate
    grid = binary_grid(4)
    array = cap_array("sheet", grid, UNIT, binary_groups(4), "VSS")
    tall = [rect for rect in shapes(array.cell, MIM_LAYERS["top_metal1"]) if rect.height > 3 * UNIT]
    strips = [rect for rect in tall if rect.width <= rule("topmetal1_width")]
    print(f"sheet array: {len(strips)} column strips")
    assert len(strips) == len(grid[0])


def test_plates_of_different_nets_keep_metal5_space():
    array = cap_array("sheet", binary_grid(4), UNIT, binary_groups(4), "VSS")
    plates = [(key, drawn[2]) for key, drawn in array.sites.values()]
    core = [(key, plate) for key, plate in plates if key != DUMMY]
    pitch_x, pitch_y = pitches(UNIT)
    closest = min(gap(first, second) for index, (_, first) in enumerate(core) for _, second in core[index + 1:])
    print(f"sheet array: closest plates {closest / 1000} um at pitch {pitch_x / 1000} by {pitch_y / 1000} um")
    assert closest >= rule("wide_metal_space")


def test_straps_refuse_a_unit_below_another():
    grid = [["A", "B"], ["B", "A"]]
    groups = {"A": Group("BA", "TA"), "B": Group("BB", "TB")}
    with pytest.raises(ArrayError):
        cap_array("straps", grid, 4000, groups, "VSS", top="straps", up=("TA",))


def test_sheet_refuses_two_top_nets():
    groups = {"A": Group("BA", "TA"), "B": Group("BB", "TB")}
    with pytest.raises(ArrayError):
        cap_array("sheet", [["A", "B", "B", "A"]], UNIT, groups, "VSS")


def test_grid_with_an_unknown_group_fails():
    with pytest.raises(ArrayError):
        cap_array("unknown", [["A", "X"]], UNIT, {"A": Group("BA", "TA")}, "VSS")


@pytest.mark.parametrize("unit", [1100, 1500, 1605])
def test_unit_too_small_or_off_grid_fails(unit):
    with pytest.raises(GridError):
        cap_array("small", [["A"]], unit, {"A": Group("BA", "TA")}, "VSS")


def test_row_with_more_groups_than_tracks_fails():
    # Nine groups in one row of 1.6 um units, which have seven tracks
    keys = [f"G{index}" for index in range(9)]
    groups = {key: Group(f"B{key}", "TOP") for key in keys}
    with pytest.raises(ArrayError):
        cap_array("crowded", [keys], UNIT, groups, "VSS")


# Schematic against grid
def test_unit_array_matches_the_schematic():
    devices = read_devices(CASES / "cap_units.spice", "cap_units")
    groups = {"A": Group("BA", "TA"), "B": Group("BB", "TB")}
    assert unit_array("cap_units", devices, [["A", "B", "B", "A"]], groups) == 4000


def test_unit_array_refuses_a_count_that_differs():
    devices = read_devices(CASES / "cap_units.spice", "cap_units")
    groups = {"A": Group("BA", "TA"), "B": Group("BB", "TB")}
    with pytest.raises(RecipeError):
        unit_array("cap_units", devices, [["A", "B", "A"]], groups)


def test_unit_array_refuses_a_multiplier():
    devices = read_devices(CASES / "cap_multiplier.spice", "cap_multiplier")
    groups = {"A": Group("BA", "TA")}
    with pytest.raises(RecipeError, match="R8"):
        unit_array("cap_multiplier", devices, [["A", "A"]], groups)
