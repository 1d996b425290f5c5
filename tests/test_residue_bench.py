# Residue bench cross-check

import math
import re
import tomllib
from pathlib import Path

import pytest

from bench_output import BenchError, check_ports, figure, make_decks, read_figures, run_ngspice, subcircuit_ports

REPOSITORY = Path(__file__).resolve().parents[1]
STAND_IN = REPOSITORY / "tests" / "cases" / "residue" / "residue_amp.spice"
LIMITS = REPOSITORY / "signoff" / "residue_amp_short.limits.toml"
DESIGN = REPOSITORY / "signoff" / "residue_amp.top.toml"

# Bench supply, as signoff sets it at the tt corner
VDD = 1.08

# Stand-in sizes, as its .param lines hold them
UNIT_F = 60.5e-15
PARASITIC_F = 110e-15
CDAC_UNIT_F = 4.1e-15
ATTENUATION_F = 47.1e-15
OUTPUT_WIRING_F = 50e-15

# Bench sizes and conditions, as benches/residue.sch holds them
NEXT_STAGE_F = 150e-15
REFERENCE_V = 0.4
PH1E_OPENS_S = 16.5e-9
IREF_A = 10e-6

# Read pairs on each side of the LSB toggle, as the bench takes them, and moved to 0.2 and 0.4 ns after the
# D lines step, the last DA step of the 12.4 kOhm run near 297.7 ns and the toggle near 308.1 ns
EARLY_READS = {"before": {"at=305.9n": "at=297.9n", "at=307.9n": "at=298.1n"},
               "after": {"at=316n": "at=308.3n", "at=318n": "at=308.5n"}}

# Agreement with the hand values
LSB_TOLERANCE = 0.05
SHIFT_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 0.001

# Longest make or ngspice run, in seconds
TIMEOUT = 60


