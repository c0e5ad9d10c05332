#!/usr/bin/env python3
"""OTA settling error in the clock generator's window, from runs with one phase held long."""

import argparse
import sys

import numpy as np

from records import RecordError, crossings, read_columns

SIGNALS = ("ota1", "ota2")

# An integrating OTA is judged against its step, a holding one against the value it holds
REFERENCES = {1: ("step", "value"), 2: ("value", "step")}

# Fit the tail between these error levels. The upper one lies past the slewing, and the
# lower one stays well above the simulator's noise floor near 0.001%.
FIT_START = 1e-2
FIT_STOP = 2e-4
FIT_SPAN = 0.3e-9


def read_record(path):
    """wrdata columns: time and value of p1, p2, p1eb, p2eb, OTA 1 output, OTA 2 output."""
    data = read_columns(path)
    if data.shape[1] != 12:
        raise RecordError(f"the record {path} needs time and value pairs of six signals, it has {data.shape[1]} columns")
    return data[:, 0], data[:, 1::2].T


def phase_windows(time, phase, opening):
    """Start, window end and high time of each pulse of a phase.

    The window runs from the phase rising to its early phase opening (the rise
    of its early complement), when the charge transfer stops.
    """
    level = 0.5 * phase.max()
    if phase.max() - phase.min() < 0.5:
        raise RecordError("a clock phase never switches")
    rises = crossings(time, phase, level, True)
    falls = crossings(time, phase, level, False)
    ends = crossings(time, opening, level, True)
    pulses = []
    for rise in rises:
        fall = falls[falls > rise]
        end = ends[ends > rise]
        if len(fall) and len(end):
            pulses.append((rise, end[0], fall[0] - rise))
    if len(pulses) < 3:
        raise RecordError("the record holds fewer than three whole pulses of the phase")
    return pulses


def nonoverlap(time, first, second):
    """Shortest gap from either late phase falling to the other rising, both taken at 10% of the supply."""
    level = 0.1 * max(first.max(), second.max())
    gaps = []
    for falling, rising in ((first, second), (second, first)):
        rises = crossings(time, rising, level, True)
        for fall in crossings(time, falling, level, False):
            later = rises[rises > fall]
            if len(later):
                gaps.append(later[0] - fall)
    if len(gaps) < 4:
        raise RecordError("the record holds fewer than four gaps between the phases")
    return min(gaps)


def tail_constant(time, error):
    """Time constant of the error's decay, from a straight-line fit of the log of its envelope.

    The envelope is the largest error from each instant on, so ringing is
    judged by its peaks. The fit runs from the envelope's fall below
    FIT_START to its fall below FIT_STOP, or to the end of the record.
    """
    envelope = np.maximum.accumulate(error[::-1])[::-1]
    below = np.nonzero(envelope <= FIT_START)[0]
    if not len(below):
        raise RecordError(f"the error never falls below {FIT_START * 100:g}% in the held pulse")
    first = below[0]
    done = np.nonzero(envelope <= FIT_STOP)[0]
    last = done[0] if len(done) else len(envelope) - 1
    if time[last] - time[first] < FIT_SPAN or last - first < 10:
        raise RecordError("the error's decay is too short to fit")
    span = slice(first, last + 1)
    slope = np.polyfit(time[span] - time[first], np.log(envelope[span]), 1)[0]
    if slope >= 0:
        raise RecordError("the error does not decay in the held pulse")
    return -1 / slope


def settling(time, phase, opening, outputs, references):
    """Window of the last normal pulse, and each output's error after that window in the held pulse.

    The error is taken relative to the output's step over the held pulse, or
    to its final value where the reference is "value". Each error comes with
    the time constant of its tail.
    """
    pulses = phase_windows(time, phase, opening)
    widths = np.array([pulse[2] for pulse in pulses])
    held = int(np.argmax(widths))
    if held == 0 or widths[held] < 2 * np.median(widths):
        raise RecordError("the record holds no held pulse after a normal one")
    start, _, _ = pulses[held - 1]
    window = pulses[held - 1][1] - start
    begin, end, _ = pulses[held]
    if end - begin < 3 * window:
        raise RecordError("the held pulse is shorter than three windows")
    errors = []
    constants = []
    held_span = (time >= begin) & (time <= end - 0.5e-9)
    for output, reference in zip(outputs, references):
        initial, settled, final = np.interp([begin, begin + window, end - 0.5e-9], time, output)
        scale = abs(final - initial) if reference == "step" else abs(final)
        if scale < 20e-3:
            raise RecordError(f"the output's {reference} is only {scale * 1e3:.3f} mV in the held pulse")
        errors.append(abs(settled - final) / scale)
        constants.append(tail_constant(time[held_span], np.abs(output[held_span] - final) / scale))
    return window, errors, constants


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("held_p1", help="record with p1 held long")
    parser.add_argument("held_p2", help="record with p2 held long")
    args = parser.parse_args()
    worst = 0.0
    slowest = 0.0
    shortest = None
    try:
        for number, path in ((1, args.held_p1), (2, args.held_p2)):
            print(f"settle_error: reading {path}", file=sys.stderr)
            time, (p1, p2, p1eb, p2eb, ota1, ota2) = read_record(path)
            gap = nonoverlap(time, p1, p2)
            shortest = gap if shortest is None else min(shortest, gap)
            phase, opening = (p1, p1eb) if number == 1 else (p2, p2eb)
            window, errors, constants = settling(time, phase, opening, (ota1, ota2), REFERENCES[number])
            print(f"window_p{number}_ns = {window * 1e9:.4g}")
            for name, error, constant in zip(SIGNALS, errors, constants):
                print(f"settle_{name}_p{number}_pct = {error * 100:.4g}")
                print(f"settle_tau_{name}_p{number}_ns = {constant * 1e9:.4g}")
                worst = max(worst, error)
                slowest = max(slowest, constant)
    except RecordError as error:
        print(f"settle_error: error: {error}", file=sys.stderr)
        return 1
    print(f"settle_error_pct = {worst * 100:.4g}")
    print(f"settle_tau_ns = {slowest * 1e9:.4g}")
    print(f"nonoverlap_ns = {shortest * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
