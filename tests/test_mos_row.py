# MOS row tests

import pytest

from cleat.geometry import GridError
from cleat.primitives.mos_row import DUMMY, Finger, PatternError, assign_diffusions, mos_row
from cleat.technology import MOS_LAYERS

WIDTH = 500
LENGTH = 130


def shared_source(width=WIDTH, length=LENGTH):
    # Two devices on one source S, with drains X and Y
    return {"A": Finger("GA", "S", "X", width, length), "B": Finger("GB", "S", "Y", width, length)}


def separate_sources():
    return {"A": Finger("GA", "S", "X", WIDTH, LENGTH), "B": Finger("GB", "T", "Y", WIDTH, LENGTH)}


def test_row_draws_one_gate_per_letter():
    print("mos_row: DABBAD draws one diffusion, six gates crossing it and seven contacts")
    row = mos_row("row", "nmos", "DABBAD", shared_source())
    shapes = list(row.cell.flat_shapes())
    diffusions = [shape.rect for shape in shapes if shape.layer == "ndiff"]
    assert diffusions == [row.diffusion]

    # Count gates over the diffusion and contacts in it
    gates = [shape.rect for shape in shapes if shape.layer == "poly" and shape.rect.overlaps(row.diffusion)]
    contacts = [shape.rect for shape in shapes if shape.layer == "ndc"]
    assert len(gates) == 6
    assert len(contacts) == 7
    assert all(gate.width == LENGTH for gate in gates)
    assert all(gate.bottom < row.diffusion.bottom and gate.top > row.diffusion.top for gate in gates)

    # Check gate nets and one Metal2 track per net
    assert row.gate_nets == ["VSS", "GA", "GB", "GB", "GA", "VSS"]
    assert sorted(row.tracks) == ["GA", "GB", "S", "VSS", "X", "Y"]


def test_pmos_row_uses_pmos_layers():
    print("mos_row: a pMOS row draws pdiff and pdc, its dummies on VDD")
    row = mos_row("row", "pmos", "DABBAD", shared_source())
    layers = {shape.layer for shape in row.cell.flat_shapes()}
    assert {"pdiff", "pdc"} <= layers
    assert not {"ndiff", "ndc"} & layers
    assert row.gate_nets[0] == row.gate_nets[-1] == MOS_LAYERS["pmos"]["off_rail"]


def test_dummy_at_row_end_takes_its_neighbours_net():
    print("mos_row: end dummies of DABBAD sit on their neighbour's net on both sides")
    nets = mos_row("row", "nmos", "DABBAD", shared_source()).diffusion_nets
    assert nets == ["X", "X", "S", "Y", "S", "X", "X"]
    assert nets[0] == nets[1]
    assert nets[-2] == nets[-1]

    # Stack two dummies at each end
    nets = mos_row("row", "nmos", "DDABBADD", shared_source()).diffusion_nets
    assert nets[:3] == ["X", "X", "X"]
    assert nets[-3:] == ["X", "X", "X"]


def test_dummy_between_fingers_on_a_shared_net_passes():
    print("mos_row: ADB with a shared source puts the dummy on S both sides")
    assert mos_row("row", "nmos", "ADB", shared_source()).diffusion_nets == ["X", "S", "S", "Y"]


def test_dummy_joining_two_nets_is_refused():
    print("mos_row: dummy joining two nets is refused and named")
    cases = [
        ("ABDA", shared_source(), "dummy at 2 would join Y to S/X of A"),
        ("ABDAB", shared_source(), "dummy at 2 would join Y to S/X of A"),
        ("ADB", separate_sources(), "dummy at 1 would join"),
    ]
    for pattern, devices, expected in cases:
        with pytest.raises(PatternError) as caught:
            mos_row("row", "nmos", pattern, devices)
        print(f"  {pattern}: {caught.value}")
        assert expected in str(caught.value)
        assert f"pattern {pattern}" in str(caught.value)


def test_fingers_that_cannot_share_diffusions_are_refused():
    print("mos_row: ABAB with a shared source can't share its diffusions")
    with pytest.raises(PatternError, match="pattern ABAB can't share its diffusions"):
        mos_row("row", "nmos", "ABAB", shared_source())


