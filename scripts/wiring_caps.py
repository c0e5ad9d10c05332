#!/usr/bin/env python3
"""Wiring capacitance of extracted nets"""

import argparse
import sys

NETS = ("g1a", "g1b", "g2a", "g2b", "v1p", "v1n", "outp", "outn")


def wiring(lines):
    """Sum every extracted capacitor on each net, in fF, counting a coupling capacitor on both of its nets."""
    totals = {}
    count = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without two nets and a value: {line.strip()}")
        try:
            value = float(words[3]) * 1e15
        except ValueError:
            raise ValueError(f"line {number}: capacitor value {words[3]} is no number") from None
        for net in set(words[1:3]):
            totals[net] = totals.get(net, 0.0) + value
        count += 1
    if count == 0:
        raise ValueError("no capacitor in the netlist")
    return totals


def main():
    parser = argparse.ArgumentParser(description="Print the extracted wiring capacitance of the named nets.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", default=NETS)
    args = parser.parse_args()
    print(f"wiring_caps: reading {args.netlist}", file=sys.stderr)
    try:
        with open(args.netlist) as handle:
            totals = wiring(handle)
    except (OSError, ValueError) as error:
        print(f"wiring_caps: error: {error}", file=sys.stderr)
        return 1
    missing = [net for net in args.nets if net not in totals]
    for net in args.nets:
        if net in totals:
            print(f"wiring_ff_{net} = {totals[net]:.1f}")
    if missing:
        print(f"wiring_caps: error: no capacitor on {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
