# mdac_caps bench cross-check

import tomllib
from pathlib import Path

import pytest

from bench_output import BenchError, figure, read_figures, run_ngspice

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "mdac_caps"
DECK = REPOSITORY / "benches" / "mdac_caps.sp"
DESIGN = REPOSITORY / "signoff" / "residue_amp.design.toml"

# Bench supply, as signoff sets it at tt
VDD = 1.08

# Stand-ins as (hand value of ratio_diff_error, hand value of ratio_p)
# A unit of 60 + d fF on side P gives a differential ratio of (480 + d) / 120 against 4, and a coupling of c
# from a P plate onto VXN takes c off the sum.
CASES_BY_NAME = {
    "ideal": (0.0, 4.0),
    "large_unit_inside": (0.06 / 480, 240.06 / 60),
    "large_unit_past": (0.102 / 480, 240.102 / 60),
    "cross_coupling": (0.1 / 480, 4.0),
}

# Agreement with the hand values
RELATIVE_TOLERANCE = 1e-6
UNIT_TOLERANCE_F = 1e-19

# Longest ngspice run, in seconds
TIMEOUT = 30




def ratio_limit():
    # Take the row's limit from the design file, so that the test follows it
    rows = tomllib.loads(DESIGN.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "mdac_ratio")


def simulate(case, folder):
    # Stand-in, the bench's body and the supply parameter, in a folder of its own
    body = DECK.read_text().split("\n", 1)[1]
    deck = f"* mdac_caps on {case}\n.param vdd={VDD}\n.include {CASES / (case + '.spice')}\n{body}"
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"mdac_caps: running {case}", flush=True)
    return run_ngspice(folder, TIMEOUT)


@pytest.mark.parametrize("case", sorted(CASES_BY_NAME))
def test_stand_in_ratio(case, tmp_path):
    figures = read_figures(simulate(case, tmp_path))
    error, ratio_p = CASES_BY_NAME[case]
    measured = figure(figures, "ratio_diff_error", "mdac_caps")
    print(f"mdac_caps: {case} ratio_diff_error {measured:.6g}, hand {error:.6g}")
    assert measured == pytest.approx(error, rel=RELATIVE_TOLERANCE, abs=1e-12)
    assert figure(figures, "ratio_p", "mdac_caps") == pytest.approx(ratio_p, rel=RELATIVE_TOLERANCE)
    assert figure(figures, "unit_n1_f", "mdac_caps") == pytest.approx(60e-15, abs=UNIT_TOLERANCE_F)


def test_planted_units_straddle_the_limit(tmp_path):
    # One unit just inside the row and one just past it
    limit = ratio_limit()
    inside = figure(read_figures(simulate("large_unit_inside", tmp_path)), "ratio_diff_error", "mdac_caps")
    past = figure(read_figures(simulate("large_unit_past", tmp_path)), "ratio_diff_error", "mdac_caps")
    print(f"mdac_caps: limit {limit}, inside {inside:.4g}, past {past:.4g}")
    assert inside < limit < past


def test_coupling_across_the_sides_counts(tmp_path):
    # The single-ended ratios miss a plate's charge onto the other side, the differential one sees it
    figures = read_figures(simulate("cross_coupling", tmp_path))
    assert figure(figures, "ratio_error", "mdac_caps") == pytest.approx(0.0, abs=1e-9)
    assert figure(figures, "ratio_diff_error", "mdac_caps") > ratio_limit()


def test_missing_figure_line_fails(tmp_path):
    text = simulate("ideal", tmp_path)
    kept = "\n".join(line for line in text.splitlines() if not line.strip().startswith("ratio_diff_error"))
    with pytest.raises(BenchError, match="printed no ratio_diff_error"):
        figure(read_figures(kept), "ratio_diff_error", "mdac_caps")


def test_garbled_figure_line_fails():
    with pytest.raises(BenchError, match="can't read"):
        read_figures("ratio_diff_error = 1.2e-4x\n")
