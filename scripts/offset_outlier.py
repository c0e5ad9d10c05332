#!/usr/bin/env python3
"""One offset yield sample rerun with the mismatch of one block switched off."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
KIT_FILES = ("models_fet.spice", "models_resistors.spice", "models_capacitors.spice")
MISMATCH_TERM = "mismatch_factor*MC_MM_SWITCH"

# Blocks instantiated by name, with the subcircuit that holds each instance
INSTANCES = {
    "canceller": [("front_end", "xdoc")],
    "opamp_a": [("towthomas_biquad", "xa")],
    "opamp_b": [("towthomas_biquad", "xb")],
    "track_hold": [("hybrid_filter", "xth")],
    "bias": [("hybrid_filter", "xbias")],
    "clock": [("hybrid_filter", "xclock"), ("", "xclock"), ("", "xpreamble")],
    "passives": [("front_end", "xpole")],
}
# Subcircuits of the segmented input resistor: resistors are passives, transistors switches
SEGMENT_CELLS = ("input_segment", "input_segments", "select_inverter", "select_nand2", "select_nor2")
SEGMENT_BLOCKS = {"res": "passives", "nfet": "switches", "pfet": "switches"}
OTA_PARTS = tuple(f"ota1_{part}" for part in ("pair", "sources", "sinks", "cascodes", "boosters", "bias"))
BLOCKS = ("none", "ota1", "ota2", "cmfb", "switches", "canceller", "opamp_a", "opamp_b", "track_hold", "bias",
          "passives", "clock", "all", *OTA_PARTS)


class OutlierError(Exception):
    pass


def quiet_kit(text):
    """The kit's device subcircuits with a parameter device_mm that scales their mismatch term."""
    count = text.count(MISMATCH_TERM)
    text = text.replace(MISMATCH_TERM, "mismatch_factor*device_mm*MC_MM_SWITCH")
    text, subcircuits = re.subn(r"(?im)^(\.subckt\s+sky130_fd_pr__\S+\s.*\bmult=1)[ \t]*$", r"\1 device_mm=1", text)
    if count and not subcircuits:
        raise OutlierError("the kit's mismatch terms lie outside any subcircuit that takes mult=1")
    return text


# Input and output nets of each OTA in the core
OTA_NETS = {"ota1": (("g1a", "g1b"), ("v1p", "v1n")), "ota2": (("g2a", "g2b"), ("outp", "outn"))}


def ota_part(ota, nets):
    """The part of an OTA that a device of the extracted core belongs to."""
    inputs, outputs = OTA_NETS[ota]
    if any(net.startswith(f"x{ota}_xb") for net in nets):
        return "boosters"
    if any(net in inputs for net in nets):
        return "pair"
    if any(net in outputs for net in nets):
        return "cascodes"
    if any(net in (f"x{ota}_foldpp", f"x{ota}_foldpn") for net in nets):
        return "sources"
    if any(net in (f"x{ota}_foldnp", f"x{ota}_foldnn") for net in nets):
        return "sinks"
    return "bias"


def core_block(line):
    """The block of one device of the extracted core, from the nets it touches."""
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word][:-1]
    model = [word for word in words[1:] if "=" not in word][-1]
    for ota in ("ota1", "ota2"):
        if any(net.startswith(f"x{ota}_") for net in nets):
            return f"{ota}_{ota_part(ota, nets)}"
    if any(net.startswith(("xcmfb1_", "xcmfb2_")) for net in nets):
        return "cmfb"
    if "cap_mim" in model:
        return "cmfb" if any(net in ("cmfb1", "cmfb2") for net in nets) else "passives"
    return "switches"


def quiet_core(netlist, chosen):
    """Every device of the chosen blocks in the flat sc_biquad gets device_mm=0."""
    lines, inside, counts = [], False, {}
    for line in netlist.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "sc_biquad"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx" and "sky130_fd_pr__" in line:
            block = core_block(line)
            counts[block] = counts.get(block, 0) + 1
            if block in chosen or block.split("_")[0] in chosen:
                line += " device_mm=0"
        lines.append(line)
    if not counts:
        raise OutlierError("the netlist holds no flat sc_biquad with kit devices")
    return "\n".join(lines), counts


def deck_lines(path, top=True):
    """A deck with its includes read in, less its title, comments and .end, as signoff reads it."""
    lines = [line.strip() for line in path.read_text().split("\n")]
    if top and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\.(inc\w*)\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            yield from deck_lines(path.parent / match[2], False)
        elif line.lower() not in ("", ".end"):
            yield line