# Deck
def instance_ports(text):
    """The nets of the deck's xdut line, continuation lines included, without the cell's name."""
    match = re.search(r"(?im)^xdut\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError("the residue deck has no xdut line")
    words = match[1].replace("\n+", " ").split()
    if words[-1].lower() != "residue_amp":
        raise BenchError(f"the residue deck's xdut is a {words[-1]}, not a residue_amp")
    return [word.upper() for word in words[:-1]]


@pytest.fixture(scope="module")
def deck():
    # Rebuild the deck when its schematic is newer
    text = make_decks(["residue"], TIMEOUT, "residue")["residue"].read_text()

    # Check that the deck leaves the cell to the run
    assert re.search(r"(?m)^\.control\b", text), "residue.spice has no control section"
    assert not re.search(r"(?im)^\.subckt\s+residue_amp\b", text), "residue.spice defines residue_amp itself"
    ports = instance_ports(text)
    print(f"residue: the deck's residue_amp has {len(ports)} ports", flush=True)
    return text


def stand_in(**settings):
    """The stand-in's text with some of its parameters set."""
    text = STAND_IN.read_text()

    # Set them on the residue_amp line only
    # The MDAC sides take some of the same names from it, so a search of the whole text would set theirs.
    header = re.search(r"(?im)^\.subckt\s+residue_amp\b.*(?:\n\+.*)*", text)
    if not header:
        raise BenchError("the stand-in has no .subckt residue_amp")
    line = header[0]
    for name, value in settings.items():
        pattern = rf"(?i)(\b{name}=)\S+"
        if not re.search(pattern, line):
            raise BenchError(f"the stand-in has no parameter {name}")
        line = re.sub(pattern, lambda match: f"{match[1]}{value}", line, count=1)
    return text[:header.start()] + line + text[header.end():]


def write_deck(folder, stand_in_text, deck_text):
    """A run folder with the bench deck on the stand-in and a start-up file of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "residue_amp.spice").write_text(stand_in_text)
    body = deck_text.split("\n", 1)[1].replace("$ROOT", str(REPOSITORY))
    lines = ["* residue cross-check", f".param vdd={VDD}", '.include "residue_amp.spice"', body]
    (folder / "deck.sp").write_text("\n".join(lines))

    # Give ngspice a .spiceinit in the run folder with one thread, so that a personal one can't change the run
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run(deck, folder, stand_in_text=None, deck_text=None, **settings):
    """What the bench printed on the stand-in with some parameters set."""
    text = stand_in_text if stand_in_text is not None else stand_in(**settings)
    check_ports(subcircuit_ports(text, "residue_amp", "the stand-in"), instance_ports(deck), "residue_amp",
                "the stand-in")
    write_deck(folder, text, deck_text if deck_text is not None else deck)
    shown = ", ".join(f"{name}={value}" for name, value in settings.items()) or "nominal"
    print(f"residue: stand-in, {shown}", flush=True)
    return run_ngspice(folder, TIMEOUT)


def design_limit(name, figure_name):
    """The max of a project row of the top cell's file."""
    rows = [row for row in tomllib.loads(DESIGN.read_text()).get("spec", []) if row.get("name") == name]
    assert rows and rows[0].get("max") is not None, f"{DESIGN} has no {name} row with a max"
    assert rows[0].get("figure") == figure_name, f"{DESIGN}: {name} judges {rows[0].get('figure')}"
    return rows[0]["max"]


def limit(name):
    """The max of a locked row."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    limits = [row.get("max") for row in rows if row.get("name") == name]
    assert limits and limits[0] is not None, f"{LIMITS} has no {name} row with a max"
    return limits[0]


def conversions(figures, name, where):
    """A per-conversion figure of the six conversions, as a list."""
    return [figure(figures, f"{name}_{number}", where) for number in range(1, 7)]


# Hand values
def hand_lsb():
    """LSB steps of one C-DAC unit at the output and at the virtual ground, differential, from the stand-in's
    capacitors and the bench's load."""
    feedback_series = UNIT_F * (3 * UNIT_F + PARASITIC_F) / (4 * UNIT_F + PARASITIC_F)
    output = NEXT_STAGE_F + OUTPUT_WIRING_F + feedback_series
    top = 257 * CDAC_UNIT_F + ATTENUATION_F * output / (ATTENUATION_F + output)
    top_step = CDAC_UNIT_F * VDD / top
    output_step = top_step * ATTENUATION_F / (ATTENUATION_F + output)
    virtual_step = output_step * UNIT_F / (4 * UNIT_F + PARASITIC_F)
    return 2 * virtual_step, 2 * output_step


def check_lsb_against_hand(figures, where):
    """Fail unless lsb_v and lsb_out_v lie within LSB_TOLERANCE of their hand values."""
    virtual, output = hand_lsb()
    for name, hand in (("lsb_v", virtual), ("lsb_out_v", output)):
        measured = figure(figures, name, where)
        print(f"residue: {where}, {name} {measured * 1e3:.4f} mV against {hand * 1e3:.4f} mV by hand")
        assert abs(measured / hand - 1) < LSB_TOLERANCE, f"{where}: {name} {measured:.4g} V against {hand:.4g} V"


def reference_code(vin):
    """The ideal sub-ADC's code for a differential input."""
    return max(-3, min(3, round(vin / 0.1)))


@pytest.fixture(scope="module")
def nominal(deck, tmp_path_factory):
    return read_figures(run(deck, tmp_path_factory.mktemp("nominal")))


@pytest.fixture(scope="module")
def reference_switch(deck, tmp_path_factory):
    """The figures on a stand-in with reference switches of a given resistance, each run once for the module."""
    runs = {}

    def figures(resistance):
        if resistance not in runs:
            folder = tmp_path_factory.mktemp(f"ron_reference_{resistance}")
            runs[resistance] = read_figures(run(deck, folder, ron_reference=resistance))
        return runs[resistance]
    return figures


# Nominal
def test_nominal_run(nominal):
    within = figure(nominal, "within_lsb", "nominal")
    spread = figure(nominal, "spread_lsb", "nominal")
    balance = figure(nominal, "charge_balance_lsb", "nominal")
    print(f"residue: nominal, within_lsb {within:g}, spread_lsb {spread:.3f}, charge_balance_lsb {balance:.3f}")
    assert within == 1, f"nominal: within_lsb {within:g} with a spread of {spread:.3f} LSB"

    # Compare the charge balance with half the spread
    # The output errors are the final Vx values divided by beta, so their largest distance from the midpoint is half
    # the spread, on the output LSB that is the Vx LSB divided by the same beta.
    assert abs(balance / (spread / 2) - 1) < LSB_TOLERANCE, \
        f"nominal: charge_balance_lsb {balance:.3f} against half the spread, {spread / 2:.3f}"
    assert balance < limit("residue_charge_balance"), f"nominal: charge_balance_lsb {balance:.3f} fails the row"

    # Show that the Vx LSB, the wrong scale, fails the row
    # Design review R14: the output deviation divided by the Vx LSB is larger by the ratio of the two LSBs.
    lsb_v = figure(nominal, "lsb_v", "nominal")
    lsb_out_v = figure(nominal, "lsb_out_v", "nominal")
    wrong_scale = balance * lsb_out_v / lsb_v
    print(f"  on the Vx LSB it would read {wrong_scale:.2f}")
    assert wrong_scale > limit("residue_charge_balance"), "nominal: the Vx scale passes the row as well"


def test_lsb_against_hand(nominal):
    check_lsb_against_hand(nominal, "nominal")


def test_conversion_against_hand(nominal):
    # Check the first conversion's output at the read time against 4 Vin - k 0.4 V
    vin = figure(nominal, "vin_v_1", "nominal")
    hand = 4 * vin - reference_code(vin) * REFERENCE_V
    measured = figure(nominal, "vout_v_1", "nominal")
    lsb_out_v = figure(nominal, "lsb_out_v", "nominal")
    print(f"residue: conversion 1, Vin {vin} V, k {reference_code(vin)}, VOUTP - VOUTN {measured:.5f} V against "
          f"{hand:.5f} V by hand")
    assert abs(measured - hand) < lsb_out_v, f"nominal: conversion 1 reads {measured:.5f} V against {hand:.5f} V"

    # Check every conversion's reference code against the sub-ADC's thresholds
    for number, vin in enumerate(conversions(nominal, "vin_v", "nominal"), start=1):
        code = figure(nominal, f"reference_code_{number}", "nominal")
        assert code == reference_code(vin), f"nominal: conversion {number} has k {code:g} for {vin} V"


def test_conversions_cover_the_codes(nominal):
    codes = set(conversions(nominal, "reference_code", "nominal"))
    print(f"residue: reference codes {sorted(codes)}")
    assert {-3, 0, 3} <= codes, "the six conversions do not take the codes -3, 0 and +3"


# Residue error window
@pytest.mark.parametrize("spread", [1.9, 2.1])
@pytest.mark.parametrize("first", ["largest", "smallest"])
def test_placed_spread(deck, nominal, tmp_path, spread, first):
    # Place the first conversion's final Vx so that it holds the largest or the smallest value of the run
    final = conversions(nominal, "vx_v", "nominal")
    lsb_v = figure(nominal, "lsb_v", "nominal")
    others = final[1:]
    target = min(others) + spread * lsb_v if first == "largest" else max(others) - spread * lsb_v
    figures = read_figures(run(deck, tmp_path, shift1=f"{target - final[0]:.6e}"))

    # Check the placement, then the verdict
    placed = figure(figures, "spread_lsb", "placed")
    within = figure(figures, "within_lsb", "placed")
    print(f"  spread_lsb {placed:.4f} against {spread} placed, {first} first, within_lsb {within:g}")
    assert abs(placed - spread) < SHIFT_TOLERANCE, f"placed spread {placed:.4f} LSB against {spread}"
    assert within == (1 if spread <= 2 else 0), f"spread {placed:.4f} LSB gives within_lsb {within:g}"


# Charge balance window
@pytest.mark.parametrize("distance", [0.9, 1.1])
@pytest.mark.parametrize("place", ["first", "last"])
def test_placed_output(deck, nominal, tmp_path, distance, place):
    # Place one conversion's output error above the rest, so that it lies at the distance from the midpoint
    errors = conversions(nominal, "output_error_v", "nominal")
    lsb_out_v = figure(nominal, "lsb_out_v", "nominal")
    index = 0 if place == "first" else 5
    others = errors[:index] + errors[index + 1:]
    target = min(others) + 2 * distance * lsb_out_v
    assert target > max(others), "the nominal output errors spread too far for the placement"
    figures = read_figures(run(deck, tmp_path, **{f"error{index + 1}": f"{target - errors[index]:.6e}"}))

    # Check the placement, then the verdict against the locked row
    balance = figure(figures, "charge_balance_lsb", "placed")
    row = limit("residue_charge_balance")
    print(f"  charge_balance_lsb {balance:.4f} against {distance} placed {place}, row at most {row}")
    assert abs(balance - distance) < SHIFT_TOLERANCE, f"placed output {balance:.4f} LSB against {distance}"
    assert (balance <= row) == (distance <= row), f"charge_balance_lsb {balance:.4f} against the row's {row}"


# Input settling, design review S1
def test_input_short_of_final(deck, tmp_path):
    # Let each unit's input settle to 1 % of its step when PH1E opens
    tau = PH1E_OPENS_S / math.log(100)
    figures = read_figures(run(deck, tmp_path, tau_input=f"{tau:.6e}"))
    within = figure(figures, "within_lsb", "short input")
    balance = figure(figures, "charge_balance_lsb", "short input")
    print(f"  within_lsb {within:g}, charge_balance_lsb {balance:.2f}")

    # Check that the virtual ground misses it and the output does not
    assert within == 1, "short input: the virtual ground's spread shows the short input after all"
    assert balance > 5 * limit("residue_charge_balance"), f"short input: charge_balance_lsb {balance:.2f} only"


# Feedback switch, design review R10
@pytest.mark.parametrize("resistance", ["50", "12.4k"])
def test_feedback_switch(deck, tmp_path, resistance):
    figures = read_figures(run(deck, tmp_path, ron_feedback=resistance))
    settling = figure(figures, "step_settling_lsb", f"ron_feedback {resistance}")
    row = design_limit("step_settling", "residue.step_settling_lsb")
    print(f"  step_settling_lsb {settling:.3f} against {row}")
    assert (settling < row) == (resistance == "50"), \
        f"ron_feedback {resistance}: step_settling_lsb {settling:.3f}"


# Reference switches, design review T1
@pytest.mark.parametrize("resistance", ["1k", "12.4k"])
def test_reference_switch(reference_switch, resistance):
    figures = reference_switch(resistance)
    settling = figure(figures, "step_settling_lsb", f"ron_reference {resistance}")
    row = design_limit("step_settling", "residue.step_settling_lsb")
    print(f"  step_settling_lsb {settling:.3f} against {row}")
    assert (settling < row) == (resistance == "1k"), \
        f"ron_reference {resistance}: step_settling_lsb {settling:.3f}"


def test_toggle_read_after_settling(reference_switch):
    # Check the LSB toggle on reference switches of 12.4 kOhm, whose bottom plates settle slowest
    check_lsb_against_hand(reference_switch("12.4k"), "ron_reference 12.4k")


@pytest.mark.parametrize("resistance", ["10", "12.4k"])
@pytest.mark.parametrize("side", ["before", "after"])
def test_early_toggle_read(deck, tmp_path, side, resistance):
    # Move the read pair on one side of the toggle to just after the D lines step
    text = deck
    for late, early in EARLY_READS[side].items():
        text, count = re.subn(rf"\b{re.escape(late)}(?=\s|$)", early, text)
        assert count > 0, f"the deck reads nothing {late}"
    print(f"residue: reads {side} the toggle moved to {', '.join(EARLY_READS[side].values())}")

    # Check that the slow plates void the run and the fast ones still measure the LSB
    if resistance == "12.4k":
        with pytest.raises(BenchError, match="still settles") as caught:
            run(deck, tmp_path, deck_text=text, ron_reference=resistance)
        print(f"  {caught.value}")
    else:
        figures = read_figures(run(deck, tmp_path, deck_text=text, ron_reference=resistance))
        check_lsb_against_hand(figures, f"early reads, ron_reference {resistance}")


# Drift through the toggle
def test_steady_drift_is_removed(deck, tmp_path):
    # Leak a steady current into each side of Vx from the last read on, 1.5 uV per ns on each side
    # The drawn cell drifts by a few uV per ns after the DA steps. Over the 10.1 ns between the toggle's reads
    # this drift moves Vx by about 14 % of an LSB, which the bench must take out.
    leak = 1.5e-6 / 1e-9 * (3 * UNIT_F + PARASITIC_F + 3 * 10e-15 + 50e-15)
    text = stand_in().replace(".ends residue_amp", f"Idriftp VSS VXP pwl(0 0 299n 0 299.1n {leak:.4e})\n"
                              f"Idriftn VXN VSS pwl(0 0 299n 0 299.1n {leak:.4e})\n.ends residue_amp")
    figures = read_figures(run(deck, tmp_path, stand_in_text=text))

    # Check that the raw step carries the drift and the LSB does not
    virtual, _ = hand_lsb()
    raw = abs(figure(figures, "vx_after", "drift") - figure(figures, "vx_before", "drift"))
    print(f"  raw step {raw * 1e3:.4f} mV against {virtual * 1e3:.4f} mV by hand")
    assert abs(raw / virtual - 1) > 2 * LSB_TOLERANCE, "the planted drift does not show in the raw step"
    check_lsb_against_hand(figures, "steady drift")


# Supply current
def test_supply_current_counts_iref(nominal):
    # Check that the stand-in's figure is the bench's IREF alone
    # The stand-in's behavioural sources draw nothing from VDD, and IREF runs from the VDD node into the cell.
    current = figure(nominal, "supply_current_a", "nominal")
    print(f"residue: supply_current_a {current * 1e6:.4f} uA against IREF {IREF_A * 1e6:g} uA")
    assert abs(current / IREF_A - 1) < SUPPLY_TOLERANCE, f"nominal: supply_current_a {current:.4g} A"


# Op-amp outputs, design review R12
def test_clamped_outputs_stay(nominal):
    excursion = figure(nominal, "opamp_excursion_v", "nominal")
    print(f"residue: opamp_excursion_v {excursion * 1e6:.2f} uV with an ideal clamp")
    assert excursion < 1e-3, f"nominal: opamp_excursion_v {excursion:.3g} V with an ideal clamp"


def test_weak_clamp_shows(deck, tmp_path):
    # Weaken the clamp and the hold of the op-amp's pole, so that the op-amp amplifies Vx into the clamp
    text = stand_in().replace("on(v(CLAMP)) / ron", "on(v(CLAMP)) / 20k")
    assert text.count("/ 20k") == 3, "the stand-in's clamp lines have changed"
    figures = read_figures(run(deck, tmp_path, stand_in_text=text))
    excursion = figure(figures, "opamp_excursion_v", "weak clamp")
    print(f"  opamp_excursion_v {excursion * 1e3:.2f} mV with a 20 kOhm clamp")
    assert excursion > 1e-3, f"weak clamp: opamp_excursion_v {excursion:.3g} V"


# Voided runs
def test_wrong_way_toggle_voids(deck, tmp_path):
    print("residue: lsb_sign -1, whose bit-0 units step the wrong way, must give no figure")
    with pytest.raises(BenchError, match="void") as caught:
        run(deck, tmp_path, lsb_sign="-1")
    print(f"  {caught.value}")
    log = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?im)^\s*(within_lsb|charge_balance_lsb|code_excursion_lsb)\s*=", log), \
        "the voided run still printed a row's figure"


