# Switch resistance plot

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

POINT = re.compile(r"^\s*ron_(\d)p(\d\d)_ohm\s*=\s*(\S+)\s*$")


def read_points(log):
    # Resistance against the input level from one boot_switch_dc run log
    points = []
    for line in Path(log).read_text().splitlines():
        match = POINT.match(line)
        if match:
            try:
                points.append((int(match[1]) + int(match[2]) / 100, float(match[3])))
            except ValueError:
                raise SystemExit(f"boot_switch_ron: can't read '{line}' in {log}")
    if len(points) < 3:
        raise SystemExit(f"boot_switch_ron: {log} holds {len(points)} resistance points, not a curve")
    return sorted(points)


def main():
    # Arguments: signoff's folder of boot_switch_dc runs, the picture
    if len(sys.argv) != 3:
        raise SystemExit("usage: boot_switch_ron.py RUNS_FOLDER PICTURE.png")
    runs, picture = Path(sys.argv[1]), Path(sys.argv[2])
    logs = sorted(path for path in runs.glob("*/run.log") if "_sample_" not in path.parent.name)
    if not logs:
        raise SystemExit(f"boot_switch_ron: {runs} holds no run logs")
    print(f"boot_switch_ron: {len(logs)} corners from {runs}", flush=True)

    # One curve a corner
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for log in logs:
        levels, resistances = zip(*read_points(log))
        axes.plot(levels, [value / 1000 for value in resistances], marker=".", linewidth=1,
                  label=log.parent.name)
    axes.axhline(2.0, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input level A (V)")
    axes.set_ylabel("on-resistance (kOhm)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"boot_switch_ron: wrote {picture}", flush=True)


if __name__ == "__main__":
    main()
