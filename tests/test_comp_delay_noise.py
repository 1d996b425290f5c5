# comp_delay and comp_noise bench cross-check

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_output import (BenchError, check_ports, check_tied, figure, make_decks, read_figures, run_ngspice,
                          spice_number, split_deck, stand_in_parameters, subcircuit_ports)

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "comp_delay"
DESIGN = REPOSITORY / "signoff" / "residue_amp.design.toml"
LIMITS = REPOSITORY / "signoff" / "residue_amp_short.limits.toml"
BENCHES = ("comp_delay", "comp_noise")

# Bench supply and temperature, as signoff sets them at the tt corner
VDD = 1.08
KELVIN = 300.15
BOLTZMANN = 1.380649e-23

# Bench conditions, as benches/comp_delay.sch sets them
INPUT_F = 350e-15

# Planted delays, kickback and first stage, as the stand-ins' parameter lines hold them
DELAYS = {"delay_0p5ns": 0.5e-9, "delay_1p0ns": 1.0e-9}
KICKBACK = {"delay": 0.5e-9, "kick": 50e-18}
FIRST_STAGE = {"delay": 0.5e-9, "slope": 3e9, "gain": 4.0, "peak": 0.3, "tail": 0.975, "input": 50e-15}

# Agreement with the hand values
TIME_TOLERANCE_S = 20e-12
KICKBACK_TOLERANCE = 0.10
NOISE_TOLERANCE = 0.10
READ_BACK_TOLERANCE = 0.02
TAIL_TOLERANCE_V = 1e-3
QUIET_KICKBACK_V = 1e-6

# Plausible replica figures: gm / ID in 1/V, and gamma = density * gm / (4 kT)
GM_PER_AMPERE = (2, 30)
GAMMA = (0.3, 3)

# Longest make or ngspice run, in seconds
TIMEOUT = 60


@dataclass(frozen=True)
class Deck:
    name: str
    body: str
    ports: list
    cell: str


# Kit
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, and comp_noise's replica needs the kit's models"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (path / "models" / "cornerMOSlv.lib").is_file(), f"{path / 'models'} holds no cornerMOSlv.lib"
    return path


# Decks
@pytest.fixture(scope="module")
def decks():
    # Rebuild the decks when their schematics are newer
    paths = make_decks(BENCHES, TIMEOUT, "comp_delay")

    # Drop each deck's own comparator
    found = {}
    for name in BENCHES:
        path = paths[name]
        text = path.read_text()
        assert re.search(r"(?m)^\.control\b", text), f"{name}.spice has no control section"
        body, cell = split_deck(text, "comparator", path)
        assert re.search(r"(?im)^xdut\s.*\scomparator\s*$", body), f"{name}.spice has no xdut of comparator"
        ports = subcircuit_ports(cell, "comparator", f"{name}.spice")

        # Check that the deck holds the comparator's EN high, which keeps the first-stage tail on
        check_tied(body, ports, "EN", "VDD", f"{name}.spice")
        print(f"comp_delay: {name}.spice without its comparator, whose ports are {' '.join(ports)}", flush=True)
        found[name] = Deck(name, body, ports, cell)
    return found


def write_deck(folder, stand_in, deck):
    """A run folder with the bench deck on the stand-in, the kit's models for comp_noise's replica, and a start-up
    file of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    models = kit() / "models"
    lines = [f"* {deck.name} cross-check, {stand_in.stem}", f".param vdd={VDD}",
             f".lib {models}/cornerMOSlv.lib mos_tt", f'.include "{stand_in}"', deck.body]
    (folder / "deck.sp").write_text("\n".join(lines))

    # Start-up file
    # Give ngspice a .spiceinit in the run folder with one thread and the kit's compiled models, so that a personal
    # one can't change how it reads the deck.
    compiled = sorted((kit() / "osdi").glob("*.osdi"))
    assert any(path.name == "psp103.osdi" for path in compiled), f"{kit() / 'osdi'} holds no psp103.osdi"
    start_up = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in compiled)]
    (folder / ".spiceinit").write_text("\n".join(start_up) + "\n")


def run(deck, case, folder):
    """What a bench printed on the stand-in tests/cases/comp_delay/CASE.spice."""
    stand_in = CASES / f"{case}.spice"
    assert stand_in.is_file(), f"{stand_in} is missing"
    check_ports(subcircuit_ports(stand_in.read_text(), "comparator", stand_in.name), deck.ports, "comparator",
                stand_in.name)
    write_deck(folder, stand_in, deck)
    print(f"{deck.name}: {case}", flush=True)
    return run_ngspice(folder, TIMEOUT)


def row_limit(path, name):
    """The max of a row of a configuration."""
    rows = tomllib.loads(path.read_text()).get("spec", [])
    limits = [row.get("max") for row in rows if row.get("name") == name]
    assert limits and limits[0] is not None, f"{path} has no {name} row with a max"
    return limits[0]


# Hand values
def kickback_step():
    """Step of INP when COMPP moves by VDD behind the planted capacitor, onto the bench's 350 fF."""
    return KICKBACK["kick"] * VDD / (INPUT_F + KICKBACK["kick"])


