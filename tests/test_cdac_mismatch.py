# C-DAC group mismatch

import dataclasses
import math
import os
import re
import shutil
import signal
import statistics
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from cleat.netlist import logical_lines, parse_number

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "cdac_mismatch"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = KIT / "models" / "cornerCAP.lib"
DRAW_FILE = KIT / "models" / "capacitors_mod_mismatch.lib"

# Cell and its views
CELL = "cdac_da"
SCHEMATIC = REPOSITORY / "build" / "netlist" / f"{CELL}.spice"
LAYOUT = REPOSITORY / "build" / "gds" / f"{CELL}.gds"
EXTRACTED = REPOSITORY / "build" / "extracted" / f"{CELL}.spice"
EXTRACT_CONFIG = "signoff/residue_amp_short.toml"

# Groups under test
SIGMA_GROUP = "B7P"
COUNTED_GROUPS = ("B7P", "B7N")

# Kit sections
NOMINAL = "cap_typ"
MISMATCH = "cap_typ_mismatch"

# Mismatch seeds
# Take 400 seeds. A sigma from n samples has a relative standard error of 1/sqrt(2(n - 1)), 3.5 % at 400, which
# puts the 20 % window around the Pelgrom estimate 5.7 standard errors out. The schematic and the extracted group
# draw the same numbers for one seed when their units agree in size and count, and two independent sets of draws
# would still differ by only 5 % rms.
SEEDS = range(1, 401)

# Sigma agreement, the larger over the smaller
TOLERANCE = 0.20

# Measurement frequency
FREQUENCY = 1e6

# Time-outs in seconds
NGSPICE_TIMEOUT = 120
NETLIST_TIMEOUT = 120

# Allow 20 minutes for each layout step, since Magic alone takes 2 to 3 minutes on 256 MIM units and other
# sessions share the machine.
BUILD_TIMEOUT = 1200

# Output lines
GROUP_NAME = re.compile(r"B([0-7])([PN])")
SAMPLE_LINE = re.compile(r"sample (\S+)")
CAPACITANCE_LINE = re.compile(r"(?i)capacitance\s*=\s*(.*)")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|\berror:|aborted|failed!|no such vector|could not find"
                   r"|too (many|few) parameters|interrupted")


class GroupError(ValueError):
    pass


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    top: str
    bottom: str
    width: float
    length: float
    multiplier: float

    @property
    def area_um2(self):
        return self.width * self.length * 1e12


@dataclass(frozen=True)
class Group:
    units: tuple
    nominal: float
    sigma: float

    @property
    def unit_capacitance(self):
        return self.nominal / sum(unit.multiplier for unit in self.units)


# Commands
def run_command(command, timeout, what):
    """(exit code, output) of a command run from the project's root. A time-out ends its process group and fails."""
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=REPOSITORY, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"{what}: {' '.join(command)} took over {timeout} s")
    print(f"cdac_mismatch: {' '.join(command)} exited with {process.returncode} after "
          f"{time.monotonic() - started:.1f} s")
    return process.returncode, output


def tail(output, lines=20):
    return "\n".join(output.splitlines()[-lines:])


# Netlists
def expected_units(group):
    """The unit count of group B{k}{S}, which is 2**k."""
    match = GROUP_NAME.fullmatch(group)
    if not match:
        raise GroupError(f"{group} is no group name of the form B<bit><P or N>")
    return 2 ** int(match[1])


