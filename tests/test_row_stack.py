# Row stack tests

from pathlib import Path

import pytest

from cleat.checks.guard_rings import check
from cleat.magic import build
from cleat.netlist import read_devices
from cleat.primitives.mos_row import TRACK_PITCH, Finger, PatternError
from cleat.primitives.row_stack import COLUMN_START, REGION_GAP, Region, row_stack
from cleat.recipe import RecipeError, region
from cleat.technology import MAGIC_VIA_NM, MOS_LAYERS, VIAS, rule

CASES = Path(__file__).resolve().parent / "cases"
WIDTH = 1000
LENGTH = 130
ORDER = ["LP", None, "LN"]
PORTS = {"LP": "OUTP", "LN": "OUTN"}


def lower():
    # Cross-coupled nMOS, a device a row
    devices = {"A": Finger("LN", "VSS", "LP", WIDTH, LENGTH), "B": Finger("LP", "VSS", "LN", WIDTH, LENGTH)}
    return Region("lower", "nmos", ("AA", "BB"), devices)


def upper():
    # Cross-coupled pMOS of another size, a device a row
    devices = {"C": Finger("LN", "VDD", "LP", 2 * WIDTH, LENGTH), "E": Finger("LP", "VDD", "LN", 2 * WIDTH, LENGTH)}
    return Region("upper", "pmos", ("CCCC", "EEEE"), devices)


def flat(cell, layer):
    return [shape.rect for shape in cell.flat_shapes() if shape.layer == layer]


def column_x(net, order=ORDER):
    return COLUMN_START + order.index(net) * TRACK_PITCH


