# boot_switch bench cross-check

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_output import (BenchError, check_ports, figure, make_decks, read_figures, run_ngspice,
                          split_deck, stand_in_parameters, subcircuit_ports)

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "boot_switch"
DESIGN = REPOSITORY / "signoff" / "boot_switch.design.toml"

# Benches and the instances of the cell in each
BENCHES = {"boot_switch_dc": ["xdut"], "boot_switch_tran": ["xlight", "xheavy"]}

# Bench supply, as signoff sets it at the tt corner
VDD = 1.08

# Bench conditions, as the bench schematics set them
LIGHT_F = 64e-15
HEAVY_F = 0.3e-12
CLOCK_EDGE_S = 50e-12
DRIVE_THRESHOLD_V = 0.2
LEVELS_V = {"0p30": 0.30, "0p55": 0.55, "0p80": 0.80}
DC_LEVELS_V = [0.30 + 0.05 * step for step in range(11)]

# Resistor stand-ins, as their parameter lines hold them, and their resistance in Ohm at an input level
RESISTORS = {
    "resistor": ({"resistance": 1e3}, lambda level: 1e3),
    "sloped_resistor": ({"base": 600.0, "slope": 600.0}, lambda level: 600.0 + 600.0 * (level - 0.30)),
}

# Switch stand-ins, as their parameter lines hold them
SWITCH = {"resistance": 1e3, "leakage": 1e-12, "drive": 0.5, "fall": 100e-12}
CHARGES = {
    "negative_charge": {"charge": -1.5e-15, "slope": -0.6e-15},
    "positive_charge": {"charge": 1.5e-15, "slope": 0.6e-15},
}
OVERSTRESS_V = 1.0

# Agreement with the hand values
RESISTANCE_TOLERANCE = 0.01
CHARGE_TOLERANCE = 0.05
TIME_TOLERANCE = 0.01
STRESS_TOLERANCE_V = 1e-3

# Longest make or ngspice run, in seconds
TIMEOUT = 60


@dataclass(frozen=True)
class Deck:
    name: str
    body: str
    ports: list
    cell: str


# Decks
@pytest.fixture(scope="module")
def decks():
    # Rebuild the decks when their schematics are newer
    paths = make_decks(BENCHES, TIMEOUT, "boot_switch")

    # Drop each deck's own boot_switch
    found = {}
    for name, instances in BENCHES.items():
        path = paths[name]
        text = path.read_text()
        assert re.search(r"(?m)^\.control\b", text), f"{name}.spice has no control section"
        body, cell = split_deck(text, "boot_switch", path)
        for instance in instances:
            assert re.search(rf"(?im)^{instance}\s.*\sboot_switch\s*$", body), f"{name}.spice has no {instance} of boot_switch"
        ports = subcircuit_ports(cell, "boot_switch", f"{name}.spice")
        print(f"boot_switch: {name}.spice without its boot_switch, whose ports are {' '.join(ports)}")
        found[name] = Deck(name, body, ports, cell)
    return found


