# Residue bench conversion plot

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

REPOSITORY = Path(__file__).resolve().parents[2]
STAND_IN = REPOSITORY / "tests" / "cases" / "residue" / "residue_amp.spice"
DECK = REPOSITORY / "build" / "bench" / "residue.spice"

# Window of the plot, the DA steps of the first conversion
START_S = 30e-9
END_S = 50e-9


def write_run(folder):
    # Deck of the bench on the stand-in at 1.08 V, writing Vx, the code and the output after the transient
    if not DECK.is_file():
        raise SystemExit(f"residue_conversion: {DECK} is missing; run make build/bench/residue.spice")
    folder.mkdir(parents=True, exist_ok=True)
    body = DECK.read_text().split("\n", 1)[1].replace("$ROOT", str(REPOSITORY))
    body, count = re.subn(r"(?m)^(let reference_code = reference_code .*)$",
                          r"\1\nwrdata waves.txt vx code vout", body)
    if count != 1:
        raise SystemExit("residue_conversion: the deck has no reference_code line to write the waves after")
    lines = ["* residue conversion plot", ".param vdd=1.08", f'.include "{STAND_IN}"', body]
    (folder / "deck.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def read_waves(path):
    # Columns of wrdata: time and value, once for each vector
    times, vx, code, vout = [], [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 6:
            raise SystemExit(f"residue_conversion: can't read '{line}' in {path}")
        times.append(float(words[0]))
        vx.append(float(words[1]))
        code.append(float(words[3]))
        vout.append(float(words[5]))
    if len(times) < 100:
        raise SystemExit(f"residue_conversion: {path} holds {len(times)} points, not a conversion")
    return times, vx, code, vout


def main():
    # Arguments: a run folder, the picture
    if len(sys.argv) != 3:
        raise SystemExit("usage: residue_conversion.py RUN_FOLDER PICTURE.png")
    folder, picture = Path(sys.argv[1]), Path(sys.argv[2])
    write_run(folder)
    print(f"residue_conversion: ngspice on the stand-in in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder)})
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise SystemExit(f"residue_conversion: ngspice failed, see {folder / 'ngspice.log'}")
    lsb = re.search(r"(?m)^lsb_v\s*=\s*(\S+)", done.stdout)
    if not lsb:
        raise SystemExit("residue_conversion: the run printed no lsb_v")
    lsb_v = float(lsb[1])

    # Window of the first conversion's DA steps
    times, vx, code, vout = read_waves(folder / "waves.txt")
    keep = [index for index, time in enumerate(times) if START_S <= time <= END_S]
    times = [times[index] * 1e9 for index in keep]

    # Vx in LSB above, the code below
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    top.plot(times, [vx[index] / lsb_v for index in keep], linewidth=1)
    for level in (-1, 0):
        top.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
    top.set_ylabel("VXP - VXN (LSB)")
    top.set_ylim(-100, 100)
    top.grid(linewidth=0.3)
    bottom.step(times, [code[index] for index in keep], where="post", linewidth=1)
    bottom.set_ylabel("correction code")
    bottom.set_xlabel("time (ns), first conversion")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"residue_conversion: wrote {picture}", flush=True)


if __name__ == "__main__":
    main()
