# Node capacitance script tests

import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "doc" / "scripts" / "node_capacitance.py"
CASES = REPOSITORY / "tests" / "cases" / "node_capacitance"


def run(netlist, *pairs):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), *pairs], capture_output=True, text=True)


def test_sums_every_capacitor_on_a_node_in_either_order():
    print("node_capacitance: LP holds 3.5 + 1 + 0.5 + 4 fF, LN 2.5 + 1 + 0.5 fF, 1.5 fF between them")
    for pair, expected in (("LP,LN", "| LP, LN | 9.0, 4.0 | 1.50 |"), ("LN,LP", "| LN, LP | 4.0, 9.0 | 1.50 |")):
        done = run(CASES / "pair.spice", pair)
        print(f"  {pair}: {done.stdout.splitlines()[-1]}")
        assert done.returncode == 0 and done.stdout.splitlines()[-1] == expected


def test_missing_node_garbled_value_and_missing_file_fail():
    print("node_capacitance: a node without capacitors, a value of 0.5q and a missing netlist each fail")
    for netlist, pair, message in ((CASES / "pair.spice", "LP,OUT", "no capacitor touches node out"),
                                   (CASES / "garbled.spice", "LP,LN", "can't read value '0.5q'"),
                                   (CASES / "absent.spice", "LP,LN", "No such file")):
        done = run(netlist, pair)
        print(f"  {netlist.name} {pair}: exit {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
        assert done.returncode != 0 and message in done.stderr