def test_each_shared_net_gets_one_column_with_a_via_on_each_track():
    print("row_stack: LP and LN get one Metal3 column each, with a via on each of their four tracks")
    block, columns = row_stack("stack", [lower(), upper()], ORDER, PORTS)
    assert sorted(columns) == ["LN", "LP"]
    assert sorted(flat(block, "m3"), key=lambda rect: rect.left) == [columns["LP"], columns["LN"]]
    for net, column in columns.items():
        centre = column_x(net)
        assert (column.left + column.right) // 2 == centre
        assert column.width == MAGIC_VIA_NM
        cuts = [rect for rect in flat(block, VIAS[("m2", "m3")]) if (rect.left + rect.right) // 2 == centre]
        print(f"  {net}: column at x = {centre / 1000} um, {len(cuts)} vias, from y = {column.bottom / 1000} to "
              f"{column.top / 1000} um")
        assert len(cuts) == 4
        assert all(column.bottom < cut.bottom and cut.top < column.top for cut in cuts)

    # Label the ports on their columns
    assert sorted((label.net, label.layer) for label in block.labels) == [("OUTN", "m3"), ("OUTP", "m3")]


@pytest.mark.parametrize("regions", [[lower(), upper()], [upper(), lower()]], ids=["lower first", "upper first"])
def test_columns_span_both_regions_in_either_order(regions):
    print(f"row_stack: with {regions[0].name} at the bottom, each column reaches the tracks of both regions")
    block, columns = row_stack("stack", regions, ORDER, PORTS)
    boxes = [instance.cell.bbox().moved(instance.x, instance.y) for instance in block.instances]
    assert len(boxes) == 2
    bottom, top = sorted(boxes, key=lambda box: box.bottom)
    print(f"  regions from y = {bottom.bottom / 1000} to {bottom.top / 1000} um and {top.bottom / 1000} to "
          f"{top.top / 1000} um")
    assert top.bottom - bottom.top == REGION_GAP
    for column in columns.values():
        assert bottom.bottom < column.bottom < bottom.top and top.bottom < column.top < top.top


@pytest.mark.parametrize("axis", [None, "LP", "LN"])
def test_rows_centre_on_the_axis(axis):
    expected = column_x(axis) if axis else (column_x("LP") + column_x("LN")) // 2
    print(f"row_stack: axis {axis}, every diffusion strip centred on x = {expected / 1000} um")
    block, _ = row_stack("stack", [lower(), upper()], ORDER, PORTS, axis=axis)
    strips = flat(block, MOS_LAYERS["nmos"]["diffusion"]) + flat(block, MOS_LAYERS["pmos"]["diffusion"])
    assert len(strips) == 4
    for strip in strips:
        assert abs((strip.left + strip.right) / 2 - expected) <= 5


def test_every_via_lands_on_metal2_reaching_past_it():
    print("row_stack: each column via sits on Metal2 that covers it with the end rule to spare on both sides")
    block, _ = row_stack("stack", [lower(), upper()], ["LP", None, None, None, None, None, None, None, "LN"], PORTS,
                         axis="LP")
    metal2 = flat(block, "m2")
    end = rule("metal_end_over_via")
    cuts = flat(block, VIAS[("m2", "m3")])
    assert len(cuts) == 8
    for cut in cuts:
        assert any(rect.left <= cut.left - end and cut.right + end <= rect.right and rect.bottom <= cut.bottom
                   and cut.top <= rect.top for rect in metal2), f"via at {cut} has no Metal2 under it"


def test_stack_draws_through_magic_with_closed_rings(tmp_path):
    print("row_stack: the stack draws through Magic, and every gate stands inside a ring of its kind")
    block, _ = row_stack("stack", [lower(), upper()], ORDER, PORTS)
    report = check(build(block, tmp_path))
    for problem in report.problems:
        print(f"  {problem}")
    print(f"  {'PASS' if report.passed else 'FAIL'}, {report.gates} gates")
    assert report.passed and report.gates == 12


def test_refusals():
    print("row_stack: a shared net without a column, a repeated or unused column, a port without a column, an "
          "axis off the columns, an empty end position and a repeated region name are refused")
    cases = [
        (["LP"], {}, None, "net LN is on 4 rows but has no column"),
        (["LN"], {}, None, "net LP is on 4 rows but has no column"),
        (["LP", "LN", "LP"], {}, None, "names a net twice"),
        (["LP", "LN", "TAIL"], {}, None, "column TAIL has no track"),
        (["LP", "LN"], {"OUT": "OUT"}, None, r"ports \['OUT'\] have no column"),
        (["LP", "LN"], {}, "TAIL", "the axis TAIL is not a column"),
        ([None, "LP", "LN"], {}, None, "starts or ends with an empty position"),
        (["LP", "LN", None], {}, None, "starts or ends with an empty position"),
    ]
    for order, ports, axis, message in cases:
        with pytest.raises(PatternError, match=message):
            row_stack("stack", [lower(), upper()], order, ports, axis=axis)
        print(f"  {order}, ports {ports}, axis {axis}: refused")

    # Refuse two regions of one name, whose cells would collide
    with pytest.raises(PatternError, match="repeat"):
        row_stack("stack", [lower(), lower()], ORDER, PORTS)
    print("  two regions named lower: refused")


def test_recipe_region_takes_each_device_at_its_own_size():
    print("recipe.region: a pair of 0.3 um and a tail of 0.13 um share one pMOS region, with the pair's dummies")
    devices = read_devices(CASES / "region.spice", "region")
    drawn = region("pair", devices, "pmos", {"A": "M1", "B": "M2", "T": "M3"}, ["DABBAD", "TT"], ["MD1", "MD2"])
    sizes = {letter: (finger.width, finger.length) for letter, finger in drawn.devices.items()}
    print(f"  {sizes}")
    assert sizes == {"A": (1000, 300), "B": (1000, 300), "T": (1000, 130)}
    block, columns = row_stack("pair", [drawn], ["OUTA", "TAIL", "OUTB"], {})
    assert sorted(columns) == ["OUTA", "OUTB", "TAIL"]


@pytest.mark.parametrize("letters, patterns, dummies, message", [
    ({"A": "M1", "B": "M2", "T": "M3"}, ["DABBAD", "T"], ["MD1", "MD2"], "draw 1 fingers of M3, the schematic 2"),
    ({"T": "M3", "A": "M1", "B": "M2"}, ["DABBAD", "T"], ["MD1", "MD2"], "draw 1 fingers of M3, the schematic 2"),
    ({"A": "M1", "B": "M2"}, ["DABBAD"], [], "the patterns draw dummy fingers"),
    ({"A": "M1", "B": "M2"}, ["DABBAD"], ["MD1"], "the patterns draw dummy fingers"),
    ({"A": "M1", "B": "M2"}, ["DABBAD"], ["MD1", "M3"], "M3 is no dummy"),
    ({"A": "M1", "N": "M4"}, ["AA", "N"], [], "M4 is nmos, the region pmos"),
    ({"A": "M1", "P": "M5"}, ["AA", "P"], [], "M5 has m=2"),
    ({"A": "M1", "P": "M6"}, ["AA", "P"], [], "M6 has its body on VSS"),
], ids=["short last", "short first", "no dummies", "one dummy", "not a dummy", "kind", "multiplier", "body"])
def test_recipe_region_refusals(letters, patterns, dummies, message):
    print(f"recipe.region: {letters} in {patterns} with dummies {dummies} is refused")
    devices = read_devices(CASES / "region.spice", "region")
    with pytest.raises(RecipeError, match=message):
        region("pair", devices, "pmos", letters, patterns, dummies)
