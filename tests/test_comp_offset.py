# comp_offset bench on stand-ins

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_output import (BenchError, check_ports, check_tied, figure, make_decks, read_figures, run_ngspice,
                          split_deck, subcircuit_ports)

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "comp_offset"
BENCH = "comp_offset"

# Bench supply, as signoff sets it at the tt corner
VDD = 1.08

# Planted stand-ins as (offset, hysteresis), in volts
# The hysteresis stand-in trips 0.5 mV above its centre after a low decision and 0.5 mV below it after a high one.
PLANTED = {
    "ideal": (0.0, 0.0),
    "offset_plus": (2e-3, 0.0),
    "offset_minus": (-2e-3, 0.0),
    "hysteresis": (0.7e-3, 1e-3),
    "offset_near_range": (15.5e-3, 0.0),
}

# Stand-ins undecided within a window of their trip points that spans less than the band, as (trip point, window)
BANDED = {"band_inside": (2.3e-3, 0.1e-3), "band_near": (2.3e-3, 0.45e-3)}

# Stand-ins undecided within 0.15 mV of their trip points, and how near the offset must read, in volts
UNDECIDED = {"undecided_minus": -4.4e-3, "undecided_plus": 4.4e-3}
UNDECIDED_TOLERANCE_V = 0.2e-3

# Stand-ins that must void the run, with the words of the bench's error line
VOIDED = {
    "never_decides": "did not take a forced state",
    "slow": "undecided over more than",
    "band_outside": "undecided over more than",
    "band_past": "undecided over more than",
    "undecided_wide": "undecided over more than",
    "offset_outside": "outside the search range",
    "offset_past_range": "outside the search range",
    "broken_transient": "transient stopped at",
}

# Search settings, as benches/comp_offset.sch sets them: the widest final interval of a search without undecided
# probes, and the widest span of undecided probes
RESOLUTION_V = 62.5e-6
BAND_V = 1e-3
SETTINGS = ("let resolution = 62.5u", "let band = 1m")

# Order of the searches, as the line of benches/comp_offset.sch that forces the first decision low
FIRST_LOW = "let first = -1"
FIRST_HIGH = "let first = 1"

# Decision limit, as the line of benches/comp_offset.sch that sets it, and a lower one for a copy of the deck
MOST = "let most = 60"
FEW = "let most = 10"

# Net that every bench ties the comparator's EN to, so that the first-stage tail stays on
ENABLE_NET = "VDD"

# Bench log lines
DECISION = re.compile(r"(?m)^comp_offset: decision (\d+) for search (-?\d+) at (\S+) V is (-?\d+)$")

# Longest make or ngspice run, in seconds
TIMEOUT = 30

# SPICE scale factors that the stand-ins use
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6}


@dataclass(frozen=True)
class Deck:
    body: str
    ports: list


# Decks
@pytest.fixture(scope="module")
def deck():
    # Rebuild the deck when its schematic is newer
    path = make_decks([BENCH], TIMEOUT, BENCH)[BENCH]

    # Drop the deck's own comparator
    body, cell = split_deck(path.read_text(), "comparator", path)
    ports = subcircuit_ports(cell, "comparator", f"{BENCH}.spice")
    assert re.search(r"(?im)^xdut\s.*\scomparator\s*$", body), f"{BENCH}.spice has no xdut of comparator"
    check_tied(body, ports, "EN", ENABLE_NET, f"{BENCH}.spice")
    assert re.search(r"(?im)^\s*alter\s+vsetting\s+dc\b", body), f"{BENCH}.spice sets no probe on Vsetting"
    assert re.search(r"(?im)^\s*stop\s+when\s+time\b", body), f"{BENCH}.spice never pauses its transient"
    assert body.count(FIRST_LOW) == 1, f"{BENCH}.spice does not force its first decision low in one line"
    assert body.count(MOST) == 1, f"{BENCH}.spice does not set its decision limit in one line"
    for setting in SETTINGS:
        assert body.count(setting) == 1, f"{BENCH}.spice does not hold the line {setting!r} that the tests assume"
    print(f"{BENCH}: {BENCH}.spice without its comparator, whose ports are {' '.join(ports)}")
    return Deck(body, ports)


