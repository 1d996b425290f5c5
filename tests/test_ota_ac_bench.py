# ota_ac bench cross-check

import cmath
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_output import BenchError, check_ports, figure, read_figures, run_ngspice, split_deck
from cleat.netlist import logical_lines, parse_number

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "ota_ac"
DECK = REPOSITORY / "build" / "bench" / "ota_ac.spice"

# Bench parameters, as signoff sets them for the op-amp rows at 1.08 V
VDD = "1.08"
LOAD = "500f"

# Agreement with the closed form
TOLERANCE = 0.02

# Frequency of the bench's DC gain
GAIN_FREQUENCY = 1e3

# Longest make or ngspice run, in seconds
TIMEOUT = 30


@dataclass(frozen=True)
class Bench:
    body: str
    ports: list
    reference_current: float


# Decks
def subcircuit_header(text, where):
    """(ports, {parameter: value}) from the .subckt ota_fc line of a netlist, continuation lines included."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2 or words[1].lower() != "ota_fc":
            continue
        ports = [word.upper() for word in words[2:] if "=" not in word and word.lower() != "params:"]
        parameters = {}
        for word in words[2:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = parse_number(value, f"{where} {key}")
        return ports, parameters
    raise BenchError(f"{where} has no .subckt ota_fc")


def reference_current(body):
    """The current of the bench's Iref, which flows from VDD into the op-amp's IREF pin."""
    match = re.search(r"(?im)^Iref\s+VDD\s+IREF\s+(?:dc\s+)?(\S+)", body)
    if not match:
        raise BenchError(f"{DECK} has no Iref from VDD into IREF")
    return parse_number(match[1], "Iref")


@pytest.fixture(scope="module")
def bench():
    # Rebuild the deck when its schematic is newer
    print("ota_ac: make benches")
    done = subprocess.run(["make", "-C", str(REPOSITORY), "benches"], capture_output=True, text=True,
                          timeout=TIMEOUT)
    assert done.returncode == 0, f"make benches failed:\n{done.stdout}{done.stderr}"

    # Drop the deck's own ota_fc
    body, cell = split_deck(DECK.read_text(), "ota_fc", DECK)
    ports, _ = subcircuit_header(cell, DECK.name)
    assert re.search(r"(?im)^xdut\s.*\sota_fc\s*$", body), f"{DECK} has no xdut of ota_fc"
    print(f"ota_ac: {DECK.name} without its ota_fc, whose ports are {' '.join(ports)}")
    return Bench(body, ports, reference_current(body))


def write_deck(folder, stand_in, bench):
    """A run folder with the bench deck on the stand-in, and a start-up file of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* ota_ac cross-check, {stand_in.stem}", f".param vdd={VDD} cload={LOAD}", f'.include "{stand_in}"',
             bench.body]
    (folder / "deck.sp").write_text("\n".join(lines))

    # Start-up file
    # Give ngspice a .spiceinit in the run folder, so that a personal one can't change how it reads the deck.
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def stand_in_values(case):
    """{parameter: value} of the stand-in tests/cases/ota_ac/CASE.spice, from its .subckt line."""
    return subcircuit_header((CASES / f"{case}.spice").read_text(), f"{case}.spice")[1]


def simulate(bench, case, folder):
    """(figures, stand-in parameters) of the bench on the stand-in tests/cases/ota_ac/CASE.spice."""
    stand_in = CASES / f"{case}.spice"
    ports, parameters = subcircuit_header(stand_in.read_text(), stand_in.name)
    check_ports(ports, bench.ports, "ota_fc", stand_in.name)
    write_deck(folder, stand_in, bench)
    return read_figures(run_ngspice(folder, TIMEOUT)), parameters


# Closed forms
def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def two_pole(gain, first_pole, second_pole):
    """(dB at GAIN_FREQUENCY, unity-gain frequency, phase margin in degrees) of gain / (1 + s/p1) / (1 + s/p2)."""
    low_frequency_gain = gain / math.sqrt((1 + (GAIN_FREQUENCY / first_pole) ** 2)
                                          * (1 + (GAIN_FREQUENCY / second_pole) ** 2))

    # Solve |T|^2 = 1, a quadratic in f^2
    square = 1 / (first_pole * second_pole) ** 2
    linear = 1 / first_pole ** 2 + 1 / second_pole ** 2
    constant = 1 - gain ** 2
    unity = math.sqrt((-linear + math.sqrt(linear ** 2 - 4 * square * constant)) / (2 * square))
    margin = 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))
    return 20 * math.log10(low_frequency_gain), unity, margin


def differential_response(parameters):
    """Gain, first and second pole of the stand-in's differential path into the bench's load."""
    load = parse_number(LOAD)
    gain = parameters["gm"] * parameters["ro"]
    return gain, pole(parameters["ro"], load + parameters["co"]), pole(parameters["r2"], parameters["c2"])


def common_mode_loop(parameters, loaded=True):
    """Gain, first and second pole of the stand-in's CMFB loop; loaded=False leaves out the divider of Rout and Rin."""
    load = parse_number(LOAD)
    gain = parameters["gcm"] * parameters["ro"] * parameters["gs"] * parameters["rs"]
    if loaded:
        gain *= parameters["rin"] / (parameters["rin"] + parameters["rout"])
    return gain, pole(parameters["ro"], load + parameters["co"]), pole(parameters["rs"], parameters["cs"])


