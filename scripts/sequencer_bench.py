#!/usr/bin/env python3
"""Mode sequencer testbench and reset test, in Icarus and Verilator."""

import os
import re
import subprocess
import sys

RTL = "rtl/mode_sequencer.sv"
TESTBENCH = "tb/mode_sequencer_tb.sv"
RESET_TEST = "tb/mode_sequencer_reset_tb.sv"


class BenchError(Exception):
    pass


def summary(log, count_name, figure_name):
    """The figure a testbench prints last, checked against the count of what it looked at."""
    counts = re.findall(rf"^\S+: {count_name} = (\d+)$", log, re.MULTILINE)
    figures = re.findall(rf"^{figure_name} = (\S+)$", log, re.MULTILINE)
    if len(counts) != 1 or len(figures) != 1:
        raise BenchError(f"the log holds {len(counts)} lines of {count_name} and {len(figures)} of {figure_name}, not one each")
    if int(counts[0]) == 0:
        raise BenchError(f"the testbench reports {count_name} = 0, so it checked nothing")
    if not figures[0].isdigit():
        raise BenchError(f"{figure_name} = {figures[0]} is not a count")
    failed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    if failed != int(figures[0]):
        raise BenchError(f"the log holds {failed} FAIL lines but reports {figure_name} = {figures[0]}")
    return int(figures[0])


def run(command, folder):
    print("sequencer_bench: " + " ".join(command), file=sys.stderr)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def icarus(testbench, top, folder, root):
    image = os.path.join(folder, top + ".vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image, os.path.join(root, testbench), os.path.join(root, RTL)], folder)
    return run(["vvp", "-n", image], folder)


def verilator(testbench, top, folder, root):
    build = os.path.join(folder, "verilator_" + top)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-ZERODLY", "--Mdir", build, "--top-module", top,
         os.path.join(root, testbench), os.path.join(root, RTL)], folder)
    return run([os.path.join(build, "V" + top)], folder)


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("sequencer_bench: error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    os.makedirs(folder, exist_ok=True)
    try:
        failures = 0
        for simulator in (icarus, verilator):
            log = simulator(TESTBENCH, "mode_sequencer_tb", folder, root)
            found = summary(log, "checks", "failures")
            print(f"sequencer_bench: {simulator.__name__}: {found} failures", file=sys.stderr)
            for line in log.splitlines():
                if line.startswith("FAIL "):
                    print(f"sequencer_bench: {simulator.__name__}: {line}", file=sys.stderr)
            failures += found

        # The reset test needs four-state values, so only Icarus runs it
        log = icarus(RESET_TEST, "mode_sequencer_reset_tb", folder, root)
        unknown = summary(log, "samples", "unknown_outputs")
    except (BenchError, OSError) as error:
        print(f"sequencer_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