def noise_estimate(figures):
    """The bench's estimate for the planted first stage, from the stand-in's gain and slope and the replica's
    drain current, gm and gate-referred density as the bench printed them."""
    current = figure(figures, "pair_drain_current_a", "first_stage")
    gm = figure(figures, "pair_gm_s", "first_stage")
    density = figure(figures, "pair_noise_density_v2_per_hz", "first_stage")
    drain_f = current / FIRST_STAGE["slope"]
    pair = density * gm / (drain_f * FIRST_STAGE["gain"])
    reset = 2 * BOLTZMANN * KELVIN / (drain_f * FIRST_STAGE["gain"] ** 2)
    return math.sqrt(pair + reset)


# Decision time
@pytest.fixture(scope="module")
def fast_output(decks, tmp_path_factory):
    return run(decks["comp_delay"], "delay_0p5ns", tmp_path_factory.mktemp("delay_0p5ns"))


@pytest.mark.parametrize("case", DELAYS)
def test_planted_delay(decks, tmp_path, case):
    planted = DELAYS[case]
    limit = row_limit(DESIGN, "decision_time")
    print(f"comp_delay: {case}, planted delay {planted * 1e9:.2f} ns against the row's {limit * 1e9:.2f} ns")

    # Check that the stand-in holds the planted delay
    held = stand_in_parameters(CASES / f"{case}.spice")
    assert held == pytest.approx({"delay": planted}), f"{case}.spice does not hold {planted} s"
    figures = read_figures(run(decks["comp_delay"], case, tmp_path))

    # Compare each sign and the slower one with the planted delay
    for name in ("decision_time_pos_s", "decision_time_neg_s", "decision_time_s"):
        measured = figure(figures, name, case)
        print(f"  {name} {measured * 1e12:.1f} ps, {(measured - planted) * 1e12:+.1f} ps from the planted delay")
        assert abs(measured - planted) < TIME_TOLERANCE_S, f"{case}: {name} {measured:.4g} s against {planted:.4g} s"

    # Check the row's verdict
    measured = figure(figures, "decision_time_s", case)
    side = "meets" if measured <= limit else "misses"
    assert (measured <= limit) == (planted <= limit), f"{case}: decision_time_s {measured:.4g} s {side} {limit:.4g} s"
    print(f"  {'passes' if measured <= limit else 'fails'} the decision_time row")


@pytest.mark.parametrize("case, planted", [("offset_plus", 3e-3), ("offset_minus", -3e-3), ("offset_off_grid", 2.87e-3)])
def test_planted_offset(decks, tmp_path, case, planted):
    # Check that the stand-in holds the planted offset
    held = stand_in_parameters(CASES / f"{case}.spice")
    assert held == pytest.approx({"delay": 0.5e-9, "offset": planted}), f"{case}.spice does not hold {planted} V"
    print(f"comp_delay: {case}, planted offset {planted * 1e3:+.1f} mV and delay 0.50 ns")
    figures = read_figures(run(decks["comp_delay"], case, tmp_path))

    # Compare the trip point and the delay with the planted ones
    # The search narrows the window with decisions of 0.02 mV, so the centre lies within 0.03 mV of the trip point.
    trip = figure(figures, "trip_point_v", case)
    measured = figure(figures, "decision_time_s", case)
    print(f"  trip_point_v {trip * 1e3:+.3f} mV, decision_time_s {measured * 1e12:.1f} ps")
    assert abs(trip - planted) < 0.03e-3, f"{case}: trip_point_v {trip:.4g} V against {planted:.4g} V"
    assert abs(measured - 0.5e-9) < TIME_TOLERANCE_S, f"{case}: decision_time_s {measured:.4g} s against 0.5 ns"


