# Logic column tests

import pytest

from cleat.checks.guard_rings import check
from cleat.magic import build
from cleat.primitives.logic_column import Half, Stage, logic_column
from cleat.primitives.mos_row import PatternError

WIDTH = 1000
LENGTH = 130


def inverter(name, input_net, output_net, fingers=1):
    return Stage(name, Half(input_net, "VSS", output_net, fingers), Half(input_net, "VDD", output_net, 2 * fingers))


def transmission_gate(name, node, level):
    return Stage(name, Half("RST", level, node, 1), Half("RSTB", level, node, 2))


def test_inverter_nets_run_across():
    column = logic_column("column", [inverter("first", "A", "B"), inverter("second", "B", "C", 3)], WIDTH, LENGTH)
    tracks = column.tracks["first"]
    print(f"logic column: first stage tracks {sorted(tracks)}")

    # Input and output span both rings, the rails end on them
    assert set(tracks) == {"A", "B"}
    nmos_outer, pmos_outer = column.rings["nmos"][1], column.rings["pmos"][1]
    for net in ("A", "B"):
        assert tracks[net].left < nmos_outer.right and tracks[net].right > pmos_outer.left
    assert set(column.tracks["second"]) == {"B", "C"}


def test_transmission_gate_keeps_its_gates_apart():
    column = logic_column("column", [transmission_gate("gate", "TOP", "VCMO")], WIDTH, LENGTH)
    tracks = column.tracks["gate"]
    nmos_inner, pmos_inner = column.rings["nmos"][0], column.rings["pmos"][0]
    print(f"logic column: gate tracks {sorted(tracks)}")

    # The two gates stay inside their own rings, the switched nets cross
    assert tracks["RST"].right <= nmos_inner.right
    assert tracks["RSTB"].left >= pmos_inner.left
    assert tracks["TOP"].left < nmos_inner.right and tracks["TOP"].right > pmos_inner.left


def test_mirrored_column_puts_the_nmos_rows_right():
    column = logic_column("column", [inverter("first", "A", "B")], WIDTH, LENGTH, nmos_side="right")
    assert column.rings["pmos"][1].right < column.rings["nmos"][1].left


def test_unknown_side_fails():
    with pytest.raises(PatternError):
        logic_column("column", [inverter("first", "A", "B")], WIDTH, LENGTH, nmos_side="top")


def test_every_gate_sits_in_its_ring(tmp_path):
    stages = [transmission_gate("gate", "TOP", "VCMO"), inverter("first", "A", "B", 4), inverter("second", "B", "C")]
    column = logic_column("logic_column_test", stages, WIDTH, LENGTH)
    report = check(build(column.cell, tmp_path))
    print(f"logic column: {report.gates} gates, problems {report.problems}")
    assert report.passed and report.gates == 1 + 2 + 4 + 8 + 1 + 2
