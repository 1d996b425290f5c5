# Block assembly tests

import pytest

from cleat.assembly import GROUP_GAP, TRACK_PITCH, TRUNK_PITCH, AssemblyError, assemble, place, stack
from cleat.geometry import Rect
from cleat.primitives.matched import current_mirror, matched_group
from cleat.primitives.mos_row import Finger
from cleat.technology import MAGIC_VIA_NM, area_rule, rule

WIDTH = 500
LENGTH = 130
PORTS = {"BIAS": "IBIAS", "OUT": "OUT", "VSS": "VSS", "VDD": "VDD"}


def lower_group():
    # nMOS 1:2 mirror from BIAS onto MID
    return current_mirror("lower", "nmos", {"gate": "BIAS", "drain": "BIAS"}, [{"gate": "BIAS", "drain": "MID"}],
                          "VSS", {"A": 2, "B": 4}, WIDTH, LENGTH, {})


def upper_group():
    # pMOS 1:4 mirror from MID onto OUT
    return current_mirror("upper", "pmos", {"gate": "MID", "drain": "MID"}, [{"gate": "MID", "drain": "OUT"}],
                          "VDD", {"A": 2, "B": 8}, WIDTH, LENGTH, {})


def arrangements():
    # Give each arrangement with lower placed first and with upper placed first
    lower, upper = lower_group(), upper_group()
    first = place(lower, 0, 0)
    origin = place(upper, 0, 0)
    shifted = place(upper, 1235, first.box.top - origin.box.bottom + GROUP_GAP + 85)
    return [
        ("stacked, lower first", stack([[lower], [upper]])),
        ("stacked, upper first", stack([[upper], [lower]])),
        ("in a row, lower first", stack([[lower, upper]])),
        ("in a row, upper first", stack([[upper, lower]])),
        ("off the track grid, lower first", [first, shifted]),
        ("off the track grid, upper first", [shifted, first]),
    ]


def inside(inner, outer):
    return (outer.left <= inner.left and inner.right <= outer.right
            and outer.bottom <= inner.bottom and inner.top <= outer.top)


def layer_rects(cell, layer):
    return [shape.rect for shape in cell.shapes if shape.layer == layer]


def test_shared_nets_get_one_trunk_each():
    print("assemble: one Metal5 trunk for each shared net, port and rail, labelled with the port name")
    width = rule("metal_width")
    for title, placements in arrangements():
        block, trunks, stubs = assemble("block", placements, PORTS)
        print(f"  {title}: trunks {sorted(trunks)}")
        assert sorted(trunks) == ["BIAS", "MID", "OUT", "VDD", "VSS"]
        assert sorted(layer_rects(block, "m5"), key=lambda rect: rect.left) == sorted(trunks.values(),
                                                                                     key=lambda rect: rect.left)
        assert len(stubs["MID"]) == 2

        # Check trunk widths, pitch, area and the channel right of every group
        lefts = sorted(trunk.left for trunk in trunks.values())
        assert all(second - first == TRUNK_PITCH for first, second in zip(lefts, lefts[1:]))
        for trunk in trunks.values():
            assert trunk.width == width
            assert trunk.width * trunk.height >= area_rule("metal_area")
            assert all(trunk.left > placement.box.right for placement in placements)

        # Check one port label on each port's trunk
        labels = {label.net: label for label in block.labels}
        assert sorted(labels) == sorted(PORTS.values())
        for net, port in PORTS.items():
            assert labels[port].layer == "m5"
            assert labels[port].rect == trunks[net]


def test_net_in_one_group_only_gets_no_trunk():
    print("assemble: OUT, in one group and no port, stays inside its group")
    ports = {net: port for net, port in PORTS.items() if net != "OUT"}
    block, trunks, stubs = assemble("block", stack([[lower_group()], [upper_group()]]), ports)
    assert "OUT" not in trunks and "OUT" not in stubs
    assert sorted(trunks) == ["BIAS", "MID", "VDD", "VSS"]