def test_dead_band_stops_the_narrowing(decks, tmp_path):
    # Check that a stand-in which leaves 0.02 mV of both signs undecided still gives its delay and a centre
    held = stand_in_parameters(CASES / "dead_band.spice")
    assert held == pytest.approx({"delay": 0.5e-9, "offset": 2.87e-3, "band": 0.05e-3})
    print("comp_delay: dead_band, planted offset +2.87 mV, undecided within 0.05 mV of it, delay 0.50 ns")
    output = run(decks["comp_delay"], "dead_band", tmp_path)
    figures = read_figures(output)

    # Find the probe of the narrowing that left both signs undecided
    probes = re.findall(r"(?m)^comp_delay: phase 2 centre (\S+) V amplitude \S+ V gives (\d+) wrong \+ and (\d+) wrong -",
                        output)
    print(f"  narrowing probes {probes}")
    assert probes and int(probes[-1][1]) > 0 and int(probes[-1][2]) > 0, "the narrowing never met the dead band"

    # Compare the centre and the delay with the planted ones
    trip = figure(figures, "trip_point_v", "dead_band")
    measured = figure(figures, "decision_time_s", "dead_band")
    print(f"  trip_point_v {trip * 1e3:+.3f} mV, decision_time_s {measured * 1e12:.1f} ps")
    assert abs(trip - 2.87e-3) < 0.05e-3, f"dead_band: trip_point_v {trip:.4g} V against 2.87 mV"
    assert abs(measured - 0.5e-9) < TIME_TOLERANCE_S, f"dead_band: decision_time_s {measured:.4g} s against 0.5 ns"


def test_planted_delays_straddle_the_limit():
    # Check that one planted delay meets the row and the other misses it
    limit = row_limit(DESIGN, "decision_time")
    sides = sorted(planted <= limit for planted in DELAYS.values())
    print(f"comp_delay: planted delays {sorted(DELAYS.values())} against {limit:.4g} s")
    assert sides == [False, True], "the planted delays do not straddle the decision_time row"


# Kickback
def test_ideal_comparator_kicks_back_nothing(fast_output):
    figures = read_figures(fast_output)
    kickback = figure(figures, "kickback_v", "delay_0p5ns")
    print(f"comp_delay: delay_0p5ns, kickback_v {kickback * 1e6:.3f} uV, where nothing is planted")
    assert kickback < QUIET_KICKBACK_V, f"delay_0p5ns: kickback_v {kickback:.3g} V without a planted kickback"

    # Check the supply current of a stand-in that draws none
    current = figure(figures, "supply_current_a", "delay_0p5ns")
    print(f"  supply_current_a {current:.3g} A")
    assert abs(current) < 1e-9, f"delay_0p5ns: supply_current_a {current:.3g} A from a stand-in that draws none"


def test_planted_kickback(decks, tmp_path):
    hand = kickback_step()
    limit = row_limit(DESIGN, "kickback")
    print(f"comp_delay: kickback, planted {KICKBACK['kick'] * 1e18:g} aF from COMPP to INP, hand step "
          f"{hand * 1e6:.2f} uV against the row's {limit * 1e6:.0f} uV")

    # Check that the stand-in holds the planted capacitor
    held = stand_in_parameters(CASES / "kickback.spice")
    assert held == pytest.approx(KICKBACK), f"kickback.spice does not hold {KICKBACK}"
    figures = read_figures(run(decks["comp_delay"], "kickback", tmp_path))

    # Compare each sign and the magnitude with the hand step
    for name, expected in (("kickback_pos_v", hand), ("kickback_neg_v", -hand), ("kickback_v", hand)):
        measured = figure(figures, name, "kickback")
        print(f"  {name} {measured * 1e6:.2f} uV against {expected * 1e6:.2f} uV by hand")
        assert abs(measured / expected - 1) < KICKBACK_TOLERANCE, \
            f"kickback: {name} {measured:.4g} V against {expected:.4g} V by hand"

    # Check the row's verdict
    assert figure(figures, "kickback_v", "kickback") > limit, "kickback: the planted kickback passes the kickback row"
    print("  fails the kickback row")


# Voided runs
@pytest.mark.parametrize("bench", BENCHES)
def test_wrong_decisions_void_the_run(decks, tmp_path, bench):
    print(f"{bench}: swapped_outputs, whose every decision is wrong, must give no figure")
    with pytest.raises(BenchError, match="void") as caught:
        run(decks[bench], "swapped_outputs", tmp_path)
    print(f"  {caught.value}")

    # Check that no figure line names a row's figure
    log = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?im)^\s*(decision_time_s|kickback_v|noise_v)\s*=", log), \
        f"{bench}: the voided run still printed a row's figure"