def read_units(path, group):
    """The cap_cmim units of one group in the cdac_da subcircuit of a netlist: a count other than 2**k, a unit
    with m other than 1, a top plate off TOP<side> or units of two sizes raise. Net names match in any case, as in
    SPICE, since Magic writes the inner nets in lower case."""
    path = Path(path)
    count = expected_units(group)
    if not path.is_file():
        raise GroupError(f"no netlist at {path}")
    top_net = f"TOP{group[-1]}"
    units, inside, found = [], False, False
    for line in logical_lines(path.read_text()):
        words = line.split()

        # Track the cdac_da subcircuit
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
            found |= inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or "cap_cmim" not in (word.lower() for word in words):
            continue

        # Read name, top plate, bottom plate and model, then the parameters
        positional = [word for word in words if "=" not in word]
        if len(positional) != 4 or positional[3].lower() != "cap_cmim" or words[:4] != positional:
            raise GroupError(f"{path}: can't read cap_cmim line '{line}'")
        name, top, bottom = positional[:3]
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[4:])}
        if bottom.upper() != group:
            continue
        for key in ("w", "l"):
            if key not in parameters:
                raise GroupError(f"{path}: {name} has no {key}")
        unit = Unit(name, top, bottom, parse_number(parameters["w"], f"{name} w"),
                    parse_number(parameters["l"], f"{name} l"), parse_number(parameters.get("m", "1"), f"{name} m"))

        # Check the unit
        if unit.multiplier != 1:
            raise GroupError(f"{path}: {name} of group {group} has m={parameters['m']}, where each unit must be "
                             f"a device of its own (design review R8)")
        if unit.top.upper() != top_net:
            raise GroupError(f"{path}: {name} of group {group} has its top plate on {unit.top}, not {top_net}")
        units.append(unit)

    # Check the group as a whole
    if not found:
        raise GroupError(f"{path} has no subcircuit {CELL}")
    if len(units) != count:
        raise GroupError(f"{path}: group {group} has {len(units)} cap_cmim units, where it needs {count}")
    sizes = {(unit.width, unit.length) for unit in units}
    if len(sizes) != 1:
        raise GroupError(f"{path}: group {group} has units of {len(sizes)} sizes, where it needs one")
    return tuple(units)


# Decks
def run_folder(folder):
    """A run folder with the kit's start-up file, limited to one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as start_up:
        start_up.write("\nset num_threads=1\n")
    return folder


def deck_text(units, section, seeds, options=()):
    """A deck that drives the units' top plates against ground and prints the capacitance, once or per seed."""
    lines = [f"* cdac_mismatch: {len(units)} units of {units[0].bottom}", f".lib {CORNERS} {section}", *options,
             "vdrive drive 0 dc 0 ac 1"]
    lines += [f"{unit.name} drive 0 cap_cmim w={unit.width:.9g} l={unit.length:.9g} m={unit.multiplier:g}"
              for unit in units]
    measure = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               f"let capacitance = -imag(i(vdrive)) / (2 * pi * {FREQUENCY:g})", "print capacitance"]
    lines += [".control", "set numdgt=12", 'echo "threads $num_threads"']

    # Draw each sample with setseed and mc_source, which re-read the deck and so redraw every agauss
    if seeds:
        lines += [f"foreach seed {' '.join(str(seed) for seed in seeds)}", "setseed $seed", "mc_source",
                  'echo "sample $seed"', *measure, "destroy all", "end"]
    else:
        lines += ['echo "sample single"', *measure]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_samples(text, labels):
    """The capacitance printed for each label, in order. A missing, extra or garbled line raises."""
    if not re.search(r"(?m)^threads 1\s*$", text):
        raise MeasurementError("ngspice did not report num_threads=1, so it did not read the run folder's .spiceinit")
    printed, values, label = [], [], None
    for line in text.splitlines():
        line = line.strip()

        # Take the sample's label
        match = SAMPLE_LINE.fullmatch(line)
        if match:
            if label is not None:
                raise MeasurementError(f"ngspice printed no capacitance for sample {label}")
            label = match[1]
            continue

        # Take its capacitance
        match = CAPACITANCE_LINE.fullmatch(line)
        if not match:
            continue
        if label is None:
            raise MeasurementError(f"ngspice printed '{line}' with no sample line before it")
        try:
            value = float(match[1])
        except ValueError:
            raise MeasurementError(f"can't read capacitance line '{line}'") from None
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"capacitance line '{line}' holds no positive finite number")
        printed.append(label)
        values.append(value)
        label = None

    # Check that the labels came back in the order asked
    if label is not None:
        raise MeasurementError(f"ngspice printed no capacitance for sample {label}")
    if printed != list(labels):
        missing = [label for label in labels if label not in printed]
        raise MeasurementError(f"ngspice printed {len(printed)} samples where {len(labels)} were asked for; "
                               f"no capacitance for sample {', '.join(missing[:5]) or 'none'}")
    return values


