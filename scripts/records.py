"""Reading of ngspice wrdata records, level crossings in them, and the printing of figures."""

import math
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_columns(path):
    """All columns of a wrdata file, checked to be finite numbers with a rising first column."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read the record {path}: {error.strerror}") from None
    if not rows:
        raise RecordError(f"the record {path} is empty")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise RecordError(f"the record {path} holds a line that is not numbers") from None
    if data.ndim != 2:
        raise RecordError(f"the rows of the record {path} differ in length")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"the record {path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"the time of the record {path} does not rise")
    return data


def crossings(time, signal, level, rising):
    """Times at which the signal crosses level in the given direction, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def print_figures(tool, figures):
    """Print each figure as "name = value" for the sign-off; 1 if any is not finite, else 0."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{tool}: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