def test_noise_without_inner_nets_fails(decks, tmp_path):
    print("comp_noise: delay_0p5ns, which has no DP, DN or TAIL, must fail")
    with pytest.raises(BenchError) as caught:
        run(decks["comp_noise"], "delay_0p5ns", tmp_path)
    print(f"  {caught.value}")
    log = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?im)^\s*noise_v\s*=", log), "comp_noise printed noise_v without the drains to read"


# Noise
@pytest.fixture(scope="module")
def noise_output(decks, tmp_path_factory):
    return run(decks["comp_noise"], "first_stage", tmp_path_factory.mktemp("first_stage"))


def test_first_stage_reads_back(noise_output):
    print(f"comp_noise: first_stage, planted {FIRST_STAGE}")
    assert stand_in_parameters(CASES / "first_stage.spice") == pytest.approx(FIRST_STAGE), \
        f"first_stage.spice does not hold {FIRST_STAGE}"
    figures = read_figures(noise_output)

    # Compare the gain, the level and the slope at the peak
    for name, planted in (("first_stage_gain", FIRST_STAGE["gain"]), ("drain_level_v", FIRST_STAGE["peak"]),
                          ("drain_slope_v_per_s", FIRST_STAGE["slope"])):
        measured = figure(figures, name, "first_stage")
        print(f"  {name} {measured:.5g} against {planted:.5g} planted")
        assert abs(measured / planted - 1) < READ_BACK_TOLERANCE, \
            f"first_stage: {name} {measured:.5g} against {planted:.5g}"

    # Compare the time of the peak, where the ramp reaches the peak level
    time = figure(figures, "gain_peak_time_s", "first_stage")
    expected = FIRST_STAGE["peak"] / FIRST_STAGE["slope"]
    print(f"  gain_peak_time_s {time * 1e12:.1f} ps against {expected * 1e12:.1f} ps")
    assert abs(time - expected) < 5e-12, f"first_stage: gain_peak_time_s {time:.4g} s against {expected:.4g} s"

    # Compare the tail
    tail = figure(figures, "tail_v", "first_stage")
    print(f"  tail_v {tail:.4f} V against {FIRST_STAGE['tail']} V")
    assert abs(tail - FIRST_STAGE["tail"]) < TAIL_TOLERANCE_V, f"first_stage: tail_v {tail:.4f} V"


def test_replica_figures_are_plausible(noise_output):
    figures = read_figures(noise_output)
    current = figure(figures, "pair_drain_current_a", "first_stage")
    gm = figure(figures, "pair_gm_s", "first_stage")
    density = figure(figures, "pair_noise_density_v2_per_hz", "first_stage")
    temperature = figure(figures, "temperature_k", "first_stage")
    gamma = density * gm / (4 * BOLTZMANN * temperature)
    print(f"comp_noise: replica at the planted bias, {current * 1e6:.1f} uA, gm {gm * 1e3:.3f} mS, "
          f"gm / ID {gm / current:.2f} /V, gamma {gamma:.2f}, {temperature:.2f} K")

    # Check against a long-channel device in moderate inversion
    assert abs(temperature - KELVIN) < 0.01, f"comp_noise: temperature_k {temperature} K, not {KELVIN} K"
    assert GM_PER_AMPERE[0] < gm / current < GM_PER_AMPERE[1], f"comp_noise: gm / ID of {gm / current:.3g} /V"
    assert GAMMA[0] < gamma < GAMMA[1], f"comp_noise: the replica's noise is {gamma:.3g} times 4kT / gm"


def test_planted_input_capacitance(noise_output):
    # Compare the input capacitance with the stand-in's capacitor, which is all that loads INP
    measured = figure(read_figures(noise_output), "input_capacitance_f", "first_stage")
    print(f"comp_noise: first_stage, input_capacitance_f {measured * 1e15:.2f} fF against "
          f"{FIRST_STAGE['input'] * 1e15:.0f} fF planted")
    assert abs(measured / FIRST_STAGE["input"] - 1) < READ_BACK_TOLERANCE, \
        f"first_stage: input_capacitance_f {measured:.4g} F against {FIRST_STAGE['input']:.4g} F"