def measure(folder, units, section, seeds=(), options=()):
    """The capacitance of the units for each seed, or once without seeds. An exit code, a reported error, a
    time-out or a missing line raises."""
    run_folder(folder)
    (folder / "deck.sp").write_text(deck_text(units, section, seeds, options))

    # Run ngspice
    started = time.monotonic()
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice took over {NGSPICE_TIMEOUT} s on {folder / 'deck.sp'}") from None
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)

    # Check the exit code, then the reported errors
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}: {'; '.join(errors[:3])}; see {log}")
    if errors:
        raise MeasurementError(f"ngspice reported {'; '.join(errors[:3])}; see {log}")
    labels = [str(seed) for seed in seeds] or ["single"]
    values = read_samples(done.stdout, labels)
    runs = f"{len(seeds)} seeds" if seeds else "one run"
    devices = f"{len(units)} device{'s' if len(units) > 1 else ''}"
    print(f"cdac_mismatch: {units[0].bottom.upper()} as {devices}, {runs} of {section} in "
          f"{time.monotonic() - started:.1f} s")
    return values


def sample_sigma(values):
    if len(set(values)) < 2:
        raise MeasurementError("the capacitance is the same in every sample, so mismatch did not act")
    return statistics.stdev(values)


def measure_group(folder, units, name):
    """The group's nominal capacitance and its sigma over SEEDS."""
    nominal = measure(folder / f"{name}_nominal", units, NOMINAL)[0]
    samples = measure(folder / f"{name}_samples", units, MISMATCH, SEEDS)
    group = Group(units, nominal, sample_sigma(samples))
    print(f"cdac_mismatch: {name}: {group.nominal * 1e15:.3f} fF nominal, sigma {group.sigma * 1e15:.4f} fF "
          f"({group.sigma / group.nominal * 100:.4f} %) over {len(samples)} seeds")
    return group


# Estimate and comparison
def kit_relative_sigma():
    """The relative sigma of a 1 um2 cap_cmim, after checking that the kit scales it by 1/sqrt(W L) in um."""
    text = DRAW_FILE.read_text()
    block = re.search(r"(?ms)^\.subckt cap_cmim\b.*?^\.ends cap_cmim\b", text)
    if not block:
        raise ValueError(f"{DRAW_FILE} has no subcircuit cap_cmim")
    compact = block[0].replace(" ", "")
    draw = re.search(r"\.paramcap_carea_mm='agauss\(1,([0-9.eE+-]+),\(mm_ok!=1\?0:1\)\)'", compact)
    if not draw:
        raise ValueError(f"{DRAW_FILE} draws cap_cmim otherwise than agauss(1, sigma, 1) on cap_carea_mm")
    if "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" not in compact:
        raise ValueError(f"{DRAW_FILE} does not scale the cap_cmim draw by 1/sqrt(W L) in um")
    return parse_number(draw[1], "cap_carea_mm sigma")


def pelgrom_sigma(group):
    """sqrt(N) unit C times the kit's relative sigma over sqrt(unit area in um2)."""
    area = group.units[0].area_um2
    return math.sqrt(len(group.units)) * group.unit_capacitance * kit_relative_sigma() / math.sqrt(area)


def agree(first, second):
    """True when the larger sigma exceeds the smaller by no more than TOLERANCE. A sigma that is no positive
    finite number raises."""
    for value in (first, second):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"sigma {value!r} is no positive finite number")
    return max(first, second) / min(first, second) <= 1 + TOLERANCE


def report(name, sigma, reference, what):
    print(f"cdac_mismatch: {name} sigma {sigma * 1e15:.4f} fF, {what} {reference * 1e15:.4f} fF, "
          f"ratio {sigma / reference:.3f}")


# Fixtures
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("cdac_mismatch")


@pytest.fixture(scope="module")
def schematic():
    """The schematic netlist, rebuilt when its schematic is newer."""
    print(f"cdac_mismatch: make {SCHEMATIC.relative_to(REPOSITORY)}")
    code, output = run_command(["make", str(SCHEMATIC.relative_to(REPOSITORY))], NETLIST_TIMEOUT, "schematic")
    assert code == 0, f"make {SCHEMATIC.relative_to(REPOSITORY)} failed:\n{tail(output)}"
    return SCHEMATIC