def write_deck(folder, stand_in, deck):
    """A run folder with the bench deck on the stand-in, and a start-up file of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {deck.name} cross-check, {stand_in.stem}", f".param vdd={VDD}", f'.include "{stand_in}"', deck.body]
    (folder / "deck.sp").write_text("\n".join(lines))

    # Start-up file
    # Give ngspice a .spiceinit in the run folder, so that a personal one can't change how it reads the deck.
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run(deck, case, folder):
    """What a bench printed on the stand-in tests/cases/boot_switch/CASE.spice."""
    stand_in = CASES / f"{case}.spice"
    check_ports(subcircuit_ports(stand_in.read_text(), "boot_switch", stand_in.name), deck.ports, "boot_switch",
                stand_in.name)
    write_deck(folder, stand_in, deck)
    print(f"{deck.name}: {case}", flush=True)
    return run_ngspice(folder, TIMEOUT)


# Hand values
def injection_step(case, level):
    """Step of B on the heavy load: the planted charge at that level over 0.3 pF."""
    charge = CHARGES[case]
    return (charge["charge"] + charge["slope"] * (level - 0.55)) / HEAVY_F


def turn_on_time(load):
    """The stand-in's conductance rises linearly over the clock edge, so B comes within 10 % of its step
    resistance * load * ln 10 after CLK crosses VDD / 2, as behind an ideal switch that closes there."""
    return SWITCH["resistance"] * load * math.log(10)


def turn_off_time():
    """G - A follows drive * CLK / VDD through a time constant tau. After the falling edge of length T it is
    drive * (tau / T) * (exp(T / tau) - 1) * exp(-t / tau), counted from the start of the edge."""
    tau, edge, drive = SWITCH["fall"], CLOCK_EDGE_S, SWITCH["drive"]
    crossing = tau * math.log(drive * (tau / edge) * (math.exp(edge / tau) - 1) / DRIVE_THRESHOLD_V)
    assert crossing > edge, "the hand formula holds only past the clock edge"
    return crossing - edge / 2


def row_limit(name):
    """The max of a row of the design configuration."""
    rows = tomllib.loads(DESIGN.read_text()).get("spec", [])
    limits = [row.get("max") for row in rows if row.get("name") == name]
    assert limits and limits[0] is not None, f"{DESIGN} has no {name} row with a max"
    return limits[0]


# On-resistance
@pytest.fixture(scope="module")
def resistor_output(decks, tmp_path_factory):
    return run(decks["boot_switch_dc"], "resistor", tmp_path_factory.mktemp("resistor"))


@pytest.mark.parametrize("case", RESISTORS)
def test_resistance_reads_back(decks, tmp_path, case):
    planted, resistance = RESISTORS[case]
    print(f"boot_switch_dc: {case}, holding {planted}")

    # Check that the stand-in holds the resistance of the hand values
    held = stand_in_parameters(CASES / f"{case}.spice")
    assert held == pytest.approx(planted), f"{case}.spice does not hold {planted}"
    figures = read_figures(run(decks["boot_switch_dc"], case, tmp_path))

    # Compare every level with the hand value
    for level in DC_LEVELS_V:
        name = f"ron_{level:.2f}".replace(".", "p") + "_ohm"
        measured, hand = figure(figures, name, case), resistance(level)
        print(f"  {name} {measured:.5g} against {hand:.5g} by hand")
        assert abs(measured / hand - 1) < RESISTANCE_TOLERANCE, f"{case}: {name} {measured:.5g} against {hand:.5g}"

    # Compare the worst, the best and the flatness
    largest = max(resistance(level) for level in DC_LEVELS_V)
    smallest = min(resistance(level) for level in DC_LEVELS_V)
    for name, hand in (("ron_max_ohm", largest), ("ron_min_ohm", smallest), ("ron_flatness", largest / smallest)):
        measured = figure(figures, name, case)
        print(f"  {name} {measured:.5g} against {hand:.5g} by hand")
        assert abs(measured / hand - 1) < RESISTANCE_TOLERANCE, f"{case}: {name} {measured:.5g} against {hand:.5g}"
    assert figure(figures, "ron_half_current_change", case) < 1e-6, f"{case}: a resistor depends on its current"


def test_current_dependent_resistance_voids_the_run(decks, tmp_path):
    print("boot_switch_dc: current_dependent, whose resistance moves by about 2 % as the current halves, must give none")
    with pytest.raises(BenchError, match="halving the test current") as caught:
        run(decks["boot_switch_dc"], "current_dependent", tmp_path)
    print(f"  {caught.value}")

    # Check that no figure line names a resistance
    log = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?im)^\s*ron_\w*_ohm\s*=", log), "the voided run still printed a resistance"


# Edges, injection and stress
@pytest.fixture(scope="module")
def charge_output(decks, tmp_path_factory):
    return run(decks["boot_switch_tran"], "negative_charge", tmp_path_factory.mktemp("negative_charge"))


@pytest.mark.parametrize("case", CHARGES)
def test_planted_charge(decks, tmp_path, case):
    planted = SWITCH | CHARGES[case]
    print(f"boot_switch_tran: {case}, holding {planted}")

    # Check that the stand-in holds the planted charge and the switch of the hand values
    held = stand_in_parameters(CASES / f"{case}.spice")
    assert held == pytest.approx(planted), f"{case}.spice does not hold {planted}"
    figures = read_figures(run(decks["boot_switch_tran"], case, tmp_path))

    # Compare each step of B with the charge over 0.3 pF
    steps = {}
    for label, level in LEVELS_V.items():
        name = f"injection_{label}_v"
        steps[label], hand = figure(figures, name, case), injection_step(case, level)
        print(f"  {name} {steps[label] * 1e3:.4f} mV against {hand * 1e3:.4f} mV by hand")
        assert abs(steps[label] / hand - 1) < CHARGE_TOLERANCE, f"{case}: {name} {steps[label]:.4g} against {hand:.4g}"

    # Compare the spread
    hands = [injection_step(case, level) for level in LEVELS_V.values()]
    spread, hand = figure(figures, "injection_spread_v", case), max(hands) - min(hands)
    print(f"  injection_spread_v {spread * 1e3:.4f} mV against {hand * 1e3:.4f} mV by hand")
    assert abs(spread / hand - 1) < CHARGE_TOLERANCE, f"{case}: injection_spread_v {spread:.4g} against {hand:.4g}"

    # Compare the edges with the stand-in's delays
    for name, hand in (("turn_on_s", turn_on_time(LIGHT_F)), ("turn_on_0p3pf_s", turn_on_time(HEAVY_F)),
                       ("turn_off_s", turn_off_time()), ("turn_off_0p3pf_s", turn_off_time())):
        measured = figure(figures, name, case)
        print(f"  {name} {measured * 1e12:.2f} ps against {hand * 1e12:.2f} ps by hand")
        assert abs(measured / hand - 1) < TIME_TOLERANCE, f"{case}: {name} {measured:.4g} s against {hand:.4g} s"

    # Check the stress, which the clocks set at VDD
    stress = figure(figures, "stress_v", case)
    print(f"  stress_v {stress:.4f} V against VDD = {VDD} V")
    assert abs(stress - VDD) < STRESS_TOLERANCE_V, f"{case}: stress_v {stress:.4f} V, not VDD"


def test_overstressed_gate_counts(decks, tmp_path):
    limit = row_limit("stress")
    hand = VDD + OVERSTRESS_V
    print(f"boot_switch_tran: overstressed_gate, whose G falls to {OVERSTRESS_V} V below VSS, hand stress {hand} V "
          f"against the row's {limit}")
    output = run(decks["boot_switch_tran"], "overstressed_gate", tmp_path)
    stress = figure(read_figures(output), "stress_v", "overstressed_gate")
    print(f"  stress_v {stress:.4f} V")
    assert abs(stress - hand) < STRESS_TOLERANCE_V, f"overstressed_gate: stress_v {stress:.4f} V against {hand} V"
    assert stress > limit, f"overstressed_gate: stress_v {stress:.4f} V does not exceed the row's {limit} V"

    # Check that the bench names the device between G and VDD
    where = re.search(r"(?m)^stress: largest on (\w+) of (\w+)", output)
    assert where, "the bench printed no line naming the most stressed device"
    print(f"  largest on {where[1]} of {where[2]}")
    assert where[1].upper() in ("MTV", "MGP"), f"the largest stress is on {where[1]}, not on MTV or MGP"


def test_switch_that_does_not_open_voids_the_run(decks, tmp_path):
    print("boot_switch_tran: leaky_switch, across which B follows A while off, must give no turn-on time")
    held = stand_in_parameters(CASES / "leaky_switch.spice")
    assert held["leakage"] == pytest.approx(1e-3), "leaky_switch.spice leaks no 1 mS"
    with pytest.raises(BenchError) as caught:
        run(decks["boot_switch_tran"], "leaky_switch", tmp_path)
    print(f"  {caught.value}")

    # Check that the bench's own guard spoke, and that no figure line names an edge
    # Expect failed measures too, since B never crosses the level of a step that is not there.
    log = (tmp_path / "ngspice.log").read_text()
    assert re.search(r"(?m)^Error: boot_switch_tran: a step of B at turn-on is under 0.1 V", log), \
        "the bench did not void the run for its missing steps"
    assert not re.search(r"(?im)^\s*turn_o\w*_s\s*=", log), "the voided run still printed a turn-on or turn-off time"


def stress_list(body):
    """[(device, drain, gate, source)] from the stress section of the transient deck, with the load net as B."""
    names = re.search(r"(?m)^set devices = \((.*)\)", body)
    size = re.search(r"(?m)^\s*let device_stress = vector\((\d+)\)", body)
    loop = re.search(r"(?m)^\s*while device lt (\d+)", body)
    if not (names and size and loop):
        raise BenchError("the transient deck has no device list, stress vector or device loop")
    devices = names[1].split()
    if not int(size[1]) == int(loop[1]) == len(devices):
        raise BenchError(f"the transient deck lists {len(devices)} devices, a stress vector of {size[1]} and a loop "
                         f"over {loop[1]}")

    # Read the terminals of each line in order
    terminals = []
    pattern = r"(?m)^\s*let device_stress\[(\d+)\] = terminal_stress\(v\(([^)]*)\), v\(([^)]*)\), v\(([^)]*)\)\)"
    for index, *nets in re.findall(pattern, body):
        if int(index) != len(terminals):
            raise BenchError(f"the stress line of index {index} stands at position {len(terminals)}")
        named = []
        for net in nets:
            net = net.strip().lower()
            if net == "{$load}":
                named.append("B")
            elif net.startswith("x{$load}."):
                named.append(net.split(".", 1)[1].upper())
            else:
                named.append(net.upper())
        terminals.append(tuple(named))
    if len(terminals) != len(devices):
        raise BenchError(f"the transient deck lists {len(devices)} devices and {len(terminals)} stress lines")
    return [(device.upper(), *nets) for device, nets in zip(devices, terminals)]


def commented_list(body):
    """[(device, drain, gate, source)] of the comment under "Devices as drain, gate and source" in the deck."""
    match = re.search(r"(?m)^\* Devices as drain, gate and source\n((?:\* .*\n)+)", body)
    if not match:
        raise BenchError("the transient deck has no comment listing the devices")
    entries = " ".join(line[2:] for line in match[1].splitlines()).split(",")
    return [tuple(entry.split()) for entry in entries if entry.strip()]


def cell_devices(cell):
    """[(device, drain, gate, source)] of the MOS devices of the cell's netlist, in its order."""
    found = []
    for line in cell.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"(?i)mos", words[5]):
            name = words[0][1:] if words[0][0] in "xX" else words[0]
            found.append((name.upper(), *(word.upper() for word in words[1:4])))
    return found


