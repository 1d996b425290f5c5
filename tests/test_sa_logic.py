# SA logic

import re
import shutil
from pathlib import Path

import pytest

from bench_output import BenchError, figure, read_figures, run_ngspice

REPOSITORY = Path(__file__).resolve().parents[1]
LOGIC = REPOSITORY / "benches" / "sa_logic.spice"
SEARCH = REPOSITORY / "tests" / "cases" / "sa_logic" / "search.spice"

# Delay parameters that each kind of primitive must set, and the longest one that real logic takes
DELAYS = {"adc_bridge": ("rise_delay", "fall_delay"), "dac_bridge": ("t_rise", "t_fall"),
          "d_inverter": ("rise_delay", "fall_delay"), "d_and": ("rise_delay", "fall_delay"),
          "d_or": ("rise_delay", "fall_delay"), "d_xor": ("rise_delay", "fall_delay"),
          "d_dff": ("clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay")}
LONGEST_S = 100e-12

# Path from the 50 % point of CLKC's fall to the 50 % point of a D line's rise, by the delays that the file
# states. The falling 50 ps edge reaches the input bridge's 0.4 VDD 5 ps after its 50 % point. Then come 10 ps of
# bridge, 40 ps of inverter, 50 ps of flip-flop and half of the 50 ps output edge.
HAND_DELAY_S = 5e-12 + 10e-12 + 40e-12 + 50e-12 + 25e-12
DELAY_TOLERANCE_S = 10e-12

# Longest ngspice run, in seconds
TIMEOUT = 60


def seconds(text):
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)(p|n|u)?", text.lower())
    if not match:
        raise BenchError(f"can't read {text!r} as a delay")
    return float(match[1]) * {"p": 1e-12, "n": 1e-9, "u": 1e-6, None: 1}[match[2]]


def check_delays(text):
    """Every model's delays, each set and at most LONGEST_S. A model without its delay would take XSPICE's 1 ns."""
    models = re.findall(r"(?im)^\.model\s+(\S+)\s+(\w+)\s*\((.*)\)\s*$", text)
    if not models:
        raise BenchError("the SA logic has no .model lines")
    for name, kind, settings in models:
        if kind.lower() not in DELAYS:
            raise BenchError(f"model {name} is a {kind}, which the delay check does not know")
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", settings))
        for parameter in DELAYS[kind.lower()]:
            if parameter not in values:
                raise BenchError(f"model {name} leaves {parameter} at XSPICE's default of 1 ns")
            if seconds(values[parameter]) > LONGEST_S:
                raise BenchError(f"model {name} sets {parameter} to {values[parameter]}")
    return len(models)


def test_every_delay_is_set():
    count = check_delays(LOGIC.read_text())
    print(f"sa_logic: {count} models, every delay set and at most {LONGEST_S * 1e12:.0f} ps")


@pytest.mark.parametrize("line, message", [
    (".model sa_or d_or(rise_delay=40p)", "fall_delay"),
    (".model sa_or d_or(rise_delay=40p fall_delay=110p)", "sets fall_delay"),
    (".model sa_or d_or(rise_delay=40p fall_delay=4O)", "can't read"),
])
def test_delay_check_refuses(line, message):
    # Swap one model line for a wrong one
    text = re.sub(r"(?m)^\.model sa_or .*$", line, LOGIC.read_text())
    print(f"sa_logic: {line} must fail")
    with pytest.raises(BenchError, match=message):
        check_delays(text)


def search(folder, target):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(LOGIC, folder / "sa_logic.spice")
    text, count = re.subn(r"(?m)^\.param target=\S+", f".param target={target}", SEARCH.read_text())
    assert count == 1, f"{SEARCH} has no .param target line"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"sa_logic: search for {target}", flush=True)
    return read_figures(run_ngspice(folder, TIMEOUT))


@pytest.mark.parametrize("target, final", [(0.3, 0), (77.3, 77), (128.5, 128), (127.5, 127), (254.6, 254),
                                           (255.9, 255)])
def test_search(tmp_path, target, final):
    figures = search(tmp_path, target)
    reset = figure(figures, "reset_code", "search")
    found = figure(figures, "final_code", "search")
    toggled = figure(figures, "toggled_code", "search")
    print(f"  reset {reset:g}, final {found:g}, toggled {toggled:g}")
    assert reset == 128, f"the register holds {reset:g} in PH1"
    assert found == final, f"the search for {target} ends on {found:g}, not {final}"
    assert toggled == final ^ 1, f"the toggle turns {found:g} into {toggled:g}"


def test_delay_against_hand(tmp_path):
    figures = search(tmp_path, 77.3)
    delay = figure(figures, "sa_delay_s", "search")
    print(f"  CLKC fall to D6 rise {delay * 1e12:.1f} ps against {HAND_DELAY_S * 1e12:.0f} ps by hand")
    assert abs(delay - HAND_DELAY_S) < DELAY_TOLERANCE_S, f"SA delay {delay * 1e12:.1f} ps"
