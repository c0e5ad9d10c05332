#!/usr/bin/env python3
"""Channel response from a multitone transient record."""

import argparse
import sys

import numpy as np

from records import RecordError, crossings, print_figures, read_columns


def read_record(path):
    """Columns as ngspice's wrdata writes them: time and value for each of clk, input, output."""
    data = read_columns(path)
    if data.shape[1] != 6:
        raise RecordError(f"the record {path} needs 6 columns (time and value of clk, input and output), not {data.shape[1]}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def falling_edges(time, clock):
    """Times where the clock crosses half its swing going down."""
    if clock.max() - clock.min() < 0.1:
        raise RecordError("the clock in the record does not switch")
    return crossings(time, clock, 0.5 * (clock.max() + clock.min()), False)


def held_samples(time, clock, signal, start, length):
    """One value a clock period, taken halfway through the low (hold) half of each period."""
    edges = falling_edges(time, clock)
    if len(edges) < 3:
        raise RecordError("the record holds fewer than three clock periods")
    period = float(np.median(np.diff(edges)))
    instants = edges + period / 4
    chosen = instants[(instants >= start) & (instants <= time[-1])]
    count = int(round(length / period))
    if len(chosen) < count:
        raise RecordError(f"the record ends before the analysis window: {len(chosen)} of {count} periods")
    chosen = chosen[:count]
    return period, np.interp(chosen, time, signal)


def spectrum(values):
    return np.fft.rfft(values - values.mean()) / len(values)


def interpolated_crossing(frequencies, gains_db, level_db):
    """The first frequency above the lowest tone where the gain falls through level_db, linear in dB."""
    for low in range(len(frequencies) - 1):
        a, b = gains_db[low], gains_db[low + 1]
        if a >= level_db > b:
            return frequencies[low] + (a - level_db) / (a - b) * (frequencies[low + 1] - frequencies[low])
    raise RecordError(f"the response never falls {-level_db:.1f} dB below the 1 MHz gain between the tones")


def measure(time, clock, source, output, start, length, reference=1e6, stop=11e6, cutoff=True):
    period, source_held = held_samples(time, clock, source, start, length)
    _, output_held = held_samples(time, clock, output, start, length)
    bin_width = 1 / (len(source_held) * period)
    source_bins, output_bins = spectrum(source_held), spectrum(output_held)
    strong = np.abs(source_bins) > 0.05 * np.abs(source_bins).max()
    tones = np.nonzero(strong)[0]
    frequencies = tones * bin_width
    gains_db = 20 * np.log10(np.abs(output_bins[tones]) / np.abs(source_bins[tones]))
    found = {}
    for name, wanted in (("reference", reference), ("stop", stop)):
        near = np.argmin(np.abs(frequencies - wanted))
        if abs(frequencies[near] - wanted) > bin_width / 2:
            raise RecordError(f"no input tone at {wanted / 1e6:g} MHz; tones at {', '.join(f'{f / 1e6:g}' for f in frequencies)} MHz")
        found[name] = gains_db[near]
    result = {"gain_db": found["reference"]}
    if cutoff:
        above = frequencies >= reference
        crossing = interpolated_crossing(frequencies[above], gains_db[above], found["reference"] - 3.0103)
        result["cutoff_mhz"] = crossing / 1e6
    return result | {
        "rejection_11mhz_db": found["reference"] - found["stop"],
        "tones": list(zip(frequencies / 1e6, gains_db)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of clk, source and output")
    parser.add_argument("--start", type=float, default=1.2e-6, help="start of the analysis window (s)")
    parser.add_argument("--length", type=float, default=2e-6, help="length of the analysis window (s)")
    parser.add_argument("--no-cutoff", action="store_true", help="two tones only: gain and rejection, no cutoff")
    args = parser.parse_args()
    print(f"channel_measure: reading {args.record}", file=sys.stderr)
    try:
        result = measure(*read_record(args.record), args.start, args.length, cutoff=not args.no_cutoff)
    except RecordError as error:
        print(f"channel_measure: error: {error}", file=sys.stderr)
        return 1
    for frequency, gain in result["tones"]:
        print(f"channel_measure: tone {frequency:6.2f} MHz gain {gain:7.2f} dB", file=sys.stderr)
    names = ("gain_db", "rejection_11mhz_db") if args.no_cutoff else ("gain_db", "cutoff_mhz", "rejection_11mhz_db")
    return print_figures("channel_measure", {name: result[name] for name in names})

if __name__ == "__main__":
    sys.exit(main())
