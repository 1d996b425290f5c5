# Bench output for the tests

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
# ngspice reports a pause of the transient as "simulation interrupted", and a failure as "interrupted due to error"
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|\berror:|aborted|failed!|no such vector|could not find"
                   r"|too (many|few) parameters|interrupted due to error")


class BenchError(Exception):
    pass


def read_figures(text):
    """{name: value} from the `name = value` lines of a bench output. A figure line that does not parse raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue

        # Refuse anything but one finite number
        name, value = match[1].lower(), match[2].strip()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"can't read figure line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure line {line.strip()!r} holds no finite number")
        figures[name] = number
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise BenchError(f"{where} printed no {name} (only {', '.join(sorted(figures)) or 'no figures'})")
    return figures[name]


def run_ngspice(folder, timeout, deck="deck.sp"):
    """What ngspice printed on a deck in folder. A missing ngspice, an exit code, a reported error or a time-out
    raises. The folder's own .spiceinit, if any, is the one ngspice reads."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    started = time.monotonic()
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took over {timeout} s on {folder / deck}") from None
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)

    # Check the exit code, then the reported errors
    lines = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    errors = [line for line in lines if ERROR.search(line)]
    if done.returncode != 0:
        reasons = errors or [line.strip() for line in done.stderr.splitlines() if line.strip()]
        raise BenchError(f"ngspice exited with {done.returncode}: {'; '.join(reasons[:3])}; see {log}")
    if errors:
        raise BenchError(f"ngspice reported {'; '.join(errors[:3])}; see {log}")
    print(f"  ngspice took {time.monotonic() - started:.2f} s")
    return done.stdout


# Decks and stand-ins
def tool(name):
    """The path of a tool that the bench tests need. A missing one fails the test."""
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and the bench tests need it"
    return path


def make_decks(names, timeout, where):
    """{name: path} of the bench decks build/bench/NAME.spice, which make rebuilds where their schematics are
    newer. A failed make fails the test."""
    repository = Path(__file__).resolve().parents[1]
    targets = [f"build/bench/{name}.spice" for name in names]
    print(f"{where}: make {' '.join(targets)}", flush=True)
    done = subprocess.run([tool("make"), "-C", str(repository), *targets], capture_output=True, text=True,
                          timeout=timeout)
    assert done.returncode == 0, f"make {' '.join(targets)} failed:\n{done.stdout}{done.stderr}"
    return {name: repository / target for name, target in zip(names, targets)}


def check_tied(body, ports, port, net, where):
    """Raise unless the deck's xdut ties the cell's PORT to NET, so that a bench cannot leave a control pin of its
    cell low or open."""
    match = re.search(r"(?im)^xdut\s+(.*)$", body)
    if not match:
        raise BenchError(f"{where} has no xdut")
    nets = match[1].split()[:-1]
    if len(nets) != len(ports) or port not in ports:
        raise BenchError(f"{where}: xdut has {len(nets)} nets for the cell's ports {' '.join(ports)}")
    tied = nets[ports.index(port)]
    if tied.upper() != net:
        raise BenchError(f"{where}: xdut ties the cell's {port} to {tied}, not {net}")


def subcircuit_ports(text, cell, where):
    """The ports of the .subckt CELL line of a netlist, continuation lines included, without its parameters."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"{where} has no .subckt {cell}")
    words = match[1].replace("\n+", " ").split()
    return [word.upper() for word in words if "=" not in word and word.lower() != "params:"]


def split_deck(text, cell, where):
    """(body, subcircuit): a bench deck without its title line and its own CELL, and the text of that CELL."""
    lines = text.splitlines()[1:]
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line)]
    if len(starts) != 1:
        raise BenchError(f"{where} carries {len(starts)} copies of .subckt {cell}, where the test drops exactly one")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])]
    if not ends:
        raise BenchError(f"the .subckt {cell} of {where} has no .ends")
    body = lines[:start] + lines[ends[0] + 1:]
    return "\n".join(body) + "\n", "\n".join(lines[start:ends[0] + 1])


def check_ports(ports, bench_ports, cell, where):
    """Raise unless a stand-in's ports are the bench cell's, in order, naming what is missing and extra."""
    if ports == bench_ports:
        return
    missing = [port for port in bench_ports if port not in ports]
    extra = [port for port in ports if port not in bench_ports]
    raise BenchError(f"{where}: {cell} has {len(ports)} ports ({' '.join(ports)}), the bench's {cell} has "
                     f"{len(bench_ports)} ({' '.join(bench_ports)}); missing {', '.join(missing) or 'none'}, "
                     f"extra {', '.join(extra) or 'none'}")


def spice_number(text):
    """A SPICE number such as 50a, 1.5f, 0.5n, 1k, 3meg or 1e-12."""
    match = re.fullmatch(r"(-?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumk])?", text.lower())
    if not match:
        raise BenchError(f"can't read {text!r} as a number")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale.get(match[2], 1)


def stand_in_parameters(path):
    """{name: value} of the + params: line of a stand-in."""
    match = re.search(r"(?im)^\+\s*params:(.*)$", path.read_text())
    if not match:
        raise BenchError(f"{path.name} has no params line")
    return {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", match[1])}