@pytest.fixture(scope="module")
def extracted():
    """The extracted netlist, built again when it is missing or older than the layout."""
    if EXTRACTED.is_file() and LAYOUT.is_file() and EXTRACTED.stat().st_mtime >= LAYOUT.stat().st_mtime:
        print(f"cdac_mismatch: {EXTRACTED.relative_to(REPOSITORY)} is newer than {LAYOUT.relative_to(REPOSITORY)}")
        return EXTRACTED

    # Build the layout, then extract it
    for command in (["make", CELL], ["signoff", "extract", EXTRACT_CONFIG, CELL]):
        print(f"cdac_mismatch: {' '.join(command)}")
        code, output = run_command(command, BUILD_TIMEOUT, "extraction")
        assert code == 0, f"{' '.join(command)} failed:\n{tail(output)}"

    # Check that the netlist is now current
    assert LAYOUT.is_file(), f"make {CELL} wrote no {LAYOUT}"
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    assert EXTRACTED.stat().st_mtime >= LAYOUT.stat().st_mtime, f"{EXTRACTED} is still older than {LAYOUT}"
    return EXTRACTED


@pytest.fixture(scope="module")
def schematic_group(schematic, folder):
    return measure_group(folder, read_units(schematic, SIGMA_GROUP), "schematic")


# Netlist tests
@pytest.mark.parametrize("group", COUNTED_GROUPS)
def test_schematic_group_is_single_units(schematic, group):
    units = read_units(schematic, group)
    print(f"cdac_mismatch: schematic {group}: {len(units)} units of {units[0].area_um2:.2f} um2, m=1 each")


@pytest.mark.parametrize("group", COUNTED_GROUPS)
def test_extracted_group_is_single_units(extracted, group):
    units = read_units(extracted, group)
    print(f"cdac_mismatch: extracted {group}: {len(units)} units of {units[0].area_um2:.2f} um2, m=1 each")


# Sampling tests
def test_seeds_redraw_the_units(schematic, folder):
    units = read_units(schematic, SIGMA_GROUP)

    # Draw two seeds in one loop, the first of them twice
    first, second, again = measure(folder / "redraw_loop", units, MISMATCH, (11, 12, 11))
    print(f"cdac_mismatch: seed 11 {first * 1e15:.6f} fF, seed 12 {second * 1e15:.6f} fF, "
          f"seed 11 again {again * 1e15:.6f} fF")
    assert first != second, "seeds 11 and 12 gave the same capacitance, so mc_source did not redraw"
    assert first == again, "seed 11 gave two capacitances, so the draw does not follow the seed"

    # Compare with a run of its own at .option seed, as signoff draws its samples
    alone = measure(folder / "redraw_option", units, MISMATCH, options=[".option seed=11"])[0]
    print(f"cdac_mismatch: seed 11 in a run of its own {alone * 1e15:.6f} fF")
    assert alone == first, "setseed with mc_source and .option seed draw different samples for one seed"


def test_schematic_group_follows_pelgrom(schematic_group):
    expected = pelgrom_sigma(schematic_group)
    print(f"cdac_mismatch: unit {schematic_group.unit_capacitance * 1e15:.4f} fF of "
          f"{schematic_group.units[0].area_um2:.2f} um2, kit sigma {kit_relative_sigma() * 100:.2f} % um")
    report(f"schematic {SIGMA_GROUP}", schematic_group.sigma, expected, "Pelgrom")
    assert agree(schematic_group.sigma, expected), "the schematic group's sigma is off the Pelgrom estimate"


def test_one_instance_with_multiplier_fails(schematic_group, folder):
    # Write the group as one instance with m = 128, the case of design review R8
    count = len(schematic_group.units)
    single = dataclasses.replace(schematic_group.units[0], name=f"XC{SIGMA_GROUP[1:]}", multiplier=count)
    multiplied = measure_group(folder, (single,), "multiplied")
    assert multiplied.nominal == pytest.approx(schematic_group.nominal, rel=1e-6), \
        f"m={count} does not multiply the capacitance"

    # Expect sqrt(128) times the sigma of single units, and a failed comparison
    report("m=128", multiplied.sigma, schematic_group.sigma, "single units")
    assert agree(multiplied.sigma, math.sqrt(count) * schematic_group.sigma), \
        f"m={count} does not scale sigma by sqrt({count})"
    assert not agree(multiplied.sigma, schematic_group.sigma), "the comparison passes a group of one instance"