def write_deck(folder, stand_in, body):
    """A run folder with the bench deck on the stand-in, and a start-up file of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {BENCH} cross-check, {stand_in.stem}", f".param vdd={VDD}", f'.include "{stand_in}"', body]
    (folder / "deck.sp").write_text("\n".join(lines))

    # Start-up file
    # Give ngspice a .spiceinit in the run folder, so that a personal one can't change how it reads the deck, and
    # print ten digits as signoff has ngspice do, since the planted values are checked to within nanovolts.
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")


def simulate(deck, case, folder, first_high=False, few=False):
    """What ngspice printed for the bench on the stand-in tests/cases/comp_offset/CASE.spice. With first_high, a copy
    of the deck forces its first decision high, so that the searches start in the other order, and with few a copy
    allows only 10 decisions."""
    stand_in = CASES / f"{case}.spice"
    check_ports(subcircuit_ports(stand_in.read_text(), "comparator", stand_in.name), deck.ports, "comparator",
                stand_in.name)
    body = deck.body.replace(FIRST_LOW, FIRST_HIGH) if first_high else deck.body
    body = body.replace(MOST, FEW) if few else body
    write_deck(folder, stand_in, body)
    return run_ngspice(folder, TIMEOUT)


def decisions(output):
    """(search, probe, decision) of each decision that the bench logged, in order."""
    return [(int(match[2]), float(match[3]), int(match[4])) for match in DECISION.finditer(output)]


def planted_parameter(case, name):
    """A parameter of the stand-in's .subckt line, such as offset=2m, in volts."""
    text = (CASES / f"{case}.spice").read_text()
    match = re.search(rf"(?im)^\+\s*params:.*\b{name}=(-?[\d.]+)([mu]?)(?:\s|$)", text)
    if not match:
        raise BenchError(f"{case}.spice has no parameter {name}")
    return float(match[1]) * SCALE[match[2].lower()]


def millivolts(value):
    return f"{value * 1e3:+.4f} mV"


# Nominal
@pytest.fixture(scope="module")
def ideal_output(deck, tmp_path_factory):
    print(f"{BENCH}: ideal, the ideal stand-in")
    return simulate(deck, "ideal", tmp_path_factory.mktemp("ideal"))


def test_ideal_offset(ideal_output):
    figures = read_figures(ideal_output)
    offset = figure(figures, "offset_v", "ideal")
    hysteresis = figure(figures, "hysteresis_v", "ideal")
    resolution = figure(figures, "resolution_v", "ideal")
    print(f"  offset_v {millivolts(offset)}, hysteresis_v {millivolts(hysteresis)}, "
          f"resolution_v {resolution * 1e6:.2f} uV")

    # Compare with zero, within the resolution that the bench reports and sets
    assert 0 < resolution <= RESOLUTION_V * 1.001, f"ideal: resolution_v is {resolution:.3g} V, over {RESOLUTION_V} V"
    assert abs(offset) <= resolution / 2, f"ideal: offset_v is {millivolts(offset)}, not within half the resolution"
    assert abs(hysteresis) <= resolution, f"ideal: hysteresis_v is {millivolts(hysteresis)}, not within the resolution"