@pytest.mark.parametrize("ratio, node", [(0.48, "lsb_design"), (2.05, "lsb_design"), (0.48, "lsb_out_design"),
                                         (2.05, "lsb_out_design")])
def test_toggle_outside_its_window_voids(deck, nominal, tmp_path, ratio, node):
    # Set the design value so that the measured step lies just outside the window
    name = "lsb_v" if node == "lsb_design" else "lsb_out_v"
    measured = figure(nominal, name, "nominal")
    design = measured / ratio
    text, count = re.subn(rf"(?m)^\.csparam {node} = \S+", f".csparam {node} = {design:.6e}", deck)
    assert count == 1, f"the deck has no .csparam {node} line"
    print(f"residue: {name} {measured * 1e3:.4f} mV is {ratio} times a design value of {design * 1e3:.4f} mV")
    with pytest.raises(BenchError, match="void"):
        run(deck, tmp_path, deck_text=text)


@pytest.mark.parametrize("node", ["lsb_design", "lsb_out_design"])
def test_toggle_inside_its_window_runs(deck, nominal, tmp_path, node):
    # Set the design value so that the measured step lies just inside the window's upper end
    name = "lsb_v" if node == "lsb_design" else "lsb_out_v"
    measured = figure(nominal, name, "nominal")
    text = re.sub(rf"(?m)^\.csparam {node} = \S+", f".csparam {node} = {measured / 1.95:.6e}", deck)
    figures = read_figures(run(deck, tmp_path, deck_text=text))
    assert figure(figures, "within_lsb", "inside") == 1, "a toggle inside its window voids the run"


def test_missing_port_fails(deck, tmp_path):
    print("residue: a stand-in without the port COMPP must fail")
    text = re.sub(r"(?m)^(\.subckt residue_amp .*?) COMPP ", r"\1 ", stand_in(), count=1)
    text = re.sub(r"(?m)^(\+ D7 .*?) COMPP ", r"\1 ", text, count=1)
    with pytest.raises(BenchError, match="missing COMPP") as caught:
        run(deck, tmp_path, stand_in_text=text)
    print(f"  {caught.value}")


def test_garbled_figure_line_fails():
    print("residue: a figure line that does not parse must fail")
    with pytest.raises(BenchError, match="can't read figure line"):
        read_figures("within_lsb = 1.000000e+00\nspread_lsb = 0.9x62\n")


def test_missing_figure_fails():
    print("residue: a missing figure must fail")
    with pytest.raises(BenchError, match="printed no charge_balance_lsb"):
        figure(read_figures("within_lsb = 1\n"), "charge_balance_lsb", "residue")
