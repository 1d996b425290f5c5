# switch_ron bench cross-check

import re
import tomllib
from pathlib import Path

import pytest

from bench_output import (BenchError, check_ports, figure, make_decks, read_figures, run_ngspice, spice_number,
                          split_deck, subcircuit_ports)

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "switch_ron"
DESIGN = REPOSITORY / "signoff" / "residue_amp.design.toml"
BENCH = "switch_ron"

# Cells of the bench and their instances
CELLS = {"sampling_switch": ["xsampling"], "reference_switch": ["xhigh", "xlow"]}

# Bench supply, as signoff sets it at the tt corner
VDD = 1.08

# Levels, as the bench schematic sets them
# The input switch spans VDD / 2 plus or minus 0.25 V and names every 0.05 V. Each reference switch names its
# level and 20 mV either side.
SAMPLING_SPAN_V = 0.25
SAMPLING_NAMED_V = [-0.25 + 0.05 * step for step in range(11)]
REFERENCE_SIDES = ["high", "low"]
REFERENCE_POINTS = ["minus_20mv", "level", "plus_20mv"]

# Limits
# The project's requirements, from the architecture's Top cell / Switches: the input switch at most 25 kOhm over
# its range and each reference switch at most 2 kOhm at its level. Once the rows below stand in the design file,
# their max takes over.
REQUIREMENTS = {
    "input_switch_ron": ("sampling_ron_max_ohm", "sampling_switch", 25e3),
    "reference_switch_ron": ("reference_ron_max_ohm", "reference_switch", 2e3),
}

# Resistor stand-ins, as their parameter lines hold them
# low_end and high_end are the input switch at VDD / 2 - 0.25 V and VDD / 2 + 0.25 V, linear between. low_level
# and high_level are the reference switch below and above VDD / 2.
PLANTED = {
    "input_inside_low_end_reference_past_high": {"low_end": 24.9e3, "high_end": 20e3, "low_level": 1.9e3,
                                                 "high_level": 2.01e3},
    "input_inside_high_end_reference_past_low": {"low_end": 20e3, "high_end": 24.9e3, "low_level": 2.01e3,
                                                 "high_level": 1.9e3},
    "input_past_low_end_reference_inside_low": {"low_end": 25.1e3, "high_end": 20e3, "low_level": 1.99e3,
                                                "high_level": 1.9e3},
    "input_past_high_end_reference_inside_high": {"low_end": 20e3, "high_end": 25.1e3, "low_level": 1.9e3,
                                                  "high_level": 1.99e3},
}
CURRENT_DEPENDENT = {"base": 20e3, "knee": 20e-3, "resistance": 1.5e3}

# Agreement with the hand values
RESISTANCE_TOLERANCE = 0.005
LEVEL_TOLERANCE_V = 1e-6

# Longest make or ngspice run, in seconds
TIMEOUT = 60


# Deck
@pytest.fixture(scope="module")
def deck():
    # Rebuild the deck when its schematic is newer
    path = make_decks([BENCH], TIMEOUT, BENCH)[BENCH]
    text = path.read_text()
    assert re.search(r"(?m)^\.control\b", text), f"{BENCH}.spice has no control section"

    # Drop the deck's own switch cells
    # split_deck takes the title line off with the cell, so put one back before the next pass.
    body, ports = text, {}
    for cell, instances in CELLS.items():
        body, subcircuit = split_deck(body, cell, path)
        body = f"* {BENCH}\n{body}"
        for instance in instances:
            assert re.search(rf"(?im)^{instance}\s.*\s{cell}\s*$", body), f"{BENCH}.spice has no {instance} of {cell}"
        ports[cell] = subcircuit_ports(subcircuit, cell, f"{BENCH}.spice")
        print(f"{BENCH}: {BENCH}.spice without its {cell}, whose ports are {' '.join(ports[cell])}")
    return body, ports


def planted(path):
    """{name: value} of every + params: line of a stand-in."""
    values = {}
    for line in re.findall(r"(?im)^\+\s*params:(.*)$", path.read_text()):
        values |= {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}
    return values