# Planted offsets and hysteresis
@pytest.mark.parametrize("case", [case for case in PLANTED if case != "ideal"])
def test_planted_offset(deck, tmp_path, case):
    offset, hysteresis = PLANTED[case]
    print(f"{BENCH}: {case}, offset {millivolts(offset)} and hysteresis {millivolts(hysteresis)} planted")

    # Check that the stand-in holds the planted values
    assert planted_parameter(case, "offset") == pytest.approx(offset, abs=1e-9), \
        f"{case}.spice does not plant an offset of {millivolts(offset)}"
    if hysteresis:
        assert planted_parameter(case, "hysteresis") == pytest.approx(hysteresis, abs=1e-9), \
            f"{case}.spice does not plant a hysteresis of {millivolts(hysteresis)}"

    # Compare the figures with the planted values
    # Each trip point lies within half the resolution of its interval's midpoint, so the offset does too, and the
    # hysteresis within the resolution.
    figures = read_figures(simulate(deck, case, tmp_path))
    reported = {name: figure(figures, name, case)
                for name in ("offset_v", "hysteresis_v", "trip_up_v", "trip_down_v", "resolution_v")}
    resolution = reported.pop("resolution_v")
    expected = {"offset_v": offset, "hysteresis_v": hysteresis, "trip_up_v": offset + hysteresis / 2,
                "trip_down_v": offset - hysteresis / 2}
    allowed = {"offset_v": resolution / 2, "hysteresis_v": resolution, "trip_up_v": resolution / 2,
               "trip_down_v": resolution / 2}
    print(f"  resolution_v {resolution * 1e6:.2f} uV")
    for name, value in reported.items():
        print(f"  {name} {millivolts(value)}, {(value - expected[name]) * 1e6:+.1f} uV from the planted value")
    assert 0 < resolution <= RESOLUTION_V * 1.001, f"{case}: resolution_v {resolution:.3g} V is over {RESOLUTION_V} V"
    for name, value in reported.items():
        assert abs(value - expected[name]) <= allowed[name] + 1e-9, \
            f"{case}: {name} {millivolts(value)} against {millivolts(expected[name])} planted"


# Undecided probes
@pytest.fixture(scope="module")
def undecided_outputs(deck, tmp_path_factory):
    """What ngspice printed for each undecided stand-in, with the first decision forced low and high."""
    outputs = {}
    for case in UNDECIDED:
        for first_high in (False, True):
            order = "high" if first_high else "low"
            print(f"{BENCH}: {case}, first decision forced {order}")
            folder = tmp_path_factory.mktemp(f"{case}_{order}")
            outputs[case, first_high] = simulate(deck, case, folder, first_high)
    return outputs


@pytest.mark.parametrize("first_high", [False, True], ids=["first low", "first high"])
@pytest.mark.parametrize("case", UNDECIDED)
def test_undecided_probes_are_bracketed(undecided_outputs, case, first_high):
    planted = UNDECIDED[case]
    print(f"{BENCH}: {case}, undecided within 0.15 mV of {millivolts(planted)}, first decision forced "
          f"{'high' if first_high else 'low'}")
    output = undecided_outputs[case, first_high]

    # Check that the first decision took the forced state
    logged = decisions(output)
    assert logged and logged[0][0] == -1 and logged[0][2] == (1 if first_high else -1), \
        f"{case}: the first decision was not forced {'high' if first_high else 'low'}"

    # Check that undecided probes lay on both sides of the trip point
    undecided = [(search, probe) for search, probe, decision in logged if decision == 0 and search >= 0]
    below = [probe for _, probe in undecided if probe < planted]
    above = [probe for _, probe in undecided if probe > planted]
    print(f"  {len(logged)} decisions, the first undecided one in search {undecided[0][0] if undecided else 'none'}, "
          f"{len(below)} undecided below and {len(above)} above the trip point")
    assert below and above, f"{case}: the bench left no undecided probe on one side of the trip point"

    # Compare the offset with the planted one
    figures = read_figures(output)
    offset = figure(figures, "offset_v", case)
    resolution = figure(figures, "resolution_v", case)
    print(f"  offset_v {millivolts(offset)}, resolution_v {millivolts(resolution)}")
    assert abs(offset - planted) <= UNDECIDED_TOLERANCE_V, \
        f"{case}: offset_v {millivolts(offset)} is not within 0.2 mV of {millivolts(planted)}"
    assert resolution <= BAND_V + RESOLUTION_V, f"{case}: resolution_v {millivolts(resolution)} is over the band"
    assert abs(offset - planted) <= resolution / 2, f"{case}: offset_v {millivolts(offset)} reports a resolution " \
        f"of {millivolts(resolution)} that does not hold the planted trip point"


def test_both_searches_meet_the_undecided_band_first(undecided_outputs):
    print(f"{BENCH}: the search that meets the undecided probes first is 0 at -4.4 mV and 1 at +4.4 mV")
    firsts = {}
    for case in UNDECIDED:
        logged = decisions(undecided_outputs[case, False])
        firsts[case] = next(search for search, _, decision in logged if decision == 0 and search >= 0)
        print(f"  {case}: search {firsts[case]}")
    assert sorted(firsts.values()) == [0, 1], f"the undecided stand-ins are met first by searches {firsts}"


