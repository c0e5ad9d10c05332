#!/usr/bin/env python3
"""Booster probe points in the extracted OTA."""

import argparse
import sys

CELL = "ota_folded_cascode"
PROBED = "ota_folded_cascode_probed"

# Booster output net, and the cascode it drives between these two nets
CASCODES = {"gatenp": ("outp", "foldnp"), "gatepp": ("outp", "foldpp")}


class NetlistError(Exception):
    pass


def booster_net(gate):
    return "boost" + gate[len("gate"):]


def probe(lines):
    """Copy of the OTA subcircuit with each outp-side cascode gate cut from its booster.

    The booster output keeps its wiring and is renamed to boostnp or boostpp,
    and the cascode's gate terminal alone takes the old name, so a probe
    placed between the two new ports breaks exactly that loop.
    """
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(start) != 1:
        raise NetlistError(f"the netlist holds {len(start)} subcircuits {CELL}, not one")
    start = start[0]
    ends = [index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"the subcircuit {CELL} has no .ends")
    body = lines[start + 1:ends[0]]
    ports = lines[start].split()[2:]
    if ports[-2:] != ["vdd", "vss"]:
        raise NetlistError(f"the subcircuit {CELL} does not end with the ports vdd vss")

    # Rename each booster output net
    renamed = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "XxCc":
            nodes = [word for word in words[1:] if "=" not in word and not word.startswith("sky130")]
            count = len(nodes)
            words[1:1 + count] = [booster_net(word) if word in CASCODES else word for word in words[1:1 + count]]
            line = " ".join(words)
        renamed.append(line)

    # Reconnect each cascode's gate to the old name
    for gate, (drain, source) in CASCODES.items():
        found = 0
        for index, line in enumerate(renamed):
            words = line.split()
            if not words or words[0][0] not in "Xx" or "fet" not in line:
                continue
            if words[2] == booster_net(gate) and {words[1], words[3]} == {drain, source}:
                words[2] = gate
                renamed[index] = " ".join(words)
                found += 1
        if not found:
            raise NetlistError(f"no cascode between {drain} and {source} has its gate on {gate}")
        print(f"probe_boosters: {found} cascode device(s) on {gate} cut from {booster_net(gate)}", file=sys.stderr)

    header = " ".join([".subckt", PROBED] + ports[:-2] + ["gatenp", "boostnp", "gatepp", "boostpp", "vdd", "vss"])
    return [f"* {PROBED}: {CELL} with its outp-side booster loops opened at the cascode gates", header] + renamed + [f".ends {PROBED}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="merged extracted netlist of the OTA")
    parser.add_argument("output", help="netlist to write with the probed copy")
    args = parser.parse_args()
    print(f"probe_boosters: reading {args.netlist}", file=sys.stderr)
    try:
        with open(args.netlist) as handle:
            lines = [line.rstrip("\n") for line in handle]
        probed = probe(lines)
    except OSError as error:
        print(f"probe_boosters: error: cannot read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"probe_boosters: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(probed) + "\n")
    print(f"probe_boosters: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