def test_stubs_of_different_nets_keep_their_space():
    print("assemble: stubs of different nets neither overlap nor come within Mn.b, in any order")
    space = rule("metal_space")
    routes = {}
    for title, placements in arrangements():
        _, _, stubs = assemble("block", placements, PORTS)
        routes[title] = stubs
        placed = [(net, rect) for net, rects in stubs.items() for rect in rects]
        tracks = {(rect.bottom + rect.top) // 2 for _, rect in placed}
        print(f"  {title}: {len(placed)} stubs on {len(tracks)} tracks")
        for index, (net, rect) in enumerate(placed):
            assert (rect.bottom + rect.top) // 2 % TRACK_PITCH == 0, (title, net)
            assert rect.width * rect.height >= area_rule("metal_area"), (title, net)
            for other, other_rect in placed[index + 1:]:
                if other != net:
                    assert not rect.grown(space).overlaps(other_rect), (title, net, other)

    # Check the order of a placement list changes nothing
    assert routes["off the track grid, lower first"] == routes["off the track grid, upper first"]


def test_stubs_of_different_nets_skip_a_track_where_they_can():
    print("assemble: in stacked groups, whose columns leave room, stubs of different nets keep a free track between")
    for title, placements in arrangements():
        if not title.startswith("stacked"):
            continue
        _, _, stubs = assemble("block", placements, PORTS)
        placed = [(net, rect) for net, rects in stubs.items() for rect in rects]
        neighbours = 0
        for index, (net, rect) in enumerate(placed):
            for other, other_rect in placed[index + 1:]:
                overlap = min(rect.right, other_rect.right) > max(rect.left, other_rect.left)
                if other != net and overlap and abs(rect.bottom - other_rect.bottom) == TRACK_PITCH:
                    neighbours += 1
        print(f"  {title}: {neighbours} pairs of different nets on neighbouring tracks")
        assert neighbours == 0, title


def test_every_stub_ends_on_its_column_and_its_trunk():
    print("assemble: each stub holds one via3 on its column or ring and one via4 on its trunk")
    pad_area = area_rule("metal_area")
    for title, placements in arrangements():
        block, trunks, stubs = assemble("block", placements, PORTS)
        via3 = layer_rects(block, "via3")
        via4 = layer_rects(block, "via4")
        assert len(via3) == len(via4) == sum(len(rects) for rects in stubs.values())

        for net, rects in stubs.items():
            # Count one stub per group holding the net
            holders = [placement for placement in placements if net in placement.nets()]
            assert len(rects) == len(holders), (title, net)
            for stub in rects:
                lower = [via for via in via3 if inside(via, stub)]
                upper = [via for via in via4 if inside(via, stub)]
                assert len(lower) == len(upper) == 1, (title, net)
                assert inside(upper[0], trunks[net]), (title, net)

                # Find the column or ring under the lower via
                columns = [placement.columns[net] for placement in holders if net in placement.columns]
                rings = [placement.ring_side for placement in holders if placement.rail == net]
                assert any(inside(lower[0], target) for target in columns + rings), (title, net)

        # Check each ring's via stack lands on the ring with pads that meet the area rule (Mn.d)
        for placement in placements:
            landed = [via for via in layer_rects(block, "via1") if inside(via, placement.ring_side)]
            assert len(landed) == 1, (title, placement.name)
            for layer in ("m2", "m3"):
                pads = [rect for rect in layer_rects(block, layer) if inside(landed[0], rect)]
                assert max(rect.width * rect.height for rect in pads) >= pad_area, (title, layer)


def test_port_missing_from_every_group_fails():
    print("assemble: a port net that no group holds is refused")
    ports = dict(PORTS, NOWHERE="NOWHERE")
    with pytest.raises(AssemblyError, match="NOWHERE") as caught:
        assemble("block", stack([[lower_group(), upper_group()]]), ports)
    print(f"  {caught.value}")


def test_overlapping_or_close_placements_fail():
    print("assemble: groups that overlap or come within 1.5 um are refused, 1.5 um apart is taken")
    lower, upper = lower_group(), upper_group()
    first = place(lower, 0, 0)
    origin = place(upper, 0, 0)
    with pytest.raises(AssemblyError, match="overlaps") as caught:
        assemble("block", [first, place(upper, 1000, 1000)], PORTS)
    print(f"  {caught.value}")

    # Place upper to the right of lower with the boxes' bottoms level, first too close, then at the gap
    x = first.box.right - origin.box.left + GROUP_GAP
    y = first.box.bottom - origin.box.bottom
    with pytest.raises(AssemblyError, match="within 1.5 um"):
        assemble("block", [first, place(upper, x - 5, y)], PORTS)
    assemble("block", [first, place(upper, x, y)], PORTS)


def test_stack_keeps_the_gap_in_rows_and_between_rows():
    print("stack: boxes sit GROUP_GAP apart along a row and between rows")
    placements = stack([[lower_group(), upper_group()], [lower_group()]])
    first, second, third = (placement.box for placement in placements)
    assert second.left - first.right == GROUP_GAP
    assert third.bottom - max(first.top, second.top) == GROUP_GAP
    assert first.left == third.left == 0 and first.bottom == second.bottom == 0


def test_group_without_ring_label_fails():
    print("place: a group drawn without a ring has no rail to join and is refused")
    devices = {"A": Finger("GA", "S", "X", WIDTH, LENGTH), "B": Finger("GB", "S", "Y", WIDTH, LENGTH)}
    bare = matched_group("bare", "nmos", ["DABD", "DBAD"], devices, {}, guard=False)
    with pytest.raises(AssemblyError, match="no ring label") as caught:
        place(bare, 0, 0)
    print(f"  {caught.value}")


def test_garbled_groups_fail():
    print("place and assemble: garbled groups, placements and ports are refused")
    assert issubclass(AssemblyError, ValueError)
    cell, rows, columns = lower_group()
    cases = [
        ((cell, rows, dict(columns, MID=(0, 0, 200, 720))), 0, "not a Rect"),
        ((cell, rows, dict(columns, MID=Rect(0, 0, 400, 720))), 0, "400 nm wide"),
        ((cell, rows, list(columns.values())), 0, "columns must map"),
        (cell, 0, "a group is"),
        (("lower", rows, columns), 0, "drawn Cell"),
        ((cell, rows, columns), 3, "off the 5 nm grid"),
    ]
    for group, x, expected in cases:
        with pytest.raises(AssemblyError, match=expected) as caught:
            place(group, x, 0)
        print(f"  {caught.value}")

    # Refuse ports given as a list and an empty block
    with pytest.raises(AssemblyError, match="ports must map"):
        assemble("block", [place(lower_group(), 0, 0)], ["VSS"])
    with pytest.raises(AssemblyError, match="no groups"):
        assemble("block", [], PORTS)


def test_stub_tracks_running_out_fails():
    print("assemble: three short columns of three nets over one track window are refused")
    cell, rows, columns = lower_group()
    short = columns["MID"]
    assert short.height * MAGIC_VIA_NM == area_rule("metal_area")
    crowded = dict(columns, EXTRA1=short.moved(TRACK_PITCH, 0), EXTRA2=short.moved(2 * TRACK_PITCH, 0))
    ports = dict(PORTS, MID="MID", EXTRA1="EXTRA1", EXTRA2="EXTRA2")
    ports.pop("OUT")
    ports.pop("VDD")
    with pytest.raises(AssemblyError, match="no free Metal4 track") as caught:
        assemble("block", [place((cell, rows, crowded), 0, 0)], ports)
    print(f"  {caught.value}")


def test_inner_net_gets_a_trunk_without_a_label():
    print("assemble: OUT as an inner net gets its trunk but no port label")
    ports = {net: port for net, port in PORTS.items() if net != "OUT"}
    block, trunks, _ = assemble("block", stack([[lower_group()], [upper_group()]]), ports, inner=["OUT"])
    assert "OUT" in trunks
    assert "OUT" not in {label.net for label in block.labels}


def test_trunk_order_is_kept():
    print("assemble: trunks stand left to right in the order given")
    order = ["VSS", "OUT", "MID", "BIAS", "VDD"]
    _, trunks, _ = assemble("block", stack([[lower_group()], [upper_group()]]), PORTS, order=order)
    assert sorted(trunks, key=lambda net: trunks[net].left) == order


@pytest.mark.parametrize("order", [["VSS", "OUT", "MID", "BIAS"], ["VSS", "OUT", "MID", "BIAS", "VDD", "EXTRA"]])
def test_trunk_order_that_misses_or_adds_a_trunk_fails(order):
    with pytest.raises(AssemblyError, match="trunk order"):
        assemble("block", stack([[lower_group()], [upper_group()]]), PORTS, order=order)
