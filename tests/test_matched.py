# Matched group tests

import importlib.util
import re
from fractions import Fraction
from pathlib import Path

import pytest

from cleat.checks.guard_rings import check
from cleat.geometry import Rect
from cleat.magic import build
from cleat.netlist import Device
from cleat.primitives.matched import check_dummies, current_mirror, diff_pair, matched_group, spread
from cleat.primitives.mos_row import DUMMY, Finger, PatternError, mos_row
from cleat.netlist import read_devices
from cleat.recipe import RecipeError, group
from cleat.technology import MOS_LAYERS, area_rule

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
WIDTH = 500
LENGTH = 130


def pair_cell(fingers_per_row=2, kind="nmos"):
    return diff_pair("pair", kind, {"gate": "INP", "drain": "DP"}, {"gate": "INN", "drain": "DN"}, "TAIL",
                     fingers_per_row, WIDTH, LENGTH, {})


def mirror(kind, fingers, outputs=("OUT",)):
    source = MOS_LAYERS[kind]["off_rail"]
    drains = [{"gate": "G", "drain": drain} for drain in outputs]
    return current_mirror("mirror", kind, {"gate": "G", "drain": "G"}, drains, source, fingers, WIDTH, LENGTH, {})


def overlap(first, second):
    # Return the common part of two rectangles as left, bottom, right, top
    return (max(first.left, second.left), max(first.bottom, second.bottom),
            min(first.right, second.right), min(first.top, second.top))


def gate_areas(cell, rows, kind):
    # Give each device letter its gate areas, poly over diffusion, from the flattened cell
    shapes = list(cell.flat_shapes())
    strips = sorted((shape.rect for shape in shapes if shape.layer == MOS_LAYERS[kind]["diffusion"]),
                    key=lambda rect: rect.bottom)
    poly = [shape.rect for shape in shapes if shape.layer == "poly"]
    placed = sorted(rows, key=lambda pair: pair[1])
    assert len(strips) == len(placed)

    # Match gates to pattern letters from left to right in each row
    areas = {}
    for (row, offset), strip in zip(placed, strips):
        assert strip == row.diffusion.moved(0, offset)
        crossing = sorted((rect for rect in poly if rect.overlaps(strip)), key=lambda rect: rect.left)
        assert len(crossing) == len(row.pattern)
        for letter, gate in zip(row.pattern, crossing):
            if letter != DUMMY:
                areas.setdefault(letter, []).append(overlap(gate, strip))
    return areas


def centroid(boxes):
    # Weight each box centre by its area, exactly
    total = sum((right - left) * (top - bottom) for left, bottom, right, top in boxes)
    x = sum(Fraction((right - left) * (top - bottom) * (left + right), 2) for left, bottom, right, top in boxes)
    y = sum(Fraction((right - left) * (top - bottom) * (bottom + top), 2) for left, bottom, right, top in boxes)
    return (x / total, y / total)


def shown(point):
    return f"({float(point[0]):.1f}, {float(point[1]):.1f}) nm"


def test_diff_pair_devices_share_their_centroid():
    print("diff_pair: ABBA over BAAB gives both devices one centroid")
    for fingers_per_row, kind in ((2, "nmos"), (4, "pmos")):
        cell, rows, _ = pair_cell(fingers_per_row, kind)
        assert [row.pattern for row, _ in rows] == (["DABBAD", "DBAABD"] if fingers_per_row == 2
                                                    else ["DABBAABBAD", "DBAABBAABD"])
        areas = gate_areas(cell, rows, kind)
        assert len(areas["A"]) == len(areas["B"]) == 2 * fingers_per_row
        first, second = centroid(areas["A"]), centroid(areas["B"])
        print(f"  {kind}, {fingers_per_row} per row: A at {shown(first)}, B at {shown(second)}")
        assert first == second


def test_centroid_measure_sees_a_plain_row():
    print("matched_group: the centroid measure tells AABB apart, so equal centroids mean something")
    devices = {"A": Finger("GA", "S", "X", WIDTH, LENGTH), "B": Finger("GB", "S", "Y", WIDTH, LENGTH)}
    cell, rows, _ = matched_group("plain", "nmos", ["DAABBD"], devices, {})
    areas = gate_areas(cell, rows, "nmos")
    first, second = centroid(areas["A"]), centroid(areas["B"])
    print(f"  A at {shown(first)}, B at {shown(second)}")
    assert first[0] < second[0]
    assert first[1] == second[1]