def quiet_instances(lines, chosen):
    """Instances of the chosen blocks get mismatch_factor=0, which reaches every kit device below them."""
    wanted = {place for block in chosen for place in INSTANCES.get(block, [])}
    subcircuits = set()
    inside, done, result = "", set(), []
    segment_devices = {block: 0 for block in set(SEGMENT_BLOCKS.values())}
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
        elif first == ".ends":
            inside = ""
        elif (inside, first) in wanted:
            line += " mismatch_factor=0"
            subcircuits.add(words[-1].lower())
            done.add((inside, first))
        elif inside == "towthomas_biquad" and "passives" in chosen and re.search(r"sky130_fd_pr__(res|cap)", line):
            line += " device_mm=0"
        elif inside in SEGMENT_CELLS and (kind := re.search(r"\bsky130_fd_pr__(res|nfet|pfet)", line)):
            block = SEGMENT_BLOCKS[kind[1]]
            segment_devices[block] += 1
            if block in chosen:
                line += " device_mm=0"
        result.append(line)
    if missing := wanted - done:
        places = ", ".join(f"{name} in {cell or 'the bench'}" for cell, name in sorted(missing))
        raise OutlierError(f"no instance {places}")
    for block, count in segment_devices.items():
        if block in chosen and not count:
            raise OutlierError(f"the deck holds no {block} of the segmented input resistor")
    return result, subcircuits


def declare(netlist, subcircuits):
    """A default of mismatch_factor=1 on each subcircuit that an instance switches off."""
    for name in subcircuits:
        netlist, found = re.subn(rf"(?im)^(\.subckt\s+{re.escape(name)}\s.*?)[ \t]*$", r"\1 mismatch_factor=1", netlist, count=1)
        if not found:
            raise OutlierError(f"no subcircuit {name} to switch off")
    return netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sample", type=int, required=True, help="the yield sample, which is also its seed")
    args = parser.parse_args()
    block = os.environ.get("SIGNOFF_BLOCK", "none")
    if block not in BLOCKS:
        print(f"offset_outlier: error: block {block} is not one of {', '.join(BLOCKS)}", file=sys.stderr)
        return 1
    chosen = set(BLOCKS[1:BLOCKS.index("all")]) if block == "all" else {block} - {"none"}
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"offset_outlier: sample {args.sample}, mismatch off in {block}", file=sys.stderr)

    try:
        # Turn the plain header into that of the sample
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if ".param MC_MM_SWITCH=0" not in header or not re.search(r"(?m)^\.option seed=1\b", header):
            raise OutlierError("the header has no MC_MM_SWITCH=0 or .option seed=1 to replace")
        header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        header = re.sub(r"(?m)^\.option seed=1\b", f".option seed={args.sample}", header)
        header = re.sub(r"(?m)^\.param block=.*\n", "", header)

        # Copy the kit's device models with a mismatch switch of their own
        for name in KIT_FILES:
            found = re.search(rf"(?m)^\.include (\S+/{re.escape(name)})$", header)
            if not found:
                raise OutlierError(f"the header does not include {name}")
            (folder / f"quiet_{name}").write_text(quiet_kit(Path(found[1]).read_text()))
            header = header.replace(found[0], f".include quiet_{name}")

        # Switch off the chosen blocks
        netlist, counts = quiet_core(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), chosen)
        print("offset_outlier: core devices " + ", ".join(f"{name} {count}" for name, count in sorted(counts.items())), file=sys.stderr)
        body, subcircuits = quiet_instances(list(deck_lines(DECK)), chosen)
        netlist = declare(netlist, subcircuits)
    except (OutlierError, OSError) as error:
        print(f"offset_outlier: error: {error}", file=sys.stderr)
        return 1

    # Write and run the deck in the order that signoff gives a deck bench
    (folder / "cells_quiet.spice").write_text(netlist)
    parameters = [line for line in header.split("\n") if re.match(r"\.param (MC_|corner_factor|process_mc|mismatch_factor)", line)]
    deck = [f"* Offset sample {args.sample}, mismatch off in {block}", header.rstrip("\n"), ".include cells_quiet.spice", *body,
            f".param vdd={os.environ['SIGNOFF_VDD']}", *parameters, ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100)), ".end"]
    (folder / "outlier.sp").write_text("\n".join(deck) + "\n")
    print("offset_outlier: running ngspice", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "outlier.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "outlier.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.split("\n") if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    figures = dict(re.findall(r"(?m)^(offset_mv|offset_preamble_mv) = (\S+)", done.stdout))
    figures |= {"analysis_s": value for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", done.stdout)}
    if done.returncode or errors or len(figures) != 3:
        print(f"offset_outlier: error: ngspice failed ({errors[:2] or 'exit ' + str(done.returncode)}); see outlier.log", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
