# C-DAC DNL plot

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BITS = 8
WEIGHT = re.compile(r"^\s*weight_(\d)_lsb\s*=\s*(\S+)\s*$")


def read_weights(log):
    # Eight bit weights in LSB from one cdac_weights run log
    found = {}
    for line in Path(log).read_text().splitlines():
        match = WEIGHT.match(line)
        if match:
            found[int(match[1])] = float(match[2])
    if sorted(found) != list(range(BITS)):
        raise SystemExit(f"cdac_dnl: {log} holds weights {sorted(found)}, not all of 0 to {BITS - 1}")
    return [found[bit] for bit in range(BITS)]


def dnl(weights):
    # Step at each code transition against the average LSB, as the bench computes it
    levels = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(2 ** BITS)]
    lsb = levels[-1] / (2 ** BITS - 1)
    return [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(2 ** BITS - 1)]


def main():
    # Arguments: signoff's folder of cdac_weights runs, the picture
    if len(sys.argv) != 3:
        raise SystemExit("usage: cdac_dnl.py RUNS_FOLDER PICTURE.png")
    runs, picture = Path(sys.argv[1]), Path(sys.argv[2])
    nominal = runs / "tt" / "run.log"
    samples = sorted(runs.glob("tt_sample_*/run.log"))
    if not nominal.is_file() or not samples:
        raise SystemExit(f"cdac_dnl: {runs} holds no tt run and no tt mismatch samples")
    print(f"cdac_dnl: tt and {len(samples)} mismatch samples from {runs}", flush=True)

    # Samples in grey under the nominal run
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    codes = range(1, 2 ** BITS)
    for log in samples:
        axes.plot(codes, dnl(read_weights(log)), color="0.75", linewidth=0.6)
    axes.plot(codes, dnl(read_weights(nominal)), color="tab:blue", linewidth=1.2, label="tt, no mismatch")
    axes.plot([], [], color="0.75", linewidth=0.6, label=f"tt, {len(samples)} mismatch samples")
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 2 ** BITS)
    axes.set_xticks(range(0, 2 ** BITS + 1, 32))
    axes.set_xlabel("code after the transition")
    axes.set_ylabel("DNL (LSB)")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"cdac_dnl: wrote {picture}", flush=True)


if __name__ == "__main__":
    main()