def test_current_mirror_reference_and_output_share_x_centroid():
    print("current_mirror: reference and output centroids agree in x")
    cases = [("nmos", {"A": 2, "B": 4}, ("OUT",)),
             ("pmos", {"A": 4, "B": 8}, ("OUT",)),
             ("nmos", {"A": 2, "B": 4, "C": 8}, ("OUT1", "OUT2"))]
    for kind, fingers, outputs in cases:
        cell, rows, _ = mirror(kind, fingers, outputs)
        areas = gate_areas(cell, rows, kind)
        reference = centroid(areas["A"])
        for letter in fingers:
            assert len(areas[letter]) == fingers[letter]
            print(f"  {rows[0][0].pattern}: {letter} at {shown(centroid(areas[letter]))}")
            assert centroid(areas[letter])[0] == reference[0]


def ring_sides(cell, kind):
    # Split the four tie sides of the ring into horizontal and vertical ones
    tie = MOS_LAYERS[kind]["tie"]
    sides = [shape.rect for shape in cell.shapes if shape.layer == tie]
    assert len(sides) == 4
    horizontal = [side for side in sides if side.width > side.height]
    vertical = [side for side in sides if side.height > side.width]
    assert len(horizontal) == len(vertical) == 2
    return horizontal, vertical


def assert_corners_closed(horizontal, vertical):
    # Each horizontal side must cover a full corner square of each vertical side
    for across in horizontal:
        for upright in vertical:
            assert across.overlaps(upright), (across, upright)
            left, bottom, right, top = overlap(across, upright)
            assert (right - left, top - bottom) == (upright.width, across.height), (across, upright)


def assert_ring_closed(cell, rows, kind):
    horizontal, vertical = ring_sides(cell, kind)
    assert_corners_closed(horizontal, vertical)

    # Check the Metal1 strap over the tie is closed the same way
    tie = {side for pair in (horizontal, vertical) for side in pair}
    strap = [shape.rect for shape in cell.shapes if shape.layer == "m1" and shape.rect in tie]
    assert len(strap) == 4

    # Check the ring's hole holds every row
    left_side, right_side = sorted(vertical, key=lambda side: side.left)
    bottom_side, top_side = sorted(horizontal, key=lambda side: side.bottom)
    for row, offset in rows:
        diffusion = row.diffusion.moved(0, offset)
        assert left_side.right < diffusion.left and diffusion.right < right_side.left
        assert bottom_side.top < diffusion.bottom and diffusion.top < top_side.bottom


def test_guard_rings_are_closed(tmp_path):
    print("guard rings: diff pair and mirror rings close in Python and pass the GDS check")
    cells = [("nmos", *pair_cell(2, "nmos")), ("pmos", *mirror("pmos", {"A": 2, "B": 4}))]
    for kind, cell, rows, _ in cells:
        assert_ring_closed(cell, rows, kind)

        # Draw through Magic and check the GDS
        gds = build(cell, tmp_path / kind)
        report = check(gds)
        print(f"  {cell.name} ({kind}): {'PASS' if report.passed else 'FAIL'}, {report.gates} gates")
        for problem in report.problems:
            print(f"    {problem}")
        assert report.passed
        assert report.gates == sum(len(row.pattern) for row, _ in rows)


def test_ring_corner_check_sees_a_gap():
    print("guard rings: the corner check refuses a side that stops short of the corner")
    cell, _, _ = pair_cell()
    horizontal, vertical = ring_sides(cell, "nmos")
    short = Rect(vertical[0].left, vertical[0].bottom + 400, vertical[0].right, vertical[0].top)
    with pytest.raises(AssertionError):
        assert_corners_closed(horizontal, [short, vertical[1]])


def test_columns_clear_the_longest_row_in_either_order():
    print("matched_group: Metal3 columns sit right of the longest row, whichever row is longer")
    devices = {"A": Finger("GA", "S", "X", WIDTH, LENGTH), "B": Finger("GB", "S", "Y", WIDTH, LENGTH)}
    for patterns in (["DABD", "DAABBAABD"], ["DAABBAABD", "DABD"]):
        cell, rows, columns = matched_group("group", "nmos", patterns, devices, {})
        widest = max(row.diffusion.right for row, _ in rows)
        assert sorted(columns) == ["GA", "GB", "S", "X", "Y"]
        for net, column in columns.items():
            assert column.left > widest, (patterns, net)

            # Check the column meets the metal area rule (Mn.d) and spans every track of its net
            assert column.width * column.height >= area_rule("metal_area"), (patterns, net)
            for row, offset in rows:
                for track in row.tracks.get(net, []):
                    moved = track.moved(0, offset)
                    assert column.bottom < moved.bottom and moved.top < column.top, (patterns, net)


