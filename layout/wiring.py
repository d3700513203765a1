import argparse
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(text):
    text = text.lower()
    scale = 1.0
    if text[-1:] in UNITS:
        text, scale = text[:-1], UNITS[text[-1]]
    return float(text) * scale


def wiring(path):
    """Capacitance of every net in an extracted netlist, in fF, coupling counted on both nets."""
    per_net = defaultdict(float)
    total = 0.0
    found = False
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            fields = line.split()
            if not fields or fields[0][0] not in "Cc":
                continue
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: a capacitor needs two nets and a value")
            try:
                value = farads(fields[3]) * 1e15
            except ValueError:
                raise ValueError(f"{path}:{number}: '{fields[3]}' is not a capacitance") from None
            if value < 0:
                raise ValueError(f"{path}:{number}: negative capacitance")
            per_net[fields[1]] += value
            per_net[fields[2]] += value
            total += value
            found = True
    if not found:
        raise ValueError(f"{path}: no wiring capacitance in the netlist")
    return total, dict(per_net)


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    args = parser.parse_args()
    try:
        total, per_net = wiring(args.netlist)
    except (OSError, ValueError) as error:
        sys.exit(f"wiring: {error}")
    print(f"wiring_ff = {total:.2f}")
    for net in args.nets:
        if net not in per_net:
            sys.exit(f"wiring: net {net} has no wiring capacitance in {args.netlist}")
        print(f"{net}_ff = {per_net[net]:.2f}")
    if len(args.nets) == 2:
        one, other = (per_net[net] for net in args.nets)
        print(f"imbalance_pct = {100 * (one - other) / ((one + other) / 2):.2f}")


if __name__ == "__main__":
    main()