@pytest.mark.parametrize("case", BANDED)
def test_band_reads_within_its_span(deck, tmp_path, case):
    planted, window = BANDED[case]
    print(f"{BENCH}: {case}, undecided within {millivolts(window)} of {millivolts(planted)}, must read within its span")
    output = simulate(deck, case, tmp_path)
    assert any(decision == 0 for _, _, decision in decisions(output)), f"{case}: no probe was undecided"
    figures = read_figures(output)

    # Compare the offset with the planted one, within half the interval it ended in
    offset = figure(figures, "offset_v", case)
    resolution = figure(figures, "resolution_v", case)
    print(f"  offset_v {millivolts(offset)}, resolution_v {millivolts(resolution)}")
    assert resolution <= 2 * window + RESOLUTION_V * 1.001, \
        f"{case}: resolution_v {millivolts(resolution)} is wider than the undecided window and the resolution"
    assert abs(offset - planted) <= resolution / 2 + 1e-6, \
        f"{case}: offset_v {millivolts(offset)} lies outside its interval about {millivolts(planted)}"


# Voided runs
@pytest.mark.parametrize("case", VOIDED)
def test_unusable_comparator_voids_the_run(deck, tmp_path, case):
    print(f"{BENCH}: {case} must give no offset")
    with pytest.raises(BenchError, match=VOIDED[case]) as caught:
        simulate(deck, case, tmp_path)
    print(f"  {caught.value}")

    # Check that no figure line names the offset
    log = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?im)^\s*offset_v\s*=", log), f"{case}: the voided run still printed offset_v"


def test_decision_limit_voids_the_run(deck, tmp_path):
    print(f"{BENCH}: the ideal stand-in on a copy of the deck that allows 10 decisions must give no offset")
    with pytest.raises(BenchError, match="did not end within") as caught:
        simulate(deck, "ideal", tmp_path, few=True)
    print(f"  {caught.value}")


# Enable
@pytest.mark.parametrize("net", ["VSS", "net1"], ids=["tied low", "unconnected"])
def test_enable_off_is_caught(deck, net):
    print(f"{BENCH}: a copy of the deck with the comparator's EN on {net} must be refused")

    # Put EN on another net in the instance line
    # xschem names the net of an open pin netN, which no other line of the deck holds.
    index = deck.ports.index("EN")

    def moved(match):
        nets = match[2].split()
        nets[index] = net
        return match[1] + " ".join(nets) + match[3]

    body, count = re.subn(r"(?im)^(xdut\s+)(.*?)(\s+comparator\s*)$", moved, deck.body)
    assert count == 1, f"{BENCH}.spice has no single xdut line to change"

    # Check that the deck's check refuses the copy
    with pytest.raises(BenchError, match=f"EN to {net}") as caught:
        check_tied(body, deck.ports, "EN", ENABLE_NET, "the copy")
    print(f"  {caught.value}")


# Broken output
def test_missing_figure_line_fails(ideal_output):
    print(f"{BENCH}: the ideal output without its offset_v line must fail")
    text = "\n".join(line for line in ideal_output.splitlines() if not line.startswith("offset_v"))
    with pytest.raises(BenchError, match="printed no offset_v") as caught:
        figure(read_figures(text), "offset_v", "the edited output")
    print(f"  {caught.value}")


def test_garbled_figure_line_fails(ideal_output):
    print(f"{BENCH}: the ideal output with its offset_v line garbled must fail")
    text, count = re.subn(r"(?m)^(offset_v\s*=\s*)(\S+)", r"\g<1>3.9e-6V", ideal_output)
    assert count == 1, "the ideal output has no single offset_v line to garble"
    with pytest.raises(BenchError, match="offset_v") as caught:
        read_figures(text)
    print(f"  {caught.value}")

    # Check other lines that look like figures and are not
    for line in ("offset_v = nan", "offset_v =", "hysteresis_v = 1e-3, 2e-3", "resolution_v = 7.8 uV"):
        with pytest.raises(BenchError, match=line.split()[0]):
            read_figures(line)
        print(f"  refused {line!r}")
