# Comparator decision time against input size

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

REPOSITORY = Path(__file__).resolve().parents[2]
NETLIST = REPOSITORY / "build" / "netlist" / "comparator.spice"

# Corners as the specification names them: process, supply, temperature
CORNERS = {"tt": ("tt", 1.08, 27), "ss_hot": ("ss", 1.08, 125), "ss_cold": ("ss", 1.08, -40)}

# Input sizes in volts, VINP - VINN at the VCMI common mode of 0.3 V
SIZES = [0.2e-3, 0.5e-3, 1e-3, 3e-3, 10e-3, 30e-3, 100e-3]


def deck(corner, size):
    # One decision from the opposite state, with ideal inputs, timed from CLKC through VDD / 2 to COMPP
    process, vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return f"""* comparator decision time, {corner}, {size} V
.lib {models}/cornerMOSlv.lib mos_{process}
.include {NETLIST}
.temp {temp}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLKC 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
VINP INP 0 {0.3 + size / 2}
VINN INN 0 {0.3 - size / 2}
X1 INP INN CLKC COMPP COMPN VDD VSS comparator
.ic v(compp)=0 v(compn)={vdd}
.control
tran 10p 2n
meas tran decision_s trig v(clkc) val={vdd / 2} rise=1 targ v(compp) val={vdd / 2} rise=1
.endc
.end
"""


def run(job):
    corner, size, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(corner, size))
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {path}\n" for path in sorted((kit / "osdi").glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    match = re.search(r"(?m)^decision_s\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not match:
        raise SystemExit(f"comparator_delay: no decision at {corner}, {size} V; see {folder}")
    return corner, size, float(match[1])


def main():
    # Arguments: a run folder, the picture
    if len(sys.argv) != 3:
        raise SystemExit("usage: comparator_delay.py RUN_FOLDER PICTURE.png")
    folder, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not NETLIST.is_file():
        raise SystemExit(f"comparator_delay: {NETLIST} is missing; run make build/netlist/comparator.spice")
    jobs = [(corner, size, folder / f"{corner}_{index}") for corner in CORNERS for index, size in enumerate(SIZES)]
    print(f"comparator_delay: {len(jobs)} decisions on the schematic in {folder}", flush=True)
    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        results = list(pool.map(run, jobs))

    # One curve a corner
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        points = sorted((size, time) for name, size, time in results if name == corner)
        axes.semilogx([size * 1e3 for size, _ in points], [time * 1e9 for _, time in points], marker=".",
                      linewidth=1, label=corner)
        print(f"comparator_delay: {corner} " + " ".join(f"{size * 1e3:g} mV {time * 1e12:.0f} ps"
                                                        for size, time in points), flush=True)
    axes.axhline(0.9, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VINP - VINN (mV)")
    axes.set_ylabel("CLKC to COMPP (ns)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"comparator_delay: wrote {picture}", flush=True)


if __name__ == "__main__":
    main()
