#!/usr/bin/env python3
"""Group-delay variation of the channel from the model's tone-pair record."""

import argparse
import math
import sys

import numpy as np

from channel_measure import held_samples, read_record, spectrum
from records import RecordError

# Tones of the model testbench: a pair PAIR_OFFSET either side of each centre
CENTRES = 0.3e6 + 0.1e6 * np.arange(38)
PAIR_OFFSET = 10e3
WINDOW = 100e-6


def tone_bins(source_bins, bin_width, frequencies):
    """The bin of each frequency, checked to hold one of the strong input tones."""
    strong = np.abs(source_bins) > 0.05 * np.abs(source_bins).max()
    bins = np.rint(np.asarray(frequencies) / bin_width).astype(int)
    missing = [f for f, b in zip(frequencies, bins) if abs(b * bin_width - f) > 1e-3 * bin_width or not strong[b]]
    if missing:
        found = np.nonzero(strong)[0] * bin_width
        raise RecordError(
            f"no input tone at {', '.join(f'{f / 1e6:.3f}' for f in missing[:4])} MHz"
            f"{' and others' if len(missing) > 4 else ''}; {len(found)} tones found"
            + (f" from {found[0] / 1e6:.3f} to {found[-1] / 1e6:.3f} MHz" if len(found) else ""))
    return bins


def group_delays(time, clock, source, output, start, length, centres=CENTRES, offset=PAIR_OFFSET):
    """Delay at each centre from the phase of output over input at the two tones of its pair."""
    period, source_held = held_samples(time, clock, source, start, length)
    _, output_held = held_samples(time, clock, output, start, length)
    bin_width = 1 / (len(source_held) * period)
    if 2 * offset < bin_width:
        raise RecordError(f"the window resolves {bin_width / 1e3:g} kHz, too coarse for tones {2 * offset / 1e3:g} kHz apart")
    source_bins, output_bins = spectrum(source_held), spectrum(output_held)
    lower = tone_bins(source_bins, bin_width, centres - offset)
    upper = tone_bins(source_bins, bin_width, centres + offset)
    with np.errstate(divide="ignore", invalid="ignore"):
        response = output_bins / source_bins
        turn = np.angle(response[upper] / response[lower])
    return -turn / (2 * np.pi * (upper - lower) * bin_width)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="six-column record of clk, source and output from the model testbench")
    parser.add_argument("--start", type=float, help="start of the window (s); the record's first row if not given")
    parser.add_argument("--length", type=float, default=WINDOW, help="length of the window (s)")
    args = parser.parse_args()
    print(f"model_measure: reading {args.record}", file=sys.stderr)
    try:
        time, clock, source, output = read_record(args.record)
        start = time[0] if args.start is None else args.start
        delays = group_delays(time, clock, source, output, start, args.length)
    except RecordError as error:
        print(f"model_measure: error: {error}", file=sys.stderr)
        return 1
    for centre, delay in zip(CENTRES, delays):
        print(f"model_measure: {centre / 1e6:5.2f} MHz group delay {delay * 1e9:8.3f} ns", file=sys.stderr)
    variation = float(delays.max() - delays.min()) * 1e9
    if not math.isfinite(variation):
        print("model_measure: error: gd_variation_ns is not finite", file=sys.stderr)
        return 1
    print(f"gd_variation_ns = {variation:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
