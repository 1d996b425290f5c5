# cdac_weights and cdac_codes bench cross-check

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_output import (BenchError, check_ports, figure, make_decks, read_figures, run_ngspice, split_deck,
                          subcircuit_ports)

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "cdac_weights"
DESIGN = REPOSITORY / "signoff" / "residue_amp.design.toml"
BENCHES = ("cdac_weights", "cdac_codes")

# Bench supply, as signoff sets it at the tt corner
VDD = 1.08

# Capacitors of the stand-ins, cap_cmim squares at cap_typ, and the bench load
UNIT_UM = 1.6
ATTENUATION_UM = 5.55
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 0.04e-15
LOAD_F = 250e-15

# Agreement with the hand calculations
LSB_TOLERANCE = 0.02
DNL_TOLERANCE_LSB = 0.02
NEAR_ZERO_LSB = 1e-3

# Drifting stand-in: its current into the P top node, and the times of the first and last mid-scale reads of
# benches/cdac_weights.sch
LEAK_A = 1e-6
MIDSCALE_READS_S = (3.9e-9, 21.9e-9)

# Planted weights as (bit, units in its group on each side, hand DNL in LSB)
# A group of 2^b + e units (b below 7) steps by 1 + e units where bit b rises, by 1 - e units where it falls under
# a carry, and by 1 unit elsewhere, against an average step of (255 + e) / 255 units. The largest DNL is then
# 256 |e| / (255 + e) LSB, where bit b falls.
PLANTED = {
    "large_weight_inside": (4, 16.47, 0.47098),
    "large_weight_past": (4, 16.53, 0.53097),
    "small_weight_inside": (4, 15.53, 0.47271),
    "small_weight_past": (4, 15.47, 0.53319),
}

# Stand-ins that must void the weight bench
VOIDED = {
    "wrong_sign": "bit 2 steps the wrong way",
    "oversized_weight": "bit 0 holds 3 units",
}

# Longest make or ngspice run, in seconds
TIMEOUT = 30


@dataclass(frozen=True)
class Deck:
    name: str
    body: str
    ports: list


def dnl_limit():
    """The max of the cdac_dnl row, read from the design configuration."""
    rows = tomllib.loads(DESIGN.read_text()).get("spec", [])
    limits = [row.get("max") for row in rows if row.get("name") == "cdac_dnl"]
    assert limits and limits[0] is not None, f"{DESIGN} has no cdac_dnl row with a max"
    return limits[0]


# Decks
@pytest.fixture(scope="module")
def decks():
    # Rebuild the decks when their schematics are newer
    paths = make_decks(BENCHES, TIMEOUT, "cdac_weights")

    # Drop each deck's own cdac_da
    found = {}
    for name in BENCHES:
        path = paths[name]
        body, cell = split_deck(path.read_text(), "cdac_da", path)
        ports = subcircuit_ports(cell, "cdac_da", path.name)
        assert re.search(r"(?im)^xdut\s.*\scdac_da\s*$", body), f"{name}.spice has no xdut of cdac_da"
        print(f"cdac_weights: {name}.spice without its cdac_da, whose ports are {' '.join(ports)}")
        found[name] = Deck(name, body, ports)
    return found


