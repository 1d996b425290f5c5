# Top cell conversion plot

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Window of the plot, the op-amp phase and the DA steps of the first conversion
START_S = 17e-9
END_S = 50e-9

# Longest ngspice run, in seconds
TIMEOUT = 900


def write_run(source, folder):
    # Copy of one residue run of signoff sim, writing the waves after the transient
    deck = source / "run.sp"
    if not deck.is_file() or not (source / "cells.spice").is_file():
        raise SystemExit(f"residue_amp_conversion: {source} holds no run.sp and cells.spice of a residue run")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    text, count = re.subn(r"(?m)^(let reference_code = reference_code .*)$",
                          r"\1\nwrdata waves.txt vx code v(voutp) v(voutn)", deck.read_text())
    if count != 1:
        raise SystemExit("residue_amp_conversion: the deck has no reference_code line to write the waves after")
    (folder / "run.sp").write_text(text)


def read_waves(path):
    # Columns of wrdata: time and value, once for each vector
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 8:
            raise SystemExit(f"residue_amp_conversion: can't read '{line}' in {path}")
        rows.append([float(words[index]) for index in (0, 1, 3, 5, 7)])
    if len(rows) < 100:
        raise SystemExit(f"residue_amp_conversion: {path} holds {len(rows)} points, not a conversion")
    return list(zip(*rows))


def main():
    # Arguments: a residue run folder of signoff sim, a work folder, the picture
    if len(sys.argv) != 4:
        raise SystemExit("usage: residue_amp_conversion.py RUN_FOLDER WORK_FOLDER PICTURE.png")
    source, folder, picture = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    write_run(source, folder)

    # Run with signoff's start-up files, two levels above the run folder
    startup = source.parents[2] / "spice"
    if not startup.is_dir():
        raise SystemExit(f"residue_amp_conversion: {startup} is missing")
    print(f"residue_amp_conversion: ngspice on {source} in {folder}", flush=True)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(startup)}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                          env=environment)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise SystemExit(f"residue_amp_conversion: ngspice failed, see {folder / 'ngspice.log'}")
    lsb = re.search(r"(?m)^lsb_v\s*=\s*(\S+)", done.stdout)
    if not lsb:
        raise SystemExit("residue_amp_conversion: the run printed no lsb_v")
    lsb_v = float(lsb[1])

    # Window of the first conversion
    times, vx, code, voutp, voutn = read_waves(folder / "waves.txt")
    keep = [index for index, time in enumerate(times) if START_S <= time <= END_S]
    nanoseconds = [times[index] * 1e9 for index in keep]

    # Outputs, Vx in LSB and the code
    figure, (outputs, virtual, codes) = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    outputs.plot(nanoseconds, [voutp[index] for index in keep], linewidth=1, label="VOUTP")
    outputs.plot(nanoseconds, [voutn[index] for index in keep], linewidth=1, label="VOUTN")
    outputs.set_ylabel("output (V)")
    outputs.legend(fontsize=7)
    outputs.grid(linewidth=0.3)
    virtual.plot(nanoseconds, [vx[index] / lsb_v for index in keep], linewidth=1)
    for level in (-1, 0, 1):
        virtual.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    virtual.set_ylabel("VXP - VXN (LSB)")
    virtual.set_ylim(-70, 70)
    virtual.grid(linewidth=0.3)
    codes.step(nanoseconds, [code[index] for index in keep], where="post", linewidth=1)
    codes.set_ylabel("correction code")
    codes.set_xlabel("time (ns), first conversion")
    codes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"residue_amp_conversion: wrote {picture}", flush=True)


if __name__ == "__main__":
    main()
