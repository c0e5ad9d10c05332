#!/usr/bin/env python3
"""Compile the hybrid filter model from a parameter file and write its two records."""

import argparse
import os
import resource
import subprocess
import sys

from model_params import CODES, ParameterError, figures, overrides, read_parameters, select_code

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "model")
SOURCES = [os.path.join(MODEL, "hybrid_filter_model.sv"), os.path.join(MODEL, "hybrid_filter_model_tb.sv")]
STIMULI = ("multitone", "group_delay")
GUARD_S = 3600


class RunError(Exception):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, name):
    """Run one tool, passing its log to stderr, and fail on a non-zero exit."""
    print(f"model_run: {' '.join(command[:3])} ...", file=sys.stderr)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=GUARD_S)
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{name} did not finish within the {GUARD_S} s guard") from None
    sys.stderr.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"{name} failed with exit status {done.returncode}")
    return done.stdout


def compile_model(values, folder):
    program = os.path.join(folder, "model.vvp")
    if os.path.exists(program):
        os.remove(program)
    run(["iverilog", "-g2012", "-o", program, *overrides(values), "-s", "hybrid_filter_model_tb", *SOURCES],
        "iverilog")
    return program


def simulate(program, folder, stimulus, code):
    """One record from the compiled model at one gain code, and the CPU time it took."""
    record = os.path.join(folder, f"{stimulus}.dat")
    if os.path.exists(record):
        os.remove(record)
    before = child_cpu()
    log = run(["vvp", "-n", program, f"+stimulus={stimulus}", f"+out={folder}", f"+gain_code={code}"],
              f"the {stimulus} run")
    seconds = child_cpu() - before
    if f"model_tb: gain code {code}\n" not in log:
        raise RunError(f"the {stimulus} run did not report gain code {code}")
    if "model_tb: done" not in log:
        raise RunError(f"the {stimulus} run ended before its last row")
    if not os.path.isfile(record) or os.path.getsize(record) == 0:
        raise RunError(f"the {stimulus} run wrote no record at {record}")
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file, one 'name = value' a line")
    parser.add_argument("folder", help="output folder for model.vvp, multitone.dat and group_delay.dat")
    parser.add_argument("--code", type=int, choices=CODES, default=0, help="gain code of the run (0 is 12 dB)")
    args = parser.parse_args()
    print(f"model_run: reading {args.parameters}, gain code {args.code}", file=sys.stderr)
    try:
        values = read_parameters(args.parameters)
        for name, value in figures(select_code(values, args.code)).items():
            print(f"model_run: section equations give {name} = {value:.6g}", file=sys.stderr)
        os.makedirs(args.folder, exist_ok=True)
        program = compile_model(values, args.folder)
        times = {stimulus: simulate(program, args.folder, stimulus, args.code) for stimulus in STIMULI}
    except (ParameterError, RunError, OSError) as error:
        print(f"model_run: error: {error}", file=sys.stderr)
        return 1
    for stimulus in STIMULI:
        print(f"model_{stimulus}_cpu_s = {times[stimulus]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