def crossing(loop, low, high):
    """Unity-gain frequency and phase margin of a loop gain given as a function of frequency, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def compare(figures, expected, where):
    """Print each figure beside its closed form, and fail on any outside the tolerance."""
    outside = []
    for name, value in expected.items():
        read = figure(figures, name, where)
        error = (read - value) / value
        print(f"  {name}: expected {value:.5g}, read {read:.5g} ({error * 100:+.3f} %)")
        if abs(error) > TOLERANCE:
            outside.append(f"{name} {read:.5g} against {value:.5g}")
    assert not outside, f"{where}: outside {TOLERANCE * 100:g} %: {'; '.join(outside)}"


# Differential path
def test_differential_two_pole(bench, tmp_path):
    print("ota_ac: linear, a two-pole op-amp with its outputs held at VCMO without the CMFB pins")
    figures, parameters = simulate(bench, "linear", tmp_path / "linear")
    gain, first, second = differential_response(parameters)
    print(f"  gain {gain:g}, poles {first / 1e6:.4g} MHz and {second / 1e6:.4g} MHz")

    # Compare with the closed form
    gain_db, unity, margin = two_pole(gain, first, second)
    expected = {
        "dc_gain_db": gain_db,
        "gbw_hz": unity,
        "phase_margin_deg": margin,
        "supply_current_a": parameters["isupply"] + bench.reference_current,
        "output_common_mode_v": parse_number(VDD) / 2,
    }
    compare(figures, expected, "linear")


def test_swapped_outputs_do_not_pass(bench, tmp_path):
    print("ota_ac: swapped_outputs, the same op-amp inverting, must not read the true phase margin")
    _, _, margin = two_pole(*differential_response(stand_in_values("swapped_outputs")))

    # Accept a failed crossing as well as a margin far from the true one
    try:
        figures, _ = simulate(bench, "swapped_outputs", tmp_path / "swapped_outputs")
    except BenchError as error:
        print(f"  the bench found no margin: {error}")
        return
    read = figure(figures, "phase_margin_deg", "swapped_outputs")
    print(f"  phase_margin_deg: true {margin:.4g}, read {read:.4g}, {read - margin:+.4g} off")
    assert abs(read - margin) > TOLERANCE * margin, "the bench reads the true phase margin on an inverting op-amp"


# Common-mode loop
@pytest.mark.parametrize("case", ["cm_loop", "cm_loop_loaded"])
def test_common_mode_loop_margin(bench, tmp_path, case):
    print(f"ota_ac: {case}, a two-pole CMFB loop broken between CMFB_OUT and CMFB_IN")
    figures, parameters = simulate(bench, case, tmp_path / case)
    gain, first, second = common_mode_loop(parameters)
    print(f"  CMFB_OUT resistance {parameters['rout']:g} ohm, CMFB_IN resistance {parameters['rin']:g} ohm, "
          f"loop gain {gain:.4g}, poles {first / 1e6:.4g} MHz and {second / 1e6:.4g} MHz")

    # Compare with the closed form
    gain_db, unity, margin = two_pole(gain, first, second)
    expected = {"cm_dc_gain_db": gain_db, "cm_ugf_hz": unity, "cm_phase_margin_deg": margin}
    compare(figures, expected, case)


def test_loaded_case_needs_both_injections():
    # Check that the voltage injection alone, Tv = T(unloaded) + Rout / Rin, misses the loaded loop
    parameters = stand_in_values("cm_loop_loaded")
    gain, first, second = common_mode_loop(parameters, loaded=False)

    def voltage_injection(frequency):
        unloaded = gain / (1 + 1j * frequency / first) / (1 + 1j * frequency / second)
        return unloaded + parameters["rout"] / parameters["rin"]

    voltage_only, voltage_margin = crossing(voltage_injection, 1e3, 1e11)
    _, unity, margin = two_pole(*common_mode_loop(parameters))
    print(f"ota_ac: cm_loop_loaded: the loop crosses at {unity / 1e6:.4g} MHz with {margin:.4g} deg, "
          f"the voltage injection alone at {voltage_only / 1e6:.4g} MHz with {voltage_margin:.4g} deg")
    assert abs(voltage_margin - margin) > 5 * TOLERANCE * margin
    assert abs(voltage_only - unity) > 5 * TOLERANCE * unity


# Broken inputs
def test_stand_in_without_cmfb_in_fails(bench, tmp_path):
    print("ota_ac: missing_cmfb_in, a stand-in of nine ports, must fail")
    with pytest.raises(BenchError, match="missing CMFB_IN") as caught:
        simulate(bench, "missing_cmfb_in", tmp_path / "checked")
    print(f"  the test refuses it: {caught.value}")

    # Run ngspice on it anyway, as signoff would without the port check
    write_deck(tmp_path / "unchecked", CASES / "missing_cmfb_in.spice", bench)
    with pytest.raises(BenchError, match="ngspice exited") as caught:
        run_ngspice(tmp_path / "unchecked", TIMEOUT)
    print(f"  ngspice refuses it: {caught.value}")


def test_garbled_figure_line_fails():
    print("ota_ac: a bench output with gbw_hz garbled must fail")
    with pytest.raises(BenchError, match="gbw_hz") as caught:
        read_figures((CASES / "garbled_figure.out").read_text())
    print(f"  {caught.value}")

    # Check other lines that look like figures and are not
    for line in ("phase_margin_deg = nan", "cm_ugf_hz =", "gbw_hz = 2.41e+08, 1.2e+06", "dc_gain_db = 45 dB"):
        with pytest.raises(BenchError, match=line.split()[0]):
            read_figures(line)
        print(f"  refused {line!r}")


def test_figure_lines_read():
    # Read lines in the forms that meas and print give
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngbw_hz              =  2.414941e+08\n" \
           "phase_margin_deg = 6.587729e+01\nNo. of Data Rows : 361\n"
    figures = read_figures(text)
    print(f"ota_ac: read {figures}")
    assert figures == {"gbw_hz": 2.414941e8, "phase_margin_deg": 65.87729}