def write_deck(folder, stand_in, deck):
    """A run folder with the bench deck on the stand-in, and a start-up file of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {deck.name} cross-check, {stand_in.stem}", f".param vdd={VDD}", f'.include "{stand_in}"', deck.body]
    (folder / "deck.sp").write_text("\n".join(lines))

    # Start-up file
    # Give ngspice a .spiceinit in the run folder, so that a personal one can't change how it reads the deck.
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def simulate(deck, case, folder):
    """The figures of a bench on the stand-in tests/cases/cdac_weights/CASE.spice."""
    stand_in = CASES / f"{case}.spice"
    check_ports(subcircuit_ports(stand_in.read_text(), "cdac_da", stand_in.name), deck.ports, "cdac_da", stand_in.name)
    write_deck(folder, stand_in, deck)
    return read_figures(run_ngspice(folder, TIMEOUT))


def group_units(case, bit):
    """The units of the P and N groups of one bit in a stand-in, from lines such as C4P TOPP B4P {16.47 * unit}."""
    text = (CASES / f"{case}.spice").read_text()
    units = []
    for side in "PN":
        match = re.search(rf"(?im)^C{bit}{side}\s+TOP{side}\s+B{bit}{side}\s+\{{(?:([\d.]+)\s*\*\s*)?unit\}}\s*$", text)
        if not match:
            raise BenchError(f"{case}.spice has no group C{bit}{side} of units")
        units.append(float(match[1] or 1))
    return units


# Hand calculations
def cmim(side_um):
    return AREA_F_PER_UM2 * side_um ** 2 + EDGE_F_PER_UM * 4 * side_um


def top_node():
    """(unit, attenuation, top node) capacitances of one side of the stand-ins, in farads.

    The top node holds the 256 units (255 binary and the termination) and the attenuation capacitor in series with
    the load."""
    unit, attenuation = cmim(UNIT_UM), cmim(ATTENUATION_UM)
    return unit, attenuation, 256 * unit + attenuation * LOAD_F / (attenuation + LOAD_F)


def hand_lsb():
    """Differential output step of one unit of bottom plate, in volts.

    A unit whose bottom plate rises by VDD puts unit * VDD on its top node, which steps by that charge over the
    top node's capacitance. The attenuation capacitor and the load divide that step by
    attenuation / (attenuation + load), and the other side steps the other way, which doubles it.
    """
    unit, attenuation, top = top_node()
    return 2 * unit * VDD / top * attenuation / (attenuation + LOAD_F)


def hand_drift_lsb():
    """Drift of mid-scale between its two reads on the drifting stand-in, in LSB.

    After the reset opens, LEAK_A charges the P top node, and the attenuation capacitor and the load divide the ramp
    on to OUTP."""
    _, attenuation, top = top_node()
    top_ramp = LEAK_A * (MIDSCALE_READS_S[1] - MIDSCALE_READS_S[0]) / top
    return top_ramp * attenuation / (attenuation + LOAD_F) / hand_lsb()


# Nominal
@pytest.fixture(scope="module")
def ideal_output(decks, tmp_path_factory):
    print("cdac_weights: ideal, the ideal stand-in")
    folder = tmp_path_factory.mktemp("ideal")
    stand_in = CASES / "ideal.spice"
    ports = subcircuit_ports(stand_in.read_text(), "cdac_da", stand_in.name)
    check_ports(ports, decks["cdac_weights"].ports, "cdac_da", stand_in.name)
    write_deck(folder, stand_in, decks["cdac_weights"])
    return run_ngspice(folder, TIMEOUT)


def test_ideal_weights(ideal_output):
    figures = read_figures(ideal_output)
    dnl = figure(figures, "dnl_max_lsb", "ideal")
    lsb = figure(figures, "lsb_out_v", "ideal")
    span = figure(figures, "range_v", "ideal")
    expected = hand_lsb()
    print(f"  dnl_max_lsb {dnl:.3g}, lsb_out_v {lsb * 1e3:.5g} mV against {expected * 1e3:.5g} mV by hand, "
          f"range_v {span * 1e3:.5g} mV")

    # Compare with the hand values
    assert dnl < NEAR_ZERO_LSB, f"ideal: dnl_max_lsb is {dnl:.3g}, not near 0"
    assert abs(lsb / expected - 1) < LSB_TOLERANCE, \
        f"ideal: lsb_out_v {lsb:.5g} V against {expected:.5g} V by hand, outside {LSB_TOLERANCE * 100:g} %"
    assert abs(span / (127.5 * expected) - 1) < LSB_TOLERANCE, \
        f"ideal: range_v {span:.5g} V against 127.5 LSB = {127.5 * expected:.5g} V"

    # Check each weight, and that mid-scale stands still
    for bit in range(8):
        weight = figure(figures, f"weight_{bit}_lsb", "ideal")
        assert abs(weight - 2 ** bit) < NEAR_ZERO_LSB, f"ideal: weight_{bit}_lsb is {weight:.6g}, not {2 ** bit}"
    drift = figure(figures, "midscale_drift_lsb", "ideal")
    assert abs(drift) < NEAR_ZERO_LSB, f"ideal: midscale_drift_lsb is {drift:.3g}, not near 0"


def test_drift_cancels(decks, tmp_path):
    print(f"cdac_weights: drifting, {LEAK_A * 1e6:g} uA into the P top node, must read the ideal weights")
    figures = simulate(decks["cdac_weights"], "drifting", tmp_path)

    # Compare the drift with the hand value
    drift, expected = figure(figures, "midscale_drift_lsb", "drifting"), hand_drift_lsb()
    print(f"  midscale_drift_lsb {drift:.4f} against {expected:.4f} by hand")
    assert abs(drift / expected - 1) < LSB_TOLERANCE, \
        f"drifting: midscale_drift_lsb {drift:.4f} against {expected:.4f} by hand, outside {LSB_TOLERANCE * 100:g} %"

    # Check that the drift leaves every weight and the DNL as on the ideal stand-in
    for bit in range(8):
        weight = figure(figures, f"weight_{bit}_lsb", "drifting")
        print(f"  weight_{bit}_lsb {weight:.6f}")
        assert abs(weight - 2 ** bit) < NEAR_ZERO_LSB, f"drifting: weight_{bit}_lsb is {weight:.6g}, not {2 ** bit}"
    dnl = figure(figures, "dnl_max_lsb", "drifting")
    assert dnl < NEAR_ZERO_LSB, f"drifting: dnl_max_lsb is {dnl:.3g}, not near 0"


# Planted weights
@pytest.mark.parametrize("case", PLANTED)
def test_planted_weight(decks, tmp_path, case):
    bit, units, hand = PLANTED[case]
    limit = dnl_limit()
    print(f"cdac_weights: {case}, bit {bit} at {units:g} units, hand DNL {hand:.5f} LSB against the row's {limit:g}")

    # Check that the stand-in holds the planted group
    assert group_units(case, bit) == [units, units], f"{case}.spice does not hold {units:g} units in bit {bit}"

    # Compare with the hand value, and with the row
    dnl = figure(simulate(decks["cdac_weights"], case, tmp_path), "dnl_max_lsb", case)
    print(f"  dnl_max_lsb {dnl:.5f}, {dnl - hand:+.5f} from the hand value")
    assert abs(dnl - hand) < DNL_TOLERANCE_LSB, f"{case}: dnl_max_lsb {dnl:.5f} against {hand:.5f} by hand"
    assert (dnl <= limit) == (hand <= limit), f"{case}: dnl_max_lsb {dnl:.5f} lies on the wrong side of {limit:g}"


def test_planted_weights_straddle_the_limit():
    # Check that a too-large and a too-small weight each stand once inside and once past the row
    limit = dnl_limit()
    sides = {(units > 2 ** bit, hand > limit) for bit, units, hand in PLANTED.values()}
    print(f"cdac_weights: planted (too large, past {limit:g}) pairs: {sorted(sides)}")
    assert sides == {(True, False), (True, True), (False, False), (False, True)}


# Voided runs
@pytest.mark.parametrize("case", VOIDED)
def test_wrong_weight_voids_the_run(decks, tmp_path, case):
    print(f"cdac_weights: {case}, where {VOIDED[case]}, must give no DNL")
    with pytest.raises(BenchError, match="outside 0.5 to 2 times") as caught:
        simulate(decks["cdac_weights"], case, tmp_path)
    print(f"  {caught.value}")

    # Check that no figure line names the DNL
    log = (tmp_path / "ngspice.log").read_text()
    assert not re.search(r"(?im)^\s*dnl_max_lsb\s*=", log), f"{case}: the voided run still printed dnl_max_lsb"


# Broken output
def test_missing_figure_line_fails(ideal_output):
    print("cdac_weights: the ideal output without its dnl_max_lsb line must fail")
    text = "\n".join(line for line in ideal_output.splitlines() if not line.startswith("dnl_max_lsb"))
    with pytest.raises(BenchError, match="printed no dnl_max_lsb") as caught:
        figure(read_figures(text), "dnl_max_lsb", "the edited output")
    print(f"  {caught.value}")


def test_garbled_figure_line_fails(ideal_output):
    print("cdac_weights: the ideal output with its dnl_max_lsb line garbled must fail")
    text, count = re.subn(r"(?m)^(dnl_max_lsb\s*=\s*)(\S+)", r"\g<1>4.7e-1l", ideal_output)
    assert count == 1, "the ideal output has no single dnl_max_lsb line to garble"
    with pytest.raises(BenchError, match="dnl_max_lsb") as caught:
        read_figures(text)
    print(f"  {caught.value}")

    # Check other lines that look like figures and are not
    for line in ("dnl_max_lsb = nan", "dnl_max_lsb =", "lsb_out_v = 1.28e-03, 4.1e-05", "weight_7_lsb = 128 LSB"):
        with pytest.raises(BenchError, match=line.split()[0]):
            read_figures(line)
        print(f"  refused {line!r}")


# Staircase cross-check
@pytest.mark.parametrize("case", ["ideal", *PLANTED])
def test_codes_agree_with_weights(decks, tmp_path, case):
    hand = PLANTED[case][2] if case in PLANTED else 0
    print(f"cdac_codes: {case}, hand DNL {hand:.5f} LSB")
    figures = simulate(decks["cdac_codes"], case, tmp_path)
    dnl = figure(figures, "dnl_codes_max_lsb", case)
    agreement = figure(figures, "weights_agreement_lsb", case)
    print(f"  dnl_codes_max_lsb {dnl:.5f}, weights_agreement_lsb {agreement:.3g}")

    # Compare with the hand value and with the weight method
    assert abs(dnl - hand) < DNL_TOLERANCE_LSB, f"{case}: dnl_codes_max_lsb {dnl:.5f} against {hand:.5f} by hand"
    assert agreement < NEAR_ZERO_LSB, f"{case}: weights_agreement_lsb is {agreement:.3g}, not near 0"
