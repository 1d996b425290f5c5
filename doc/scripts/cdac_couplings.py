# C-DAC wiring couplings

import sys
from pathlib import Path

BITS = 8
SIDES = ("p", "n")
UNIT_F = 1.5e-15 * 1.6 * 1.6 + 0.04e-15 * 4 * 1.6


def read_couplings(netlist):
    # Sum the extracted wiring capacitors by the pair of nets they join, net names in lower case
    pairs = {}
    units = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].startswith("Cw"):
            key = tuple(sorted((words[1].lower(), words[2].lower())))
            try:
                pairs[key] = pairs.get(key, 0.0) + float(words[3])
            except ValueError:
                raise SystemExit(f"cdac_couplings: can't read '{line}' in {netlist}")
        elif len(words) >= 4 and words[3] == "cap_cmim":
            key = (words[1].lower(), words[2].lower())
            units[key] = units.get(key, 0) + 1
    if not pairs or not units:
        raise SystemExit(f"cdac_couplings: {netlist} holds no wiring capacitors or no MIM units")
    return pairs, units


def main():
    # Argument: the extracted netlist of cdac_da
    if len(sys.argv) != 2:
        raise SystemExit("usage: cdac_couplings.py build/extracted/cdac_da.spice")
    pairs, units = read_couplings(sys.argv[1])

    # Top node to each group's bottom plates, a unit at a time
    for side in SIDES:
        top = f"top{side}"
        for bit in reversed(range(BITS)):
            bottom = f"b{bit}{side}"
            count = units.get((top, bottom), 0)
            if count != 2 ** bit:
                raise SystemExit(f"cdac_couplings: group {bottom} has {count} units, not {2 ** bit}")
            total = pairs.get(tuple(sorted((top, bottom))), 0.0)
            print(f"{top} to {bottom}: {total * 1e15:.3f} fF, {total / count * 1e15:.4f} fF a unit, "
                  f"{total / count / UNIT_F * 100:.2f} % of a unit")

        # Top node to the fixed nets
        fixed = {net: pairs.get(tuple(sorted((top, net))), 0.0) for net in ("vss", "vdd", "vcmo")}
        print(f"{top} to fixed nets: " + ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in fixed.items())
              + f", {sum(fixed.values()) * 1e15:.2f} fF in all")


if __name__ == "__main__":
    main()