def test_group_without_ring_labels_its_rail_tracks():
    print("matched_group: without a ring the rail tracks become ports for the level above")
    devices = {"A": Finger("GA", "S", "X", WIDTH, LENGTH), "B": Finger("GB", "S", "Y", WIDTH, LENGTH)}
    cell, rows, _ = matched_group("group", "nmos", ["DABD", "DBAD"], devices, {"VSS": "VSUB"}, guard=False)
    assert not [shape for shape in cell.shapes if shape.layer in ("psd", "psc")]

    # Check one Metal2 label on each row's rail track
    rail_labels = [label for label in cell.labels if label.net == "VSUB"]
    tracks = [track.moved(0, offset) for row, offset in rows for track in row.tracks["VSS"]]
    assert len(tracks) == 2
    assert sorted(label.rect.bottom for label in rail_labels) == sorted(track.bottom for track in tracks)
    assert all(label.layer == "m2" for label in rail_labels)


def test_pattern_sizes_are_checked():
    print("diff_pair and current_mirror refuse finger counts that break the symmetry")
    with pytest.raises(PatternError, match="even number of fingers per device"):
        pair_cell(3)
    with pytest.raises(PatternError, match="reference needs an even number"):
        mirror("nmos", {"A": 3, "B": 4})
    with pytest.raises(PatternError, match="multiple of 4"):
        mirror("nmos", {"A": 2, "B": 6})


def test_mirror_without_reference_fingers_is_refused():
    print("current_mirror: a reference of zero fingers is refused")
    with pytest.raises(PatternError):
        mirror("nmos", {"A": 0, "B": 4})


def test_mirror_with_seven_outputs_is_refused_or_drawn():
    print("current_mirror: a seventh output is drawn or refused, never dropped")
    outputs = [f"OUT{index}" for index in range(7)]
    fingers = {"A": 2, "B": 4, "C": 4, "E": 4, "F": 4, "G": 4, "H": 4}
    try:
        _, _, columns = mirror("nmos", fingers, outputs)
    except PatternError:
        return
    assert set(outputs) <= set(columns)


def mos(name, drain, gate, source, width, length, fingers):
    return Device(name, [drain, gate, source, "VSS"], "sg13_lv_nmos",
                  {"w": width, "l": length, "ng": str(fingers), "m": "1"})


def pair_schematic(dummies):
    # List devices as read_devices does, each X name also under its bare name
    devices = [mos("XM1", "DP", "INP", "TAIL", "2u", "0.13u", 4), mos("XM2", "DN", "INN", "TAIL", "2u", "0.13u", 4)]
    devices += dummies
    schematic = {}
    for one in devices:
        schematic[one.name] = one
        schematic[one.name[1:]] = one
    return schematic


def good_dummies():
    return [mos("XMD1", "DP", "VSS", "DP", "1u", "0.13u", 2), mos("XMD2", "DN", "VSS", "DN", "1u", "0.13u", 2)]


def test_check_dummies_passes_a_correct_schematic():
    print("check_dummies: two 2-finger dummies on DP and DN match the diff pair")
    _, rows, _ = pair_cell()
    check_dummies("pair", rows, pair_schematic(good_dummies()), "VSS", WIDTH, LENGTH)

    # Check a mirror, whose dummies sit on the rail
    _, rows, _ = mirror("nmos", {"A": 2, "B": 4})
    schematic = {"XM1": mos("XM1", "G", "G", "VSS", "1u", "0.13u", 2),
                 "XM2": mos("XM2", "OUT", "G", "VSS", "2u", "0.13u", 4),
                 "XMD1": mos("XMD1", "VSS", "VSS", "VSS", "1u", "0.13u", 2)}
    check_dummies("mirror", rows, schematic, "VSS", WIDTH, LENGTH)


def test_check_dummies_refuses_too_few_dummy_fingers():
    print("check_dummies: a schematic with one dummy finger short fails")
    _, rows, _ = pair_cell()
    short = [mos("XMD1", "DP", "VSS", "DP", "1u", "0.13u", 2), mos("XMD2", "DN", "VSS", "DN", "0.5u", "0.13u", 1)]
    with pytest.raises(PatternError) as caught:
        check_dummies("pair", rows, pair_schematic(short), "VSS", WIDTH, LENGTH)
    print(f"  {caught.value}")
    assert "{'DP': 2, 'DN': 2}" in str(caught.value)
    assert "'DN': 1" in str(caught.value)

    # Refuse a schematic missing a dummy, and one with every dummy finger on DP
    with pytest.raises(PatternError, match="the schematic lists"):
        check_dummies("pair", rows, pair_schematic(good_dummies()[:1]), "VSS", WIDTH, LENGTH)
    wrong_net = [mos("XMD1", "DP", "VSS", "DP", "2u", "0.13u", 4)]
    with pytest.raises(PatternError, match="the schematic lists"):
        check_dummies("pair", rows, pair_schematic(wrong_net), "VSS", WIDTH, LENGTH)