def run(deck, case, folder):
    """What the bench printed on the stand-in tests/cases/switch_ron/CASE.spice."""
    body, ports = deck
    stand_in = CASES / f"{case}.spice"
    for cell in CELLS:
        check_ports(subcircuit_ports(stand_in.read_text(), cell, stand_in.name), ports[cell], cell, stand_in.name)

    # Write the run folder
    # Give ngspice a .spiceinit in the run folder, so that a personal one can't change how it reads the deck.
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {BENCH} cross-check, {case}", f".param vdd={VDD}", f'.include "{stand_in}"', body]
    (folder / "deck.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"{BENCH}: {case}", flush=True)
    return run_ngspice(folder, TIMEOUT)


# Hand values
def sampling_resistance(values, offset):
    """The input switch's stand-in at A = VDD / 2 + offset."""
    share = (offset + SAMPLING_SPAN_V) / (2 * SAMPLING_SPAN_V)
    return values["low_end"] + (values["high_end"] - values["low_end"]) * share


def planted_worst(values, row):
    """(largest planted resistance of a row's switch, whether it lies on the high side)."""
    if row == "input_switch_ron":
        return max(values["low_end"], values["high_end"]), values["high_end"] > values["low_end"]
    return max(values["low_level"], values["high_level"]), values["high_level"] > values["low_level"]


def level_name(offset):
    if abs(offset) < 1e-9:
        return "sampling_ron_mid_ohm"
    side = "plus" if offset > 0 else "minus"
    return f"sampling_ron_mid_{side}_{abs(offset):.2f}".replace(".", "p") + "_ohm"


def limit(row):
    """(figure, limit) of a row: its max in the design file once it stands there, else the requirement."""
    name, cell, requirement = REQUIREMENTS[row]
    rows = [entry for entry in tomllib.loads(DESIGN.read_text()).get("spec", []) if entry.get("name") == row]
    if not rows:
        print(f"  {row} is not in {DESIGN.name} yet, so the requirement of {requirement:g} Ohm judges")
        return name, requirement
    assert rows[0].get("figure") == f"{BENCH}.{name}", f"row {row} reads {rows[0].get('figure')}, not {BENCH}.{name}"
    assert rows[0].get("cell") == cell, f"row {row} holds {rows[0].get('cell')}, not {cell}"
    assert rows[0].get("max") is not None, f"row {row} has no max"
    return name, rows[0]["max"]


# Outputs of the stand-ins, each run once
@pytest.fixture(scope="module")
def outputs(deck, tmp_path_factory):
    found = {}

    def output(case):
        if case not in found:
            found[case] = run(deck, case, tmp_path_factory.mktemp(case))
        return found[case]
    return output


# On-resistance
@pytest.mark.parametrize("case", PLANTED)
def test_resistance_reads_back(outputs, case):
    values = PLANTED[case]
    print(f"{BENCH}: {case}, holding {values}")

    # Check that the stand-in holds the resistances of the hand values
    held = planted(CASES / f"{case}.spice")
    assert held == pytest.approx(values), f"{case}.spice holds {held}, not {values}"
    figures = read_figures(outputs(case))

    # Compare every named level of the input switch
    for offset in SAMPLING_NAMED_V:
        name, hand = level_name(offset), sampling_resistance(values, offset)
        measured = figure(figures, name, case)
        print(f"  {name} {measured:.5g} against {hand:.5g} by hand")
        assert abs(measured / hand - 1) < RESISTANCE_TOLERANCE, f"{case}: {name} {measured:.5g} against {hand:.5g}"

    # Compare the input switch's worst and where it lies
    worst_offset = -SAMPLING_SPAN_V if values["low_end"] > values["high_end"] else SAMPLING_SPAN_V
    measured, hand = figure(figures, "sampling_ron_max_ohm", case), sampling_resistance(values, worst_offset)
    print(f"  sampling_ron_max_ohm {measured:.5g} against {hand:.5g} by hand")
    assert abs(measured / hand - 1) < RESISTANCE_TOLERANCE, f"{case}: sampling_ron_max_ohm {measured:.5g}"
    offset = figure(figures, "sampling_ron_max_offset_v", case)
    print(f"  sampling_ron_max_offset_v {offset:+.3f} against {worst_offset:+.3f} by hand")
    assert abs(offset - worst_offset) < LEVEL_TOLERANCE_V, f"{case}: the worst lies at {offset:+.3f} V"

    # Compare the reference switches at and around their levels
    for side in REFERENCE_SIDES:
        hand = values[f"{side}_level"]
        for point in REFERENCE_POINTS:
            name = f"reference_{side}_ron_{point}_ohm"
            measured = figure(figures, name, case)
            print(f"  {name} {measured:.5g} against {hand:.5g} by hand")
            assert abs(measured / hand - 1) < RESISTANCE_TOLERANCE, f"{case}: {name} {measured:.5g}"
        name = f"reference_{side}_ron_ohm"
        measured = figure(figures, name, case)
        print(f"  {name} {measured:.5g} against {hand:.5g} by hand")
        assert abs(measured / hand - 1) < RESISTANCE_TOLERANCE, f"{case}: {name} {measured:.5g}"

    # Compare the worst reference switch
    hand = max(values["high_level"], values["low_level"])
    measured = figure(figures, "reference_ron_max_ohm", case)
    print(f"  reference_ron_max_ohm {measured:.5g} against {hand:.5g} by hand")
    assert abs(measured / hand - 1) < RESISTANCE_TOLERANCE, f"{case}: reference_ron_max_ohm {measured:.5g}"
    assert figure(figures, "ron_half_current_change", case) < 1e-6, f"{case}: a resistor depends on its current"


@pytest.mark.parametrize("case", PLANTED)
def test_limits_judge_the_worst(outputs, case):
    values = PLANTED[case]
    figures = read_figures(outputs(case))
    print(f"{BENCH}: {case}")

    # Judge each row as signoff does, and as the planted worst says
    for row in REQUIREMENTS:
        name, maximum = limit(row)
        worst, _ = planted_worst(values, row)
        measured = figure(figures, name, case)
        meets, planted_meets = measured <= maximum, worst <= maximum
        print(f"  {row}: {name} {measured:.5g} against at most {maximum:g}, {'met' if meets else 'failed'}, "
              f"planted {worst:g}")
        assert meets == planted_meets, f"{case}: {row} is {'met' if meets else 'failed'} with {measured:.5g}"


def test_cases_cover_both_verdicts_and_sides():
    print(f"{BENCH}: every row must be met and failed, with its worst on either side, each near its limit")
    for row, (_, _, requirement) in REQUIREMENTS.items():
        seen = set()
        for case, values in PLANTED.items():
            worst, high_side = planted_worst(values, row)
            assert abs(worst / requirement - 1) <= 0.01, f"{case}: {row} planted {worst:g}, not near {requirement:g}"
            seen.add((worst <= requirement, high_side))
        print(f"  {row}: {len(seen)} of 4 combinations of verdict and side")
        assert len(seen) == 4, f"the stand-ins miss a combination of verdict and side for {row}"


def test_current_dependent_resistance_voids_the_run(deck, tmp_path):
    print(f"{BENCH}: current_dependent, whose input switch moves by about 2 % as the current halves, must give none")
    held = planted(CASES / "current_dependent.spice")
    assert held == pytest.approx(CURRENT_DEPENDENT), f"current_dependent.spice holds {held}"
    with pytest.raises(BenchError, match="halving the test current") as caught:
        run(deck, "current_dependent", tmp_path)
    print(f"  {caught.value}")

    # Check that no figure line names a resistance
    log = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?im)^\s*\w*_ohm\s*=", log), "the voided run still printed a resistance"


