# comp_offset bench on stand-ins

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_output import BenchError, check_ports, figure, read_figures, run_ngspice, split_deck, subcircuit_ports, tool

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "comp_offset"
BENCH = "comp_offset"

# Bench supply, as signoff sets it at the tt corner
VDD = 1.08

# Agreement with the planted values, in volts
TOLERANCE_V = 0.1e-3

# Planted stand-ins as (offset, hysteresis), in volts
# The hysteresis stand-in trips 0.5 mV above its centre after a low decision and 0.5 mV below it after a high one.
# The metastable one leaves both outputs low at 2 mV exactly, which the bench probes at its fourth step.
PLANTED = {
    "ideal": (0.0, 0.0),
    "offset_plus": (2e-3, 0.0),
    "offset_minus": (-2e-3, 0.0),
    "hysteresis": (0.7e-3, 1e-3),
    "metastable": (2e-3, 0.0),
}

# Stand-ins that must void the run, with the words of the bench's error line
VOIDED = {
    "never_decides": "undecided",
    "slow": "undecided",
    "band_outside": "undecided",
    "offset_outside": "outside the search range",
}

# Search band, as benches/comp_offset.sch sets it: a second undecided probe ends the search once both
# intervals are narrower
BAND_V = 1e-3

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
    target = f"build/bench/{BENCH}.spice"
    print(f"{BENCH}: make {target}")
    done = subprocess.run([tool("make"), "-C", str(REPOSITORY), target], capture_output=True, text=True,
                          timeout=TIMEOUT)
    assert done.returncode == 0, f"make {target} failed:\n{done.stdout}{done.stderr}"

    # Drop the deck's own comparator
    path = REPOSITORY / target
    body, cell = split_deck(path.read_text(), "comparator", path)
    ports = subcircuit_ports(cell, "comparator", f"{BENCH}.spice")
    assert re.search(r"(?im)^xdut\s.*\scomparator\s*$", body), f"{BENCH}.spice has no xdut of comparator"
    assert re.search(r"(?im)^\s*alterparam\s", body), f"{BENCH}.spice moves no input by alterparam"
    print(f"{BENCH}: {BENCH}.spice without its comparator, whose ports are {' '.join(ports)}")
    return Deck(body, ports)


def write_deck(folder, stand_in, deck):
    """A run folder with the bench deck on the stand-in, and a start-up file of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {BENCH} cross-check, {stand_in.stem}", f".param vdd={VDD}", f'.include "{stand_in}"', deck.body]
    (folder / "deck.sp").write_text("\n".join(lines))

    # Start-up file
    # Give ngspice a .spiceinit in the run folder, so that a personal one can't change how it reads the deck.
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def simulate(deck, case, folder):
    """What ngspice printed for the bench on the stand-in tests/cases/comp_offset/CASE.spice."""
    stand_in = CASES / f"{case}.spice"
    check_ports(subcircuit_ports(stand_in.read_text(), "comparator", stand_in.name), deck.ports, "comparator",
                stand_in.name)
    write_deck(folder, stand_in, deck)
    return run_ngspice(folder, TIMEOUT)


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

    # Compare with zero, and with the resolution of 12 halvings of 32 mV
    assert abs(offset) < TOLERANCE_V, f"ideal: offset_v is {millivolts(offset)}, not near 0"
    assert abs(hysteresis) < TOLERANCE_V, f"ideal: hysteresis_v is {millivolts(hysteresis)}, not near 0"
    assert 0 < resolution <= 32e-3 / 2 ** 12 * 1.001, f"ideal: resolution_v is {resolution:.3g} V, not 32 mV / 4096"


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
    figures = read_figures(simulate(deck, case, tmp_path))
    reported = {name: figure(figures, name, case)
                for name in ("offset_v", "hysteresis_v", "trip_up_v", "trip_down_v")}
    expected = {"offset_v": offset, "hysteresis_v": hysteresis, "trip_up_v": offset + hysteresis / 2,
                "trip_down_v": offset - hysteresis / 2}
    for name, value in reported.items():
        print(f"  {name} {millivolts(value)}, {(value - expected[name]) * 1e6:+.1f} uV from the planted value")
    for name, value in reported.items():
        assert abs(value - expected[name]) < TOLERANCE_V, \
            f"{case}: {name} {millivolts(value)} against {millivolts(expected[name])} planted"


def test_metastable_probe_is_repeated(deck, tmp_path):
    print(f"{BENCH}: metastable, undecided at 2 mV exactly, must repeat that step once and not void the run")
    output = simulate(deck, "metastable", tmp_path)
    repeats = re.findall(r"(?im)^comp_offset: step (\d+) repeats\b", output)
    print(f"  repeated steps: {', '.join(repeats) or 'none'}")
    assert repeats == ["3"], f"metastable: the bench repeated steps {repeats or 'none'}, not step 3 alone"


def test_undecided_band_ends_the_search(deck, tmp_path):
    print(f"{BENCH}: band_inside, undecided within 0.1 mV of +2.3 mV, must end its search inside the band")
    output = simulate(deck, "band_inside", tmp_path)
    assert re.search(r"(?im)^comp_offset: step \d+ leaves a probe undecided within intervals", output), \
        "band_inside: the search did not end on the undecided probe"
    figures = read_figures(output)

    # Compare the offset with the planted one, within half the interval it ended in
    offset = figure(figures, "offset_v", "band_inside")
    resolution = figure(figures, "resolution_v", "band_inside")
    print(f"  offset_v {millivolts(offset)}, resolution_v {millivolts(resolution)}")
    assert resolution < BAND_V, f"band_inside: resolution_v {millivolts(resolution)} is not inside the band"
    assert abs(offset - 2.3e-3) <= resolution / 2 + 1e-6, \
        f"band_inside: offset_v {millivolts(offset)} lies outside its interval about 2.3 mV"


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
