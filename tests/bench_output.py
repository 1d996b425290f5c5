# Bench output for the tests

import math
import os
import re
import shutil
import subprocess
import time

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|\berror:|aborted|failed!|no such vector|could not find"
                   r"|too (many|few) parameters|interrupted")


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