def test_planted_first_stage_noise(noise_output):
    figures = read_figures(noise_output)
    hand = noise_estimate(figures)
    measured = figure(figures, "noise_v", "first_stage")
    print(f"comp_noise: first_stage, noise_v {measured * 1e6:.1f} uV against {hand * 1e6:.1f} uV by hand")
    assert abs(measured / hand - 1) < NOISE_TOLERANCE, f"first_stage: noise_v {measured:.4g} V against {hand:.4g} V"

    # Check the parts
    pair = figure(figures, "noise_pair_v", "first_stage")
    reset = figure(figures, "noise_reset_v", "first_stage")
    print(f"  noise_pair_v {pair * 1e6:.1f} uV, noise_reset_v {reset * 1e6:.1f} uV")
    assert abs(math.hypot(pair, reset) / measured - 1) < 1e-4, "first_stage: noise_v is not the root sum square"


def test_replica_matches_input_pair(decks):
    # Read the replica's size from the noise deck and the input pair's from the cell in it
    replica = re.search(r"(?im)^xmrep\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\s+(.*)$", decks["comp_noise"].body)
    assert replica, "comp_noise.spice has no replica XMrep of sg13_lv_pmos"
    size = dict(re.findall(r"(\w+)=(\S+)", replica[1]))
    print(f"comp_noise: replica {size}")
    for device in ("XM2", "XM3"):
        line = re.search(rf"(?im)^{device}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$", decks["comp_noise"].cell)
        assert line, f"the cell in comp_noise.spice has no {device}"
        cell_size = dict(re.findall(r"(\w+)=(\S+)", line[2]))
        print(f"  {device} {line[1]} {cell_size}")
        assert line[1].lower() == "sg13_lv_pmos", f"{device} is a {line[1]}, the replica an sg13_lv_pmos"
        for name in ("w", "l", "ng", "m"):
            assert spice_number(cell_size[name]) == pytest.approx(spice_number(size[name])), \
                f"the replica's {name}={size[name]} differs from {device}'s {name}={cell_size[name]}"


# Broken output
def test_missing_figure_line_fails(fast_output):
    print("comp_delay: the delay_0p5ns output without its decision_time_s line must fail")
    text = "\n".join(line for line in fast_output.splitlines() if not line.startswith("decision_time_s"))
    with pytest.raises(BenchError, match="printed no decision_time_s") as caught:
        figure(read_figures(text), "decision_time_s", "the edited output")
    print(f"  {caught.value}")


def test_garbled_figure_line_fails(fast_output):
    print("comp_delay: the delay_0p5ns output with its kickback_v line garbled must fail")
    text, count = re.subn(r"(?m)^(kickback_v\s*=\s*)(\S+)", r"\g<1>1.2e-O5", fast_output)
    assert count == 1, "the delay_0p5ns output has no single kickback_v line to garble"
    with pytest.raises(BenchError, match="kickback_v") as caught:
        read_figures(text)
    print(f"  {caught.value}")

    # Check other lines that look like figures and are not
    for line in ("decision_time_s = nan", "decision_time_s =", "kickback_v = 1.5e-04, 2e-06", "noise_v = 673 uV"):
        with pytest.raises(BenchError, match=line.split()[0]):
            read_figures(line)
        print(f"  refused {line!r}")


# Rows
def test_rows_name_printed_figures(fast_output, noise_output):
    printed = {"comp_delay": read_figures(fast_output), "comp_noise": read_figures(noise_output)}
    design = tomllib.loads(DESIGN.read_text())

    # Check the benches
    benches = {entry["name"]: entry for entry in design.get("bench", [])}
    for name in BENCHES:
        assert name in benches, f"{DESIGN.name} has no [[bench]] {name}"
        assert benches[name].get("deck") == f"build/bench/{name}.spice", f"bench {name} reads another deck"
        assert benches[name].get("cell") == "comparator", f"bench {name} holds another cell"

    # Check that every row on these benches names a figure that the bench prints
    rows = design.get("spec", []) + tomllib.loads(LIMITS.read_text()).get("spec", [])
    named = [row for row in rows if row.get("figure", "").split(".")[0] in BENCHES]
    print(f"comp_delay: rows {', '.join(row['name'] for row in named)}")
    assert {row["figure"] for row in named} >= {"comp_delay.decision_time_s", "comp_delay.kickback_v",
                                                 "comp_noise.noise_v"}, "a row of these benches is missing"
    for row in named:
        bench, name = row["figure"].split(".")
        assert name in printed[bench], f"row {row['name']} reads {row['figure']}, which {bench} does not print"
