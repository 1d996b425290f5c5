# Pelgrom cross-check

import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from cleat.netlist import device, parse_number, read_devices

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "pelgrom"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MISMATCH_FILE = KIT / "models" / "sg13g2_moslv_mismatch.lib"
DRAW_FILE = KIT / "models" / "sg13g2_moslv_mod_mismatch.lib"

# Mismatch seeds
# Take the seeds that signoff gives 40 samples, so that the figures are those of signoff sim --samples 40 --schematic.
SEEDS = range(1, 41)

# Simulated over estimated sigma
# A sigma from 40 samples lies within 0.72 to 1.30 of the true one in 99 cases of 100. The window takes that
# spread, and still refuses an estimate that is out by a factor of 2.
WINDOW = (0.7, 1.4)

# Benches and their cells
BENCHES = {
    "pair_offset": ["gallery_pmos_pair", "gallery_nmos_pair"],
    "mirror_ratio": ["gallery_nmos_mirror", "gallery_pmos_mirror"],
}
PAIRS = {"gallery_pmos_pair": "pmos_pair", "gallery_nmos_pair": "nmos_pair"}
MIRRORS = {"gallery_nmos_mirror": "nmos_mirror", "gallery_pmos_mirror": "pmos_mirror"}

FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|\berror:|aborted|failed!|no such vector|could not find")


@dataclass(frozen=True)
class Mismatch:
    a_vt: float
    a_beta: float


@dataclass(frozen=True)
class Size:
    width: float
    length: float
    multiplier: float


def spice_number(text):
    try:
        return parse_number(text)
    except ValueError as error:
        raise ValueError(f"{text!r} is not a SPICE number") from error


# Kit mismatch parameters
# sg13g2_lv_<kind>_delvto_mm is A_VT in V um: sg13g2_moslv_mod_mismatch.lib draws each device's delvto with
# sigma delvto_mm / sqrt(m W L), W and L in um. W is the width of all ng fingers together, so ng leaves sigma
# alone, while m multiplies the area. factuo_mm is A_beta, in the same form, for the relative mobility factor.
# The kit also draws W and L by a fixed dw_mm and dl_mm per device, which the estimate leaves out: at these sizes
# they add under a tenth to sigma.
def read_mismatch(path):
    """{"nmos": Mismatch, "pmos": Mismatch} from the kit's parameter file. A missing or garbled value raises."""
    text = Path(path).read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        values = {}
        for name in ("delvto", "factuo"):
            parameter = f"sg13g2_lv_{kind}_{name}_mm"
            match = re.search(rf"(?m)^\.param\s+{parameter}\s*=\s*(\S+)\s*$", text)
            if not match:
                raise ValueError(f"{path} sets no {parameter}")
            values[name] = spice_number(match[1])
            if values[name] <= 0:
                raise ValueError(f"{path} sets {parameter} to {match[1]}, and it must be positive")
        found[kind] = Mismatch(a_vt=values["delvto"], a_beta=values["factuo"])
    return found


def check_scaling(path):
    """Raise unless the kit divides each draw by sqrt(m W L) with W and L in um, as the estimate assumes."""
    text = Path(path).read_text().replace(" ", "")
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            expected = f"sg13g2_lv_{kind}_{name}_mm/sqrt(m*l*w*1e12)"
            if expected not in text:
                raise ValueError(f"{path} does not scale its draws as {expected}")


def kit_mismatch():
    check_scaling(DRAW_FILE)
    return read_mismatch(MISMATCH_FILE)


# Pelgrom estimate
def device_sigma(coefficient, device):
    return coefficient / math.sqrt(device.multiplier * device.width * device.length)


def pair_offset_sigma(mismatch, first, second, gm_id):
    """Input-referred offset sigma: the VT difference, and the beta difference over gm/ID."""
    threshold = math.hypot(device_sigma(mismatch.a_vt, first), device_sigma(mismatch.a_vt, second))
    beta = math.hypot(device_sigma(mismatch.a_beta, first), device_sigma(mismatch.a_beta, second))
    return math.hypot(threshold, beta / gm_id)


def mirror_ratio_sigma(mismatch, reference, output, gm_id):
    """Relative ratio error sigma: the VT difference times gm/ID, and the beta difference."""
    threshold = math.hypot(device_sigma(mismatch.a_vt, reference), device_sigma(mismatch.a_vt, output))
    beta = math.hypot(device_sigma(mismatch.a_beta, reference), device_sigma(mismatch.a_beta, output))
    return math.hypot(gm_id * threshold, beta)