def test_stress_covers_every_device(decks):
    listed = stress_list(decks["boot_switch_tran"].body)
    drawn = cell_devices(decks["boot_switch_tran"].cell)
    print(f"boot_switch_tran: {len(listed)} devices in the stress list, {len(drawn)} MOS devices in the cell")
    assert drawn, "the cell in the transient deck has no MOS device"

    # Compare device by device, in the order of the schematic
    missing = [device for device in drawn if device not in listed]
    extra = [device for device in listed if device not in drawn]
    for device in missing:
        print(f"  the list lacks {device[0]} as drain {device[1]}, gate {device[2]}, source {device[3]}")
    for device in extra:
        print(f"  the cell has no {device[0]} as drain {device[1]}, gate {device[2]}, source {device[3]}")
    assert not missing and not extra, "the stress list of benches/boot_switch_tran.sch and the cell's devices differ"
    assert [device[0] for device in listed] == [device[0] for device in drawn], "the stress list is out of order"

    # Compare the comment
    commented = commented_list(decks["boot_switch_tran"].body)
    print(f"  {len(commented)} devices in the comment")
    assert commented == drawn, "the comment listing the devices differs from the cell's devices"


# Rows
def test_rows_name_printed_figures(resistor_output, charge_output):
    printed = {"boot_switch_dc": read_figures(resistor_output), "boot_switch_tran": read_figures(charge_output)}
    design = tomllib.loads(DESIGN.read_text())

    # Check the benches
    benches = {entry["name"]: entry for entry in design.get("bench", [])}
    for name in BENCHES:
        assert name in benches, f"{DESIGN.name} has no [[bench]] {name}"
        assert benches[name].get("deck") == f"build/bench/{name}.spice", f"bench {name} reads another deck"
        assert benches[name].get("cell") == "boot_switch", f"bench {name} does not hold boot_switch"

    # Check that every row's figure is printed
    rows = [row for row in design.get("spec", []) if row.get("figure", "").split(".")[0] in BENCHES]
    assert rows, f"{DESIGN.name} has no row on the boot_switch benches"
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        print(f"boot_switch: row {row['name']} reads {name} of {bench}")
        figure(printed[bench], name, f"{bench} on its stand-in")
        assert row.get("about"), f"row {row['name']} has no about"