# Rows
def test_rows_name_printed_figures(outputs):
    figures = read_figures(outputs(next(iter(PLANTED))))
    design = tomllib.loads(DESIGN.read_text())

    # Check the bench, once it stands in the design file
    benches = {entry["name"]: entry for entry in design.get("bench", [])}
    if BENCH in benches:
        assert benches[BENCH].get("deck") == f"build/bench/{BENCH}.spice", f"bench {BENCH} reads another deck"
    else:
        print(f"  {DESIGN.name} has no [[bench]] {BENCH} yet")

    # Check that every row's figure is printed
    for row in REQUIREMENTS:
        name, maximum = limit(row)
        print(f"{BENCH}: row {row} reads {name}, at most {maximum:g} Ohm")
        figure(figures, name, f"{BENCH} on its stand-in")
        rows = [entry for entry in design.get("spec", []) if entry.get("name") == row]
        if rows:
            assert rows[0].get("about"), f"row {row} has no about"


# Broken output
@pytest.mark.parametrize("name", ["sampling_ron_max_ohm", "reference_ron_max_ohm"])
def test_missing_figure_line_fails(outputs, name):
    print(f"{BENCH}: the output without its {name} line must fail")
    output = outputs(next(iter(PLANTED)))
    text = "\n".join(line for line in output.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match=f"printed no {name}") as caught:
        figure(read_figures(text), name, "the edited output")
    print(f"  {caught.value}")


@pytest.mark.parametrize("name", ["sampling_ron_max_ohm", "reference_ron_max_ohm"])
def test_garbled_figure_line_fails(outputs, name):
    print(f"{BENCH}: the output with its {name} line garbled must fail")
    output = outputs(next(iter(PLANTED)))
    text, count = re.subn(rf"(?m)^({name}\s*=\s*)(\S+)", r"\g<1>2.49e+04Ohm", output)
    assert count == 1, f"the output has no single {name} line to garble"
    with pytest.raises(BenchError, match=name) as caught:
        read_figures(text)
    print(f"  {caught.value}")

    # Check other lines that look like figures and are not
    for line in (f"{name} = nan", f"{name} =", f"{name} = 2.49e+04, 1.99e+03", f"{name} = 2.49e+04 Ohm"):
        with pytest.raises(BenchError, match=name):
            read_figures(line)
        print(f"  refused {line!r}")
