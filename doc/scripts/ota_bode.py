# Op-amp Bode plot

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# Line after which the deck's differential AC run is complete
AFTER = "let gain = v(outp) - v(outn)"


def read_columns(path):
    # Read wrdata's columns on one scale: frequency, magnitude in dB, phase in degrees
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise SystemExit(f"ota_bode: can't read '{line}' in {path}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SystemExit(f"ota_bode: {path} holds no data")
    return rows


def main():
    # Arguments: signoff's run folder of one ota_ac corner, and the picture
    if len(sys.argv) != 3:
        raise SystemExit("usage: ota_bode.py RUN_FOLDER PICTURE.png")
    run, picture = Path(sys.argv[1]), Path(sys.argv[2])
    deck = run / "run.sp"
    if not all((run / name).is_file() for name in ("run.sp", "cells.spice")):
        raise SystemExit(f"ota_bode: {run} holds no run.sp and cells.spice from signoff")

    # Find the start-up file that signoff keeps for the whole run, which loads the kit's device models
    startups = [folder / "spice" / ".spiceinit" for folder in run.parents if (folder / "spice" / ".spiceinit").is_file()]
    if not startups:
        raise SystemExit(f"ota_bode: no spice/.spiceinit above {run}")

    # Copy the run and dump the differential response after the gain is formed
    with tempfile.TemporaryDirectory() as folder:
        for name in ("run.sp", "cells.spice"):
            shutil.copy(run / name, folder)
        shutil.copy(startups[0], folder)
        text = (Path(folder) / "run.sp").read_text()
        if AFTER not in text:
            raise SystemExit(f"ota_bode: the deck has no line '{AFTER}'")
        text = text.replace(AFTER, AFTER + "\nset wr_singlescale\nwrdata bode.txt vdb(gain) {180 / pi * cph(gain)}", 1)
        (Path(folder) / "run.sp").write_text(text)
        print(f"ota_bode: running ngspice on a copy of {deck}", flush=True)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600, stdin=subprocess.DEVNULL)
        if result.returncode != 0 or not (Path(folder) / "bode.txt").is_file():
            raise SystemExit(f"ota_bode: ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        rows = read_columns(Path(folder) / "bode.txt")

    # Plot magnitude and phase
    frequency = [row[0] for row in rows]
    magnitude = [row[1] for row in rows]
    phase = [row[2] for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.semilogx(frequency, magnitude, color="#1f4e9c")
    upper.axhline(0, color="#888888", linewidth=0.8)
    upper.set_ylabel("gain (dB)")
    upper.grid(True, which="both", linewidth=0.3)
    lower.semilogx(frequency, phase, color="#b03030")
    lower.axhline(-180, color="#888888", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", linewidth=0.3)
    upper.set_title(f"ota_fc, differential open loop, {run.name}")
    figure.tight_layout()
    figure.savefig(picture)
    print(f"ota_bode: wrote {picture}")


if __name__ == "__main__":
    main()
