"""Top-level wiring capacitance of the drawn macro, net by net"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

NETS = ("fb", "vo", "out", "inp", "ref", "pdo", "pdob",
        "sel0", "sel1", "sel2", "sel3", "selb0", "selb1", "selb2", "selb3")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def net_capacitance(path):
    """Sum every capacitor of an extracted netlist onto the nets at its ends, in fF."""
    total = defaultdict(float)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", words[3]) if len(words) > 3 else None
        if not match:
            raise ValueError(f"{path}:{number}: unreadable capacitor: {line}")
        value = float(match.group(1)) * SCALE[match.group(2)] * 1e15
        for node in words[1:3]:
            total[re.split(r"__|\.", node)[0]] += value
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/top_wiring.py", description=__doc__)
    parser.add_argument("macro", help="extracted netlist of the whole macro")
    parser.add_argument("leaves", nargs="+", help="extracted netlists of the drawn leaf cells")
    parser.add_argument("--wires", default="circuits/pga_ctrl_wires.spice",
                        help="the control block's own wire loads")
    arguments = parser.parse_args(argv)

    for path in [arguments.macro, *arguments.leaves, arguments.wires]:
        if not Path(path).is_file():
            print(f"top_wiring: {path} does not exist", file=sys.stderr)
            return 1

    # Sum the macro, and its leaves with the control block's routed wires
    macro = net_capacitance(arguments.macro)
    leaves = defaultdict(float)
    for path in [*arguments.leaves, arguments.wires]:
        for net, value in net_capacitance(path).items():
            leaves[net] += value

    print(f"{'net':6s} {'macro fF':>9s} {'leaves fF':>10s} {'top fF':>8s}")
    for net in NETS:
        print(f"{net:6s} {macro[net]:9.1f} {leaves[net]:10.1f} {macro[net] - leaves[net]:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