# Broken output
@pytest.mark.parametrize("bench, name", [("boot_switch_dc", "ron_max_ohm"), ("boot_switch_tran", "injection_spread_v")])
def test_missing_figure_line_fails(resistor_output, charge_output, bench, name):
    print(f"{bench}: the output without its {name} line must fail")
    output = resistor_output if bench == "boot_switch_dc" else charge_output
    text = "\n".join(line for line in output.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match=f"printed no {name}") as caught:
        figure(read_figures(text), name, "the edited output")
    print(f"  {caught.value}")


@pytest.mark.parametrize("bench, name", [("boot_switch_dc", "ron_max_ohm"), ("boot_switch_tran", "injection_spread_v")])
def test_garbled_figure_line_fails(resistor_output, charge_output, bench, name):
    print(f"{bench}: the output with its {name} line garbled must fail")
    output = resistor_output if bench == "boot_switch_dc" else charge_output
    text, count = re.subn(rf"(?m)^({name}\s*=\s*)(\S+)", r"\g<1>1.0e-3V", output)
    assert count == 1, f"the output has no single {name} line to garble"
    with pytest.raises(BenchError, match=name) as caught:
        read_figures(text)
    print(f"  {caught.value}")

    # Check other lines that look like figures and are not
    for line in (f"{name} = nan", f"{name} =", f"{name} = 1.0e-03, 2.0e-03", f"{name} = 1.0e-03 V"):
        with pytest.raises(BenchError, match=name):
            read_figures(line)
        print(f"  refused {line!r}")
