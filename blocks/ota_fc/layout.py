# Folded-cascode op-amp layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cleat.assembly import assemble, stack
from cleat.magic import build
from cleat.netlist import device, read_devices
from cleat.primitives import spread
from cleat.recipe import group, pair

CELL = "ota_fc"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMO", "IREF", "CMFB_OUT", "CMFB_IN", "VDD", "VSS"]

# Groups: each letter stands for one schematic device, and every group draws one finger size
CURRENT_SOURCES_N = {"A": "M3", "B": "M4", "T": "M18", "U": "M19", "R": "M24"}
CURRENT_SOURCES_P = {"T": "M13", "A": "M9", "B": "M10", "C": "M11", "E": "M12",
                     "F": "M20", "G": "M22", "H": "M27", "J": "M29"}
BIAS_N = {"C": "M32", "A": "M26", "B": "M31"}
CASCODES_N = {"A": "M5", "B": "M6", "R": "M25"}
CASCODES_P = {"A": "M7", "B": "M8", "C": "M21", "E": "M23", "F": "M28", "G": "M30"}
SENSE = {"A": "M14", "C": "M15", "B": "M16", "E": "M17"}
DIODE_P = {"A": "M33"}

# Dummies listed in the schematic for each group
DUMMIES = {
    "ota_fc_input_pair": ["MD1", "MD2"],
    "ota_fc_sources_n": ["MD18"],
    "ota_fc_sources_p": ["MD19"],
    "ota_fc_bias_n": ["MD16", "MD20"],
    "ota_fc_cascodes_n": ["MD3", "MD4", "MD5", "MD6"],
    "ota_fc_cascodes_p": ["MD7", "MD8", "MD9", "MD10", "MD11", "MD12", "MD13", "MD22"],
    "ota_fc_sense": ["MD14", "MD15"],
    "ota_fc_diode_p": ["MD17", "MD21"],
}


def schematic():
    return read_devices(ROOT / "build" / "netlist" / f"{CELL}.spice", CELL)


def matched(devices, name, letters, patterns, apart=None):
    return group(name, devices, letters, patterns, DUMMIES[name], apart)


def counts(devices, letters):
    return {letter: device(devices, name).fingers for letter, name in letters.items()}


def single_rows(devices, letters, order):
    # One row for each run of a device that shares no diffusion net with the others
    patterns = []
    for letter, share in order:
        patterns.append("D" + letter * (device(devices, letters[letter]).fingers // share) + "D")
    return patterns


def draw():
    devices = schematic()

    # Matched groups
    sources_n = matched(devices, "ota_fc_sources_n", CURRENT_SOURCES_N,
                        spread(counts(devices, CURRENT_SOURCES_N), 4), apart=("FN", "FP"))
    sources_p = matched(devices, "ota_fc_sources_p", CURRENT_SOURCES_P,
                        spread(counts(devices, CURRENT_SOURCES_P), 4), apart=("XN", "XP"))
    bias_n = matched(devices, "ota_fc_bias_n", BIAS_N, ["DCBBAD"])

    # Cascodes in rows of their own, ABBA from the bottom, because the two sides share no diffusion net
    cascodes_n = matched(devices, "ota_fc_cascodes_n", CASCODES_N,
                         single_rows(devices, CASCODES_N, [("A", 2), ("B", 2), ("B", 2), ("A", 2), ("R", 1)]))
    cascodes_p = matched(devices, "ota_fc_cascodes_p", CASCODES_P,
                         single_rows(devices, CASCODES_P, [("A", 2), ("B", 2), ("B", 2), ("A", 2), ("C", 1),
                                                           ("E", 1), ("F", 1), ("G", 1)]))
    sense = matched(devices, "ota_fc_sense", SENSE, ["DAACCCCAAD", "DBBEEEEBBD"])
    diode_p = matched(devices, "ota_fc_diode_p", DIODE_P, ["DAD"])
    input_pair = pair("ota_fc_input_pair", devices, "M1", "M2", DUMMIES["ota_fc_input_pair"])

    # Floor plan from the bottom, each signal path between neighbouring groups, so that the folding nodes,
    # the outputs and the load nodes keep short trunks
    placements = stack([[bias_n], [sources_n], [cascodes_n], [input_pair], [sense], [cascodes_p], [sources_p],
                        [diode_p]])
    block, _, _ = assemble(CELL, placements, {net: net for net in PORTS})
    return block


def main():
    cell = draw()
    print(f"layout: drawing {cell.name}", flush=True)
    print(f"layout: wrote {build(cell, ROOT / 'build')}", flush=True)


if __name__ == "__main__":
    main()