def test_extracted_group_matches_schematic(extracted, schematic_group, folder):
    group = measure_group(folder, read_units(extracted, SIGMA_GROUP), "extracted")
    report(f"extracted {SIGMA_GROUP}", group.sigma, schematic_group.sigma, "schematic")
    assert agree(group.sigma, schematic_group.sigma), "the extracted group's sigma is off the schematic's"
    expected = pelgrom_sigma(group)
    report(f"extracted {SIGMA_GROUP}", group.sigma, expected, "Pelgrom")
    assert agree(group.sigma, expected), "the extracted group's sigma is off the Pelgrom estimate"


def test_extracted_form_case_follows_pelgrom(folder):
    # Run the hand-written case's group 2, four units written as Magic writes them
    units = read_units(CASES / "extracted_form.spice", "B2P")
    group = measure_group(folder, units, "extracted_form")
    expected = pelgrom_sigma(group)
    report("extracted_form.spice B2P", group.sigma, expected, "Pelgrom")
    assert agree(group.sigma, expected)


# Helper tests
def test_agreement_limits():
    # Check each order just past and just inside the tolerance
    print(f"cdac_mismatch: tolerance {TOLERANCE:.0%}")
    assert not agree(1 + TOLERANCE + 1e-3, 1.0)
    assert not agree(1.0, 1 + TOLERANCE + 1e-3)
    assert agree(1 + TOLERANCE - 1e-3, 1.0)
    assert agree(1.0, 1 + TOLERANCE - 1e-3)

    # Refuse a sigma that mismatch did not give
    with pytest.raises(MeasurementError):
        agree(0.0, 1.0)
    with pytest.raises(MeasurementError):
        agree(1.0, math.nan)


def test_extracted_form_case_reads():
    path = CASES / "extracted_form.spice"
    for group in ("B0P", "B1P", "B2P", "B0N", "B1N", "B2N"):
        units = read_units(path, group)
        print(f"cdac_mismatch: {path.name} {group}: {', '.join(unit.name for unit in units)}")
        assert all(unit.width == pytest.approx(1.6e-6) and unit.length == pytest.approx(1.6e-6) for unit in units)


def test_missing_group_fails():
    with pytest.raises(GroupError, match="B7P has 0 cap_cmim units, where it needs 128"):
        read_units(CASES / "extracted_form.spice", "B7P")


def test_count_that_differs_fails(tmp_path):
    # Drop one unit of group 2
    text = (CASES / "extracted_form.spice").read_text()
    unit = "X12 topp b2p cap_cmim l=1.6u w=1.6u\n"
    assert unit in text
    (tmp_path / "short.spice").write_text(text.replace(unit, ""))
    with pytest.raises(GroupError, match="B2P has 3 cap_cmim units, where it needs 4"):
        read_units(tmp_path / "short.spice", "B2P")


def test_multiplied_device_fails():
    with pytest.raises(GroupError, match="m=128"):
        read_units(CASES / "multiplied_group.spice", "B7P")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GroupError, match="no netlist"):
        read_units(tmp_path / "cdac_da.spice", "B7P")


def test_ngspice_error_fails(tmp_path):
    units = read_units(CASES / "extracted_form.spice", "B1P")
    with pytest.raises(MeasurementError, match="exited with 1"):
        measure(tmp_path / "run", units, "cap_no_such_section", (1, 2))


def test_missing_output_line_fails():
    text = "threads 1\nsample 1\ncapacitance = 8.19e-15\nsample 2\n"
    with pytest.raises(MeasurementError, match="no capacitance for sample 2"):
        read_samples(text, ["1", "2"])


def test_garbled_output_line_fails():
    text = "threads 1\nsample 1\ncapacitance = 8.19e-15\nsample 2\ncapacitance = 8.2x-15\n"
    with pytest.raises(MeasurementError, match="can't read"):
        read_samples(text, ["1", "2"])


def test_missing_thread_limit_fails():
    with pytest.raises(MeasurementError, match="num_threads"):
        read_samples("sample 1\ncapacitance = 8.19e-15\n", ["1"])
