# Guard-ring check tests

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from cleat.checks.guard_rings import check

REPOSITORY = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Ring hole and width around a transistor drawn at the origin, in um
HOLE = (-0.6, -0.78, 1.6, 1.78)
RING_WIDTH = 0.3
CONTACT_SIZE = 0.16
CONTACT_PITCH = 0.36


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("TOP")


def draw_box(cell, layer, left, bottom, right, top):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def shifted(box, dx):
    left, bottom, right, top = box
    return (left + dx, bottom, right + dx, top)


def grown(box, margin):
    left, bottom, right, top = box
    return (left - margin, bottom - margin, right + margin, top + margin)


def draw_transistor(cell, dx, kind):
    # Draw a 0.13 x 1 um gate with contacted source and drain
    draw_box(cell, ACTIV, dx, 0, dx + 1.0, 1.0)
    draw_box(cell, GATPOLY, dx + 0.435, -0.18, dx + 0.565, 1.18)
    draw_box(cell, PSD if kind == "pMOS" else NSD, dx - 0.1, -0.1, dx + 1.1, 1.1)
    for x in (dx + 0.1, dx + 0.74):
        draw_box(cell, CONT, x, 0.42, x + CONTACT_SIZE, 0.42 + CONTACT_SIZE)
        draw_box(cell, METAL1, x - 0.05, 0.1, x + CONTACT_SIZE + 0.05, 0.9)


def ring_sides(hole, width, gap=False):
    left, bottom, right, top = hole
    sides = {
        "bottom": [(left - width, bottom - width, right + width, bottom)],
        "top": [(left - width, top, right + width, top + width)],
        "left": [(left - width, bottom, left, top)],
        "right": [(right, bottom, right + width, top)],
    }

    # Cut a 0.3 um gap into the right side
    if gap:
        middle = (bottom + top) / 2
        sides["right"] = [(right, bottom, right + width, middle - 0.15), (right, middle + 0.15, right + width, top)]
    return sides


def draw_ring(cell, layer, hole, width, gap=False):
    for boxes in ring_sides(hole, width, gap).values():
        for box in boxes:
            draw_box(cell, layer, *box)


def draw_contacts(cell, hole, sides=("left", "bottom", "right", "top")):
    # Step contacts along the centre line of each chosen side
    left, bottom, right, top = hole
    half = CONTACT_SIZE / 2
    for side in sides:
        if side in ("left", "right"):
            x = left - RING_WIDTH / 2 if side == "left" else right + RING_WIDTH / 2
            y = bottom + 0.1
            while y + CONTACT_SIZE <= top - 0.1:
                draw_box(cell, CONT, x - half, y, x + half, y + CONTACT_SIZE)
                y += CONTACT_PITCH
        else:
            y = bottom - RING_WIDTH / 2 if side == "bottom" else top + RING_WIDTH / 2
            x = left + 0.1
            while x + CONTACT_SIZE <= right - 0.1:
                draw_box(cell, CONT, x, y - half, x + CONTACT_SIZE, y + half)
                x += CONTACT_PITCH


def draw_tie_ring(cell, tie, hole=HOLE, gap=False, metal1=True, contact_sides=("left", "bottom", "right", "top")):
    # Draw the tie Activ with its implant, strap and contacts
    draw_ring(cell, ACTIV, hole, RING_WIDTH, gap)
    draw_ring(cell, PSD if tie == "ptap" else NSD, grown(hole, -0.05), RING_WIDTH + 0.1, gap)
    if metal1:
        draw_ring(cell, METAL1, hole, RING_WIDTH, gap)
    draw_contacts(cell, hole, contact_sides)


def write(layout, path):
    layout.write(str(path))
    return path


def run_check(path, cell=None):
    report = check(path, cell)
    verdict = "PASS" if report.passed else "FAIL"
    print(f"guard rings: {Path(path).name}: {verdict}, {report.gates} gates")
    for problem in report.problems:
        print(f"  {problem}")
    return report


def test_ptap_ring_around_nmos_passes(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap")
    report = run_check(write(layout, tmp_path / "nmos.gds"))
    assert report.passed
    assert report.gates == 1
    assert report.problems == []


def test_ntap_ring_in_nwell_around_pmos_passes(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "pMOS")
    draw_tie_ring(top, "ntap")
    draw_box(top, NWELL, *grown(HOLE, RING_WIDTH + 0.4))
    report = run_check(write(layout, tmp_path / "pmos.gds"))
    assert report.passed
    assert report.gates == 1


def test_ring_in_subcell_is_flattened(tmp_path):
    layout, top = new_layout()
    ring_cell = layout.create_cell("RING")
    draw_tie_ring(ring_cell, "ptap")
    top.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans(db.DVector(0, 0))))
    draw_transistor(top, 0, "nMOS")
    report = run_check(write(layout, tmp_path / "hierarchy.gds"))
    assert report.passed
    assert report.gates == 1


def test_ring_with_gap_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap", gap=True)
    report = run_check(write(layout, tmp_path / "gap.gds"))
    assert not report.passed
    assert len(report.problems) == 1
    assert "nMOS" in report.problems[0]
    assert "no ring" in report.problems[0]