def test_check_dummies_refuses_a_dummy_of_another_size_in_either_place():
    print("check_dummies: a dummy of another width or length fails, listed first or last")
    _, rows, _ = pair_cell()
    wide = mos("XMD1", "DP", "VSS", "DP", "2u", "0.13u", 2)
    long = mos("XMD2", "DN", "VSS", "DN", "1u", "0.15u", 2)
    cases = [
        ([wide, good_dummies()[1]], "XMD1 is 1000 x 130 nm"),
        ([good_dummies()[0], wide], "XMD1 is 1000 x 130 nm"),
        ([long, good_dummies()[0]], "XMD2 is 500 x 150 nm"),
        ([good_dummies()[0], long], "XMD2 is 500 x 150 nm"),
    ]
    for dummies, expected in cases:
        with pytest.raises(PatternError) as caught:
            check_dummies("pair", rows, pair_schematic(dummies), "VSS", WIDTH, LENGTH)
        assert expected in str(caught.value)
        assert "the row draws 500 x 130 nm" in str(caught.value)


def test_check_dummies_reads_dummies_written_as_m_lines():
    print("check_dummies: dummies named MD1 and MD2 on M lines match the diff pair")
    _, rows, _ = pair_cell()
    devices = [mos("M1", "DP", "INP", "TAIL", "2u", "0.13u", 4), mos("M2", "DN", "INN", "TAIL", "2u", "0.13u", 4),
               mos("MD1", "DP", "VSS", "DP", "1u", "0.13u", 2), mos("MD2", "DN", "VSS", "DN", "1u", "0.13u", 2)]
    check_dummies("pair", rows, {one.name: one for one in devices}, "VSS", WIDTH, LENGTH)


