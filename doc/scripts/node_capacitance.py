# Wiring capacitance of node pairs

import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def farads(text):
    # A capacitor value as Magic writes it, plain or with one scale letter
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def read_capacitors(path):
    # Every two-terminal capacitor of the netlist, by the sorted pair of its nodes
    pairs = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise SystemExit(f"node_capacitance: {path}:{number}: can't read capacitor line {line!r}")
        try:
            value = farads(fields[3])
        except ValueError:
            raise SystemExit(f"node_capacitance: {path}:{number}: can't read value {fields[3]!r}") from None
        key = tuple(sorted((fields[1].lower(), fields[2].lower())))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise SystemExit(f"node_capacitance: {path} holds no capacitor")
    return pairs


def main():
    # Arguments: the extracted netlist, then pairs of nodes as FIRST,SECOND
    if len(sys.argv) < 3:
        raise SystemExit("usage: node_capacitance.py EXTRACTED.spice FIRST,SECOND ...")
    pairs = read_capacitors(sys.argv[1])
    nodes = {node for key in pairs for node in key}
    print("| nodes | total (fF) | between them (fF) |")
    for argument in sys.argv[2:]:
        first, second = argument.lower().split(",")
        for node in (first, second):
            if node not in nodes:
                raise SystemExit(f"node_capacitance: no capacitor touches node {node}")
        totals = [sum(value for key, value in pairs.items() if node in key) * 1e15 for node in (first, second)]
        between = pairs.get(tuple(sorted((first, second))), 0.0) * 1e15
        print(f"| {first.upper()}, {second.upper()} | {totals[0]:.1f}, {totals[1]:.1f} | {between:.2f} |")


if __name__ == "__main__":
    main()
