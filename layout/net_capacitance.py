"""Print the wiring capacitance of named nets in an extracted netlist, in fF."""

import argparse
import re
import sys

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}


def farads(value):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not match:
        raise ValueError(f"unreadable capacitance {value}")
    unit = match.group(2).lower()
    if unit not in SCALE:
        raise ValueError(f"unknown unit in {value}")
    return float(match.group(1)) * SCALE[unit]


def net_totals(lines, nets):
    """Every capacitor with a node on the net counts, to ground or to another net."""
    totals = dict.fromkeys(nets, 0.0)
    seen = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        seen.update(words[1:])
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        for node in words[1:3]:
            if node in totals:
                totals[node] += farads(words[3])
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"no element on {', '.join(missing)}")
    return totals


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    options = parser.parse_args(arguments)
    try:
        with open(options.netlist) as netlist:
            totals = net_totals(netlist, options.nets)
    except (OSError, ValueError) as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    for net, total in totals.items():
        print(f"{net} = {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