def gallery():
    # Load the gallery recipe as a module, without running its main
    spec = importlib.util.spec_from_file_location("gallery_layout", REPOSITORY / "blocks" / "gallery" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_gallery_pair_draws_from_a_netlist(monkeypatch):
    print("gallery: pair() draws and checks the pair in tests/cases/pair.spice")
    recipe = gallery()
    monkeypatch.setattr(recipe, "NETLISTS", CASES)
    cell = recipe.pair("pair")
    assert cell.name == "pair"

    # Count gates over diffusion: two rows of two fingers a device and two dummies
    shapes = list(cell.flat_shapes())
    strips = [shape.rect for shape in shapes if shape.layer == "ndiff"]
    gates = [shape.rect for shape in shapes
             if shape.layer == "poly" and any(shape.rect.overlaps(strip) for strip in strips)]
    assert len(strips) == 2
    assert len(gates) == 12


def test_gallery_pair_refuses_fingers_that_do_not_split_over_rows(monkeypatch):
    print("gallery: a pair with ng=5 over two rows is refused")
    recipe = gallery()
    monkeypatch.setattr(recipe, "NETLISTS", CASES)
    with pytest.raises(RecipeError, match="does not split into 2 equal rows"):
        recipe.pair("odd_finger_pair")


def test_gallery_pair_refuses_unequal_multipliers(monkeypatch):
    print("gallery: a pair whose M2 has m=2 is refused")
    recipe = gallery()
    monkeypatch.setattr(recipe, "NETLISTS", CASES)
    with pytest.raises(RecipeError, match="M1 and M2 differ"):
        recipe.pair("unequal_multiplier_pair")


def pattern_centroid(patterns, letter):
    # Mean position of a device's fingers, rows and columns measured from the group's centre
    places = [(row - (len(patterns) - 1) / 2, column - (len(pattern) - 1) / 2)
              for row, pattern in enumerate(patterns) for column, one in enumerate(pattern) if one == letter]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


def test_spread_keeps_every_finger_and_centres_each_device():
    print("spread: 44, 44, 4, 4 and 2 fingers over four rows")
    fingers = {"A": 44, "B": 44, "T": 4, "U": 4, "R": 2}
    patterns = spread(fingers, 4)
    for pattern in patterns:
        print(f"  {pattern}")
        assert pattern[0] == DUMMY and pattern[-1] == DUMMY

    # Check the counts and that every run of a device is an even number of fingers
    body = "".join(pattern[1:-1] for pattern in patterns)
    assert {letter: body.count(letter) for letter in fingers} == fingers
    for pattern in patterns:
        runs = re.findall(r"((.)\2*)", pattern[1:-1])
        assert all(len(run) % 2 == 0 for run, _ in runs), pattern

    # Check the two large devices sit within one finger of the centre
    for letter in "AB":
        row, column = pattern_centroid(patterns, letter)
        print(f"  {letter}: centroid {row:+.2f} rows, {column:+.2f} fingers")
        assert abs(row) <= 0.5 and abs(column) <= 1.0


def test_spread_draws_a_row_whose_shared_diffusions_hold():
    print("spread: the patterns of a shared-source group draw as rows")
    devices = {letter: Finger("G", "VSS", f"OUT{letter}", WIDTH, LENGTH) for letter in "ABC"}
    cell, rows, _ = matched_group("spread", "nmos", spread({"A": 8, "B": 8, "C": 2}, 2), devices, {})
    assert all(net == "VSS" for row, _ in rows for net in row.diffusion_nets[1::2])


def test_spread_refuses_odd_and_missing_counts():
    print("spread: an odd finger count, a count of zero and zero rows fail")
    for fingers, rows, message in [({"A": 4, "B": 3}, 2, "B has 3 fingers"), ({"A": 0}, 1, "A has 0 fingers"),
                                   ({"A": 4}, 0, "at least one row")]:
        with pytest.raises(PatternError, match=message):
            spread(fingers, rows)


def diffusion_track_order(row):
    # Order the diffusion tracks from the diffusion down
    tracks = {net: rect.top for net, rects in row.tracks.items() for rect in rects if rect.top < 0}
    return sorted(tracks, key=lambda net: -tracks[net])


def test_rail_track_runs_between_the_nets_kept_apart():
    print("apart: the source track runs between the two drains named, wherever they come in the row")
    devices = {"A": Finger("G", "VSS", "FN", WIDTH, LENGTH), "B": Finger("G", "VSS", "FP", WIDTH, LENGTH),
               "T": Finger("G", "VSS", "TAIL", WIDTH, LENGTH)}
    plain = mos_row("plain", "nmos", "DAABBD", devices)
    split = mos_row("split", "nmos", "DAABBD", devices, apart=("FN", "FP"))
    print(f"  plain {diffusion_track_order(plain)}, split {diffusion_track_order(split)}")
    assert diffusion_track_order(plain) == ["VSS", "FN", "FP"]
    assert diffusion_track_order(split) == ["FN", "VSS", "FP"]

    # Check a pair named after another net, in both orders
    for apart, expected in [(("FN", "FP"), ["FN", "VSS", "FP", "TAIL"]), (("FP", "FN"), ["FP", "VSS", "FN", "TAIL"])]:
        row = mos_row("late", "nmos", "DTTAABBD", devices, apart=apart)
        print(f"  apart {apart}: {diffusion_track_order(row)}")
        assert diffusion_track_order(row) == expected

    # Leave a row alone that lacks one of the nets
    row = mos_row("half", "nmos", "DTTAAD", devices, apart=("FN", "FP"))
    assert diffusion_track_order(row) == ["VSS", "TAIL", "FN"]


def test_recipe_group_draws_and_checks_its_dummies():
    print("recipe.group: M1 and M2 of one size draw as one group, their rail dummies listed")
    devices = read_devices(CASES / "group.spice", "group")
    cell, rows, columns = group("group", devices, {"A": "M1", "B": "M2"}, ["DAABBD"], ["MD1"])
    assert sorted(columns) == ["G", "OUTA", "OUTB"]

    # Refuse the same group without its dummy listed
    with pytest.raises(PatternError, match="the schematic lists"):
        group("group", devices, {"A": "M1", "B": "M2"}, ["DAABBD"], [])


def test_recipe_group_refuses_mixed_sizes_and_multipliers():
    print("recipe.group: another length or an m of 2 in the group is refused, named first or last")
    devices = read_devices(CASES / "group.spice", "group")
    for letters in [{"A": "M1", "B": "M3"}, {"A": "M3", "B": "M1"}]:
        with pytest.raises(RecipeError, match="mixes finger sizes"):
            group("group", devices, letters, ["DAABBD"], ["MD1"])
    for letters in [{"A": "M1", "B": "M4"}, {"A": "M4", "B": "M1"}]:
        with pytest.raises(RecipeError, match="M4 has m=2"):
            group("group", devices, letters, ["DAABBD"], ["MD1"])


def test_group_ring_must_be_the_devices_body():
    # A group drawn on a ring other than its devices' body net fails
    devices = read_devices(CASES / "group.spice", "group")
    with pytest.raises(RecipeError, match="bodies"):
        group("group", devices, {"A": "M1"}, ["AA"], [], rail="TOP")