def test_no_ring_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    report = run_check(write(layout, tmp_path / "bare.gds"))
    assert not report.passed
    assert report.gates == 1
    assert "no ring" in report.problems[0]


def test_ntap_ring_around_nmos_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ntap")

    # Draw an NWell ring under the tie only, leaving the nMOS on substrate
    draw_ring(top, NWELL, grown(HOLE, -0.31), RING_WIDTH + 0.62)
    report = run_check(write(layout, tmp_path / "ntap_nmos.gds"))
    assert not report.passed
    assert "nMOS" in report.problems[0]
    assert "ring of wrong tie" in report.problems[0]


def test_ptap_ring_around_pmos_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "pMOS")
    draw_box(top, NWELL, -0.31, -0.31, 1.31, 1.31)
    draw_tie_ring(top, "ptap")
    report = run_check(write(layout, tmp_path / "ptap_pmos.gds"))
    assert not report.passed
    assert "pMOS" in report.problems[0]
    assert "ring of wrong tie" in report.problems[0]


def test_ring_without_metal1_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap", metal1=False)
    report = run_check(write(layout, tmp_path / "no_metal1.gds"))
    assert not report.passed
    assert "not strapped" in report.problems[0]


def test_ring_without_contacts_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap", contact_sides=())
    report = run_check(write(layout, tmp_path / "no_contacts.gds"))
    assert not report.passed
    assert "not contacted" in report.problems[0]


def test_ring_with_one_side_uncontacted_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap", contact_sides=("left", "bottom", "right"))
    report = run_check(write(layout, tmp_path / "three_sides.gds"))
    assert not report.passed
    assert "not contacted on its top side" in report.problems[0]


def draw_enclosed_and_bare(top, enclosed_first):
    # Draw one gate in a ring and one 5 um to the right without
    steps = [lambda: (draw_transistor(top, 0, "nMOS"), draw_tie_ring(top, "ptap")),
             lambda: draw_transistor(top, 5, "nMOS")]
    for step in steps if enclosed_first else reversed(steps):
        step()


def test_one_gate_outside_fails_enclosed_drawn_first(tmp_path):
    layout, top = new_layout()
    draw_enclosed_and_bare(top, enclosed_first=True)
    report = run_check(write(layout, tmp_path / "two_gates_a.gds"))
    assert not report.passed
    assert report.gates == 2
    assert report.problems == ["nMOS gate at (5.500, 0.500) um: no ring"]


def test_one_gate_outside_fails_bare_drawn_first(tmp_path):
    layout, top = new_layout()
    draw_enclosed_and_bare(top, enclosed_first=False)
    report = run_check(write(layout, tmp_path / "two_gates_b.gds"))
    assert not report.passed
    assert report.gates == 2
    assert report.problems == ["nMOS gate at (5.500, 0.500) um: no ring"]


def test_missing_file_fails(tmp_path):
    report = run_check(tmp_path / "absent.gds")
    assert not report.passed
    assert "no such file" in report.problems[0]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    report = run_check(path)
    assert not report.passed
    assert "not a GDS file" in report.problems[0]


def test_truncated_gds_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap")
    whole = write(layout, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    report = run_check(path)
    assert not report.passed
    assert "cannot be read" in report.problems[0]


def test_layout_without_gate_fails(tmp_path):
    layout, top = new_layout()
    draw_tie_ring(top, "ptap")
    report = run_check(write(layout, tmp_path / "empty.gds"))
    assert not report.passed
    assert report.gates == 0
    assert "no MOS gate" in report.problems[0]


def test_unknown_cell_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap")
    report = run_check(write(layout, tmp_path / "named.gds"), "ABSENT")
    assert not report.passed
    assert "no cell named ABSENT" in report.problems[0]


def test_two_top_cells_without_name_fails(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap")
    other = layout.create_cell("OTHER")
    draw_transistor(other, 0, "nMOS")
    path = write(layout, tmp_path / "two_tops.gds")
    report = run_check(path)
    assert not report.passed
    assert "2 top cells" in report.problems[0]

    # Name the cell to check instead
    assert run_check(path, "TOP").passed


def run_command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    result = subprocess.run(
        [sys.executable, "-m", "cleat.checks.guard_rings", *map(str, arguments)],
        capture_output=True, text=True, env=environment, cwd=REPOSITORY,
    )
    print(result.stdout, end="")
    return result


def test_command_line_exit_codes(tmp_path):
    layout, top = new_layout()
    draw_transistor(top, 0, "nMOS")
    draw_tie_ring(top, "ptap")
    good = write(layout, tmp_path / "good.gds")

    # Check a pass
    result = run_command(good)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == f"guard rings: reading {good}"
    assert lines[-1] == "guard rings: PASS (1 gates enclosed)"

    # Check a fail
    result = run_command(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "guard rings: FAIL" in result.stdout
    assert "no such file" in result.stdout

    # Check the usage error
    result = run_command()
    assert result.returncode == 2
    assert "usage" in result.stderr
