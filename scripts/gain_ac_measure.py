#!/usr/bin/env python3
"""Gain step of the front end: gain, step error, pole, f0 and Q at each code."""

import argparse
import math
import sys

import numpy as np

import model_fit
from model_fit import ModelError
from records import print_figures

CODES = 4
NOMINAL_STEP_DB = 20 * math.log10(2)
REFERENCE_HZ = 1e6


def log(message):
    print(f"gain_ac_measure: {message}", file=sys.stderr, flush=True)


def gain_at(frequency, response, at_hz):
    """Magnitude in dB at at_hz, interpolated on a log frequency scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ModelError(f"the response from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {at_hz:g} Hz")
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if np.any(magnitude[(frequency >= at_hz / 2) & (frequency <= at_hz * 2)] == 0):
        raise ModelError(f"the response is zero near {at_hz:g} Hz")
    return float(np.interp(math.log(at_hz), np.log(frequency), 20 * np.log10(np.maximum(magnitude, 1e-300))))


def fit_code(frequency, response):
    """Gain at 1 MHz (dB), pole (Hz), f0 (Hz) and Q of one code's response."""
    _, pole_hz, f0_hz, q, error_db, error_deg = model_fit.fit_checked(frequency, response)
    return {"gain_db": gain_at(frequency, response, REFERENCE_HZ), "pole_hz": pole_hz, "f0_hz": f0_hz, "q": q,
            "fit_error_db": error_db, "fit_error_deg": error_deg}


def signed_worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise ModelError("no values to take the worst of")
    return max(values, key=abs)


def measure(frequency, responses):
    """Per-code fits and the worst step error and shifts against code 0."""
    if len(responses) != CODES:
        raise ModelError(f"{CODES} codes are needed, not {len(responses)}")
    fits = [fit_code(frequency, response) for response in responses]
    reference = fits[0]
    for code, fit in enumerate(fits):
        fit["step_error_db"] = fit["gain_db"] - reference["gain_db"] + code * NOMINAL_STEP_DB
        fit["pole_shift_pct"] = 100 * (fit["pole_hz"] / reference["pole_hz"] - 1)
        fit["f0_shift_pct"] = 100 * (fit["f0_hz"] / reference["f0_hz"] - 1)
        fit["q_shift_pct"] = 100 * (fit["q"] / reference["q"] - 1)
    worst = {name: signed_worst(fit[name] for fit in fits[1:])
             for name in ("step_error_db", "pole_shift_pct", "f0_shift_pct", "q_shift_pct")}
    return fits, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the four codes' differential outputs, real and imaginary parts")
    args = parser.parse_args()
    log(f"reading {args.record}")
    try:
        frequency, responses = model_fit.read_ac(args.record, CODES)
        fits, worst = measure(frequency, responses)
    except ModelError as error:
        log(f"error: {error}")
        return 1

    # Report each code, then the worst
    figures = {}
    for code, fit in enumerate(fits):
        log(f"code {code}: {fit['gain_db']:.3f} dB at 1 MHz, step error {fit['step_error_db']:+.3f} dB, "
            f"pole {fit['pole_hz'] / 1e6:.3f} MHz, f0 {fit['f0_hz'] / 1e6:.3f} MHz, Q {fit['q']:.4f}, "
            f"fit within {fit['fit_error_db']:.3f} dB {fit['fit_error_deg']:.2f} deg")
        figures[f"gain_db_code{code}"] = fit["gain_db"]
        if code:
            figures[f"step_error_db_code{code}"] = fit["step_error_db"]
        figures[f"pole_mhz_code{code}"] = fit["pole_hz"] / 1e6
        figures[f"f0_mhz_code{code}"] = fit["f0_hz"] / 1e6
        figures[f"q_code{code}"] = fit["q"]
    figures |= worst
    return print_figures("gain_ac_measure", figures)


if __name__ == "__main__":
    sys.exit(main())
