#!/usr/bin/env python3
"""Start-up settling time from a supply-ramp transient record."""

import argparse
import sys

import numpy as np

from records import RecordError, read_columns


def read_record(path):
    """wrdata columns: time and value of vdd, then time and value of each watched signal."""
    data = read_columns(path)
    if data.shape[1] < 4 or data.shape[1] % 2:
        raise RecordError(f"the record {path} needs time and value pairs for vdd and at least one signal")
    return data[:, 0], data[:, 1], data[:, 3::2].T


def period_means(time, values, period):
    """Each signal averaged over whole clock periods, which removes the switching glitches."""
    count = int((time[-1] - time[0]) // period)
    if count < 2:
        raise RecordError("the record is shorter than two clock periods")
    edges = time[0] + period * np.arange(count + 1)
    means = []
    for signal in values:
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
        means.append(np.diff(np.interp(edges, time, integral)) / period)
    return edges[1:], np.array(means)


def end_slope(ends, mean, window):
    """Slope of a straight line fitted to the period means of the last `window` seconds."""
    inside = ends >= ends[-1] - window
    if np.count_nonzero(inside) < 3:
        raise RecordError("the record is too short to fit the slope of its end")
    return np.polyfit(ends[inside], mean[inside], 1)[0]


def settle_time(time, vdd, values, half, period, band=0.05, drift=None, window=0.5e-6):
    """Seconds from vdd reaching 90% until every signal stays within band of its target.

    The first `half` signals are common modes whose target is half the final supply;
    the others must come within band of their own final value. Where `drift` (V/s) is
    given, a signal held to its own final value must move slower than that over the
    last `window` of the record, since its final value is only known once it has settled.
    """
    final = vdd[-1]
    crossing = np.nonzero(vdd >= 0.9 * final)[0]
    if not len(crossing):
        raise RecordError("the supply never reaches 90% of its final value")
    reached = time[crossing[0]]
    ends, means = period_means(time, values, period)
    targets = [final / 2 if index < half else means[index][-1] for index in range(len(means))]
    latest = reached
    for index, (mean, target) in enumerate(zip(means, targets)):
        if drift is not None and index >= half:
            slope = end_slope(ends, mean, window)
            if abs(slope) > drift:
                raise RecordError(f"signal {index + 1} still moves {slope * 1e-3:+.1f} mV/us at the end of the record, so its final value is unknown")
        outside = np.nonzero(np.abs(mean - target) > band)[0]
        if len(outside) and outside[-1] == len(mean) - 1:
            raise RecordError(f"signal {index + 1} is still {mean[-1] - target:+.3f} V from its target at the end of the record")
        if len(outside):
            latest = max(latest, ends[outside[-1]])
    return latest - reached


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--half", type=int, required=True, help="how many signals are common modes with target vdd/2")
    parser.add_argument("--period", type=float, default=12.5e-9, help="clock period to average over (s)")
    parser.add_argument("--drift", type=float, help="largest end slope of a signal held to its own final value (mV/us)")
    args = parser.parse_args()
    print(f"settle_time: reading {args.record}", file=sys.stderr)
    try:
        time, vdd, values = read_record(args.record)
        if not 0 <= args.half <= len(values):
            raise RecordError(f"--half {args.half} is more than the {len(values)} signals of the record")
        drift = None if args.drift is None else args.drift * 1e3
        seconds = settle_time(time, vdd, values, args.half, args.period, drift=drift)
    except RecordError as error:
        print(f"settle_time: error: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {seconds * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