def agrees(simulated, estimate):
    return WINDOW[0] <= simulated / estimate <= WINDOW[1]


# Schematic netlists
def netlist(cell):
    return REPOSITORY / "build" / "netlist" / f"{cell}.spice"


def matched_devices(cell):
    """(kind, first, second): M1 and M2 of the cell, the pair's halves or the mirror's reference and output."""
    devices = read_devices(netlist(cell), cell)
    first, second = device(devices, "M1"), device(devices, "M2")
    assert first.kind == second.kind, f"{netlist(cell)} matches an nMOS with a pMOS"
    sizes = [Size(one.number("w") * 1e6, one.number("l") * 1e6, one.multiplier) for one in (first, second)]
    return first.kind, sizes[0], sizes[1]


# Simulation set-up
def typical_corner():
    corners = tomllib.loads((REPOSITORY / "signoff" / "primitives.toml").read_text())["corner"]
    typical = [corner for corner in corners if corner["name"] == "tt"]
    assert typical, "signoff/primitives.toml has no corner named tt"
    return typical[0]


def header(corner, seed):
    """The model lines that signoff writes at tt. A seed draws one mismatch sample; None runs without."""
    models = KIT / "models"
    end = "" if seed is None else "_mismatch"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt{end}", f".lib {models}/cornerMOShv.lib mos_tt{end}",
             f".lib {models}/cornerRES.lib res_typ{end}", f".lib {models}/cornerCAP.lib cap_typ{end}",
             f".lib {models}/cornerHBT.lib hbt_typ{end}", f".lib {models}/cornerDIO.lib dio_tt",
             f".include {models}/sg13g2_bondpad.lib"]
    return lines + [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def write_spice_init(folder):
    """A start-up file with one thread and the kit's compiled models, as signoff gives ngspice."""
    models = sorted((KIT / "osdi").glob("*.osdi"))
    assert any(path.name == "psp103.osdi" for path in models), f"{KIT / 'osdi'} holds no psp103.osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in models)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(bench, corner, seed, folder, spice_init):
    """Run a bench on the schematic netlists, and return what it printed as {name: value}."""
    folder.mkdir(parents=True)
    lines = [f"* Pelgrom cross-check, {bench}, seed {seed}", *header(corner, seed)]
    lines += [f'.include "{netlist(cell)}"' for cell in BENCHES[bench]]
    lines += [(REPOSITORY / "benches" / f"{bench}.sp").read_text(), ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    # Run ngspice
    environment = os.environ | {"SPICE_USERINIT_DIR": str(spice_init)}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)
    log = folder / "run.log"
    log.write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {log}"
    errors = [line.strip() for line in log.read_text().splitlines() if ERROR.search(line)]
    assert not errors, f"ngspice reported {errors[:2]}; see {log}"

    # Read the figures
    return {name.lower(): spice_number(value) for name, value in FIGURE.findall(done.stdout)}


def figure(figures, name, where):
    assert name in figures, f"{where} printed no {name} (only {sorted(figures)})"
    return figures[name]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{bench: (nominal figures, [figures of each seed])}, all at tt on the schematic netlists."""
    # Build the schematic netlists
    print("pelgrom: make netlists")
    done = subprocess.run(["make", "-C", str(REPOSITORY), "netlists"], capture_output=True, text=True)
    assert done.returncode == 0, f"make netlists failed:\n{done.stdout}{done.stderr}"

    # Prepare the runs
    root = tmp_path_factory.mktemp("pelgrom")
    write_spice_init(root)
    corner = typical_corner()
    jobs = [(bench, seed) for bench in BENCHES for seed in [None, *SEEDS]]
    print(f"pelgrom: {len(jobs)} ngspice runs in {root}")

    # Run them side by side
    with concurrent.futures.ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        futures = {job: pool.submit(simulate, job[0], corner, job[1], root / f"{job[0]}_{job[1] or 'nominal'}", root) for job in jobs}
    results = {job: future.result() for job, future in futures.items()}
    print(f"pelgrom: {len(results)} runs done")
    return {bench: (results[bench, None], [results[bench, seed] for seed in SEEDS]) for bench in BENCHES}


def sample_sigma(samples, name, bench):
    values = [figure(sample, name, f"{bench} seed {seed}") for seed, sample in zip(SEEDS, samples)]
    assert len(set(values)) > 1, f"{name} is the same in every sample, so mismatch did not act"
    return statistics.stdev(values)


# Cell, bench, figure, estimate, unit scale and name
COMPARISONS = {
    "gallery_pmos_pair": ("pair_offset", "pmos_pair", "offset_v", pair_offset_sigma, 1e3, "mV", "offset"),
    "gallery_nmos_pair": ("pair_offset", "nmos_pair", "offset_v", pair_offset_sigma, 1e3, "mV", "offset"),
    "gallery_nmos_mirror": ("mirror_ratio", "nmos_mirror", "ratio_error", mirror_ratio_sigma, 100, "%", "ratio error"),
    "gallery_pmos_mirror": ("mirror_ratio", "pmos_mirror", "ratio_error", mirror_ratio_sigma, 100, "%", "ratio error"),
}


@pytest.mark.parametrize("cell", COMPARISONS)
def test_matching_follows_pelgrom(runs, cell):
    bench, prefix, name, estimator, scale, unit, what = COMPARISONS[cell]
    nominal, samples = runs[bench]
    kind, first, second = matched_devices(cell)
    mismatch = kit_mismatch()[kind]

    # Estimate at the nominal gm/ID
    gm_id = figure(nominal, f"{prefix}_gm_id", f"{bench} without mismatch")
    estimate = estimator(mismatch, first, second, gm_id)
    print(f"pelgrom: {cell}: A_VT {mismatch.a_vt * 1e3:.2f} mV um, A_beta {mismatch.a_beta * 100:.2f} % um, "
          f"W L {first.width * first.length:.3g} and {second.width * second.length:.3g} um2, gm/ID {gm_id:.2f}")

    # Compare with the samples
    simulated = sample_sigma(samples, f"{prefix}_{name}", bench)
    print(f"pelgrom: {cell}: {what} sigma {simulated * scale:.3f} {unit} over {len(samples)} samples, "
          f"estimate {estimate * scale:.3f} {unit}, ratio {simulated / estimate:.2f}")
    assert agrees(simulated, estimate), f"{cell}: simulated {simulated:.4g} against {estimate:.4g}, outside {WINDOW}"


def test_window_refuses_just_outside():
    # Check each limit from both sides
    print(f"pelgrom: window {WINDOW}")
    assert agrees(0.71, 1.0)
    assert agrees(1.39, 1.0)
    assert not agrees(0.69, 1.0)
    assert not agrees(1.41, 1.0)


def test_estimate_by_hand():
    # Check the pMOS pair's VT term: 2.2 mV um * sqrt(2 / 10 um2) = 0.984 mV
    device = Size(width=40, length=0.25, multiplier=1)
    offset = pair_offset_sigma(Mismatch(a_vt=2.2e-3, a_beta=0), device, device, gm_id=14)
    print(f"pelgrom: hand case offset {offset * 1e3:.4f} mV")
    assert offset == pytest.approx(0.98387e-3, rel=1e-4)

    # Check that m parallel devices count as m times the area
    assert device_sigma(2.2e-3, Size(width=10, length=0.25, multiplier=4)) == pytest.approx(device_sigma(2.2e-3, device))

    # Check the beta term of a 1:2 mirror: 0.5 % um * sqrt(1/4 + 1/8 um-2)
    reference, output = Size(width=4, length=1, multiplier=1), Size(width=8, length=1, multiplier=1)
    ratio = mirror_ratio_sigma(Mismatch(a_vt=0, a_beta=0.005), reference, output, gm_id=13)
    assert ratio == pytest.approx(0.005 * math.sqrt(0.375), rel=1e-9)


def test_kit_parameters_read():
    # Read the kit's own files
    mismatch = kit_mismatch()
    for kind, values in mismatch.items():
        print(f"pelgrom: {kind}: A_VT {values.a_vt * 1e3:.2f} mV um, A_beta {values.a_beta * 100:.2f} % um")
    assert set(mismatch) == {"nmos", "pmos"}


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_mismatch(tmp_path / "sg13g2_moslv_mismatch.lib")


def test_garbled_mismatch_file_fails():
    with pytest.raises(ValueError, match="0.00.39"):
        read_mismatch(CASES / "garbled_mismatch.lib")


def test_mismatch_file_without_pmos_fails():
    with pytest.raises(ValueError, match="sg13g2_lv_pmos_delvto_mm"):
        read_mismatch(CASES / "no_pmos_mismatch.lib")


def test_unscaled_draws_fail():
    with pytest.raises(ValueError, match="sqrt"):
        check_scaling(CASES / "unscaled_mod_mismatch.lib")
