#!/usr/bin/env python3
"""Two-tone intermodulation of the channel from a transient record.

The record holds the clock, the differential source voltage and the differential
output, as the channel bench writes them. Both are read once a clock period at
the held instant, over a window coherent with the tones.

In-band tones (both below the cutoff): each third-order product at 2*f1 - f2
and 2*f2 - f1 is taken at the output against the mean of the two output tones,
and the worse of the two is im3_dbc.

Blockers (both above the band, given with --pilots): the product at 2*f1 - f2
falls in band. It is referred to the input through the channel's gain at that
frequency and taken against the mean blocker level at the input. Two weak
pilot tones on either side of the product give that gain, as the mean of their
gains in dB, because a pilot on the product itself would hide it.

IIP3 is the input tone level times 10^(-im3_dbc/40), a differential peak
voltage at the source (behind 100 ohm per side), and in dBm as
Vpeak^2 / (2 x 100 ohm).
"""

import argparse
import math
import sys

import numpy as np

from channel_measure import held_samples, read_record, spectrum
from records import RecordError, print_figures

REFERENCE_OHM = 100.0


def tone_bin(frequency, bin_width, count):
    index = frequency / bin_width
    if abs(index - round(index)) > 1e-3 or not 0 < round(index) < count // 2:
        raise RecordError(f"{frequency / 1e6:g} MHz is not on a bin of {bin_width / 1e3:g} kHz inside the record's band")
    return int(round(index))


def amplitude(bins, index):
    return 2 * abs(bins[index])


def dbm(peak_volts):
    return 10 * math.log10(peak_volts ** 2 / (2 * REFERENCE_OHM) / 1e-3)


def measure(time, clock, source, output, tones, start, length, pilots=None):
    low, high = sorted(tones)
    if low == high:
        raise RecordError("the two tones must differ")

    # Read both signals once a period
    period, source_held = held_samples(time, clock, source, start, length)
    _, output_held = held_samples(time, clock, output, start, length)
    count = len(source_held)
    bin_width = 1 / (count * period)
    source_bins, output_bins = spectrum(source_held), spectrum(output_held)

    # Find the tones at the input
    tone_bins = [tone_bin(frequency, bin_width, count) for frequency in (low, high)]
    tone_in = [amplitude(source_bins, index) for index in tone_bins]
    if min(tone_in) < 0.05 * max(np.abs(source_bins)) * 2:
        raise RecordError(f"no input tone at {low / 1e6:g} or {high / 1e6:g} MHz")
    tone_out = [amplitude(output_bins, index) for index in tone_bins]
    level_in = float(np.mean(tone_in))
    result = {"tone_in_mv": 1000 * level_in}

    if pilots is None:
        products = {"low": 2 * low - high, "high": 2 * high - low}
        level_out = float(np.mean(tone_out))
        found = {}
        for name, frequency in products.items():
            product = amplitude(output_bins, tone_bin(frequency, bin_width, count))
            found[name] = 20 * math.log10(max(product, 1e-30) / level_out)
        result |= {"tone_out_mv": 1000 * level_out, "im3_low_dbc": found["low"], "im3_high_dbc": found["high"],
                   "im3_dbc": max(found.values())}
    else:
        frequency = 2 * low - high
        pilot_gains = []
        for pilot in pilots:
            index = tone_bin(pilot, bin_width, count)
            pilot_in = amplitude(source_bins, index)
            if pilot_in < 1e-6:
                raise RecordError(f"no pilot tone at {pilot / 1e6:g} MHz in the source")
            pilot_gains.append(20 * math.log10(amplitude(output_bins, index) / pilot_in))
        gain_db = float(np.mean(pilot_gains))
        product = amplitude(output_bins, tone_bin(frequency, bin_width, count))
        product_in = product / 10 ** (gain_db / 20)
        result |= {"gain_product_db": gain_db, "product_out_uv": 1e6 * product,
                   "im3_dbc": 20 * math.log10(max(product_in, 1e-30) / level_in)}

    iip3 = level_in * 10 ** (-result["im3_dbc"] / 40)
    return result | {"iip3_vpeak": iip3, "iip3_dbm": dbm(iip3)}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", help="wrdata file of clk, source and output")
    parser.add_argument("--tones", type=float, nargs=2, required=True, metavar="HZ", help="the two tones")
    parser.add_argument("--pilots", type=float, nargs=2, metavar="HZ", help="blockers: pilots either side of the in-band product")
    parser.add_argument("--start", type=float, default=1.2e-6, help="start of the analysis window (s)")
    parser.add_argument("--length", type=float, default=2e-6, help="length of the analysis window (s)")
    args = parser.parse_args()
    print(f"linearity_measure: reading {args.record}", file=sys.stderr)
    try:
        result = measure(*read_record(args.record), args.tones, args.start, args.length, args.pilots)
    except RecordError as error:
        print(f"linearity_measure: error: {error}", file=sys.stderr)
        return 1

    return print_figures("linearity_measure", result)

if __name__ == "__main__":
    sys.exit(main())