def test_either_start_of_the_first_finger_is_tried():
    print("mos_row: the walk succeeds from the first finger's drain or, failing that, its source")
    devices = shared_source()
    assert assign_diffusions("AB", devices, "VSS")[0] == ["X", "S", "Y"]
    assert assign_diffusions("AAB", devices, "VSS")[0] == ["S", "X", "S", "Y"]
    assert assign_diffusions("BA", devices, "VSS")[0] == ["Y", "S", "X"]
    assert assign_diffusions("BBA", devices, "VSS")[0] == ["S", "Y", "S", "X"]


def test_row_of_dummies_only_holds_no_device():
    print("mos_row: assign_diffusions refuses a pattern of dummies only")
    with pytest.raises(PatternError, match="holds no device"):
        assign_diffusions(DUMMY * 3, {}, "VSS")


def test_mos_row_of_dummies_only_says_it_holds_no_device():
    print("mos_row: a row of dummies only is refused as holding no device")
    with pytest.raises(PatternError, match="holds no device"):
        mos_row("row", "nmos", DUMMY * 3, shared_source())


def test_unknown_letter_is_refused():
    print("mos_row: a pattern letter with no device is refused")
    with pytest.raises(PatternError, match="names device C, which is not given"):
        mos_row("row", "nmos", "DACD", shared_source())


def test_mixed_finger_sizes_are_refused_in_either_order():
    print("mos_row: a row refuses two finger sizes whichever device is larger")
    wide, narrow = Finger("GA", "S", "X", 1000, LENGTH), Finger("GB", "S", "Y", WIDTH, LENGTH)
    for devices in ({"A": wide, "B": narrow}, {"A": narrow, "B": wide}):
        with pytest.raises(PatternError, match=r"mixes finger sizes \[\(500, 130\), \(1000, 130\)\]"):
            mos_row("row", "nmos", "AB", devices)

    # Refuse two lengths, longer first and shorter first
    long, short = Finger("GA", "S", "X", WIDTH, 150), Finger("GB", "S", "Y", WIDTH, LENGTH)
    for devices in ({"A": long, "B": short}, {"A": short, "B": long}):
        with pytest.raises(PatternError, match="mixes finger sizes"):
            mos_row("row", "nmos", "AB", devices)


def test_finger_width_below_the_contact_rule_fails():
    print("mos_row: a 0.2 um finger with a contact fails naming Act.a and Cnt.c")
    with pytest.raises(GridError) as caught:
        mos_row("row", "nmos", "AB", shared_source(width=200))
    message = str(caught.value)
    assert "0.2 um" in message
    assert "Act.a" in message and "Cnt.c" in message

    # Check the limit itself, Cnt.a plus two Cnt.c
    with pytest.raises(GridError, match="Cnt.c"):
        mos_row("row", "nmos", "AB", shared_source(width=295))
    assert mos_row("row", "nmos", "AB", shared_source(width=300)).diffusion.height == 300


def test_gate_length_below_the_rule_fails():
    print("mos_row: a 0.12 um gate fails naming Gat.a")
    with pytest.raises(GridError) as caught:
        mos_row("row", "nmos", "AB", shared_source(length=120))
    assert "Gat.a" in str(caught.value)
    assert "0.12 um" in str(caught.value)
    assert mos_row("row", "nmos", "AB", shared_source(length=130)).pattern == "AB"


def test_long_gates_on_even_steps_draw():
    print("mos_row: gate lengths of 0.31, 0.5 and 1 um draw")
    for length in (310, 500, 1000):
        row = mos_row("row", "nmos", "DABD", shared_source(length=length))
        gates = [shape.rect for shape in row.cell.flat_shapes()
                 if shape.layer == "poly" and shape.rect.overlaps(row.diffusion)]
        assert [gate.width for gate in gates] == [length] * 4


def test_long_gate_on_an_odd_step_draws():
    print("mos_row: a 0.305 um gate, on the grid, draws")
    row = mos_row("row", "nmos", "DABD", shared_source(length=305))
    assert row.pattern == "DABD"
