#!/usr/bin/env python3
"""Parameter file of the hybrid filter model, and the response its section equations give."""

import argparse
import math
import sys

import numpy as np

# Front-end parameters of each gain code; code 0 keeps the bare names
CODES = (0, 1, 2, 3)
CODE_NAMES = ("fe_gain", "pole_hz", "tt_f0_hz", "tt_q")
NOMINAL_GAIN = {0: 4.0, 1: 2.0, 2: 1.0, 3: 0.5}


def code_name(name, code):
    return name if code == 0 else f"{name}_{code}"


NAMES = (
    "clock_hz", "fe_gain", "pole_hz", "tt_f0_hz", "tt_q",
    *(code_name(name, code) for code in CODES[1:] for name in CODE_NAMES),
    "doc_normal_hz", "doc_preamble_hz",
    "fe_offset_v", "doc_offset_v", "ca", "cb", "c1", "c2", "c4", "c5", "c6", "cp1", "cp2",
    "ota1_gain", "ota2_gain", "sc_offset_v", "th_offset_v",
)
POSITIVE = (
    "clock_hz", *(code_name(name, code) for code in CODES for name in CODE_NAMES),
    "doc_normal_hz", "doc_preamble_hz",
    "ca", "cb", "c1", "c2", "c4", "c5", "c6", "ota1_gain", "ota2_gain",
)
NON_NEGATIVE = ("cp1", "cp2")
TESTBENCH = "hybrid_filter_model_tb"

# Tones of the channel bench and the group-delay centres of the model testbench
CHANNEL_TONES = (1e6, 3.5e6, 4e6, 4.5e6, 5e6, 11e6)
DELAY_CENTRES = 0.3e6 + 0.1e6 * np.arange(38)


class ParameterError(Exception):
    pass


def read_parameters(path):
    """Every name once, each a finite number in SI units."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise ParameterError(f"{path}:{number}: expected 'name = value', found '{line.strip()}'")
        if name not in NAMES:
            raise ParameterError(f"{path}:{number}: unknown parameter '{name}'")
        if name in values:
            raise ParameterError(f"{path}:{number}: '{name}' is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: '{name}' is not a number: '{value}'") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: '{name}' is not finite: '{value}'")
        values[name] = number_value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    for name in POSITIVE:
        if values[name] <= 0:
            raise ParameterError(f"{path}: '{name}' must be positive, not {values[name]:g}")
    for name in NON_NEGATIVE:
        if values[name] < 0:
            raise ParameterError(f"{path}: '{name}' must not be negative, not {values[name]:g}")
    return values


def select_code(values, code):
    """The parameters with the front end of one gain code under the bare names."""
    if code not in CODES:
        raise ParameterError(f"gain code {code!r} is not one of {', '.join(map(str, CODES))}")
    return values | {name: values[code_name(name, code)] for name in CODE_NAMES}


def overrides(values):
    """iverilog -P flags that set the testbench's own parameters."""
    return [f"-P{TESTBENCH}.{name.upper()}={values[name]!r}" for name in NAMES]


def sc_coefficients(values):
    """Charge per volt of output on each virtual-ground island, as in the model."""
    ca, cb, c1, c2, c4, c5, c6 = (values[name] for name in ("ca", "cb", "c1", "c2", "c4", "c5", "c6"))
    cp1, cp2, a1, a2 = values["cp1"], values["cp2"], values["ota1_gain"], values["ota2_gain"]
    return {
        "k1_hold": ca + (ca + cp1) / a1,
        "k1_integrate": ca + (ca + cp1 + c1 + c4) / a1,
        "k2_hold": cb + (cb + c2 + cp2) / a2,
        "k2_integrate": cb + (cb + c2 + cp2 + c5 + c6) / a2,
    }


def sc_polynomials(values):
    """Numerator in the half-period delay q and denominator in z = q^2 of the held sample over the input.

    From the phase-end equations of the model:
        k2h v2a[n] = k2h v2b[n-1] + c2 (x1[n] - x2[n-1])
        k1i v1[n] = k1h v1[n-1] - c1 x1[n] + c4 v2a[n]
        k2i v2b[n] = (k2h - c6) v2a[n] + c2 (x2[n] - x1[n]) - c5 v1[n]
    with x1 and v2a at the end of p1, x2 and v2b at the end of p2.
    """
    k = sc_coefficients(values)
    c1, c2, c4, c5, c6 = (values[name] for name in ("c1", "c2", "c4", "c5", "c6"))
    k1h, k1i, k2h, k2i = k["k1_hold"], k["k1_integrate"], k["k2_hold"], k["k2_integrate"]
    numerator = np.polyadd([c5 * c1, 0, 0], np.polymul(np.polymul([k1i, 0, -k1h], [1, -1]), [k2i * c2 / k2h, c2]))
    denominator = np.polyadd(np.polymul([k1i, -k1h], [k2i, -k2h + c6]), [0, c5 * c4, 0])
    return numerator, denominator


def sc_response(values, frequency):
    numerator, denominator = sc_polynomials(values)
    q = np.exp(1j * np.pi * np.asarray(frequency, dtype=float) / values["clock_hz"])
    return np.polyval(numerator, q) / np.polyval(denominator, q * q)


def sc_figures(values):
    """f0 and Q of the poles mapped by s = ln(z) / T, the zero frequency, and the DC gain."""
    period = 1 / values["clock_hz"]
    numerator, denominator = sc_polynomials(values)
    poles = np.log(np.roots(denominator).astype(complex)) / period
    pole = poles[np.argmax(poles.imag)]
    zeros = np.roots(numerator).astype(complex)
    upper = zeros[(zeros.imag > 0) & (zeros.real > 0)]
    if abs(pole.imag) == 0 or len(upper) == 0:
        raise ParameterError("the SC biquad has no complex pole pair or no zero pair below half the clock")
    zero = upper[np.argmin(np.abs(np.abs(upper) - 1))]
    return {
        "sc_f0_mhz": abs(pole) / (2 * np.pi) / 1e6,
        "sc_q": abs(pole) / (-2 * pole.real),
        "sc_zero_mhz": np.angle(zero) / (np.pi * period) / 1e6,
        "sc_zero_radius": abs(zero),
        "sc_dc_gain": float(np.real(sc_response(values, 0.0))),
    }


def front_end_response(values, frequency, mode="normal"):
    """Pole, Tow-Thomas biquad and the DOC loop around the biquad, from the source to the biquad output."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pole = 1 / (1 + s / (2 * np.pi * values["pole_hz"]))
    w0, q = 2 * np.pi * values["tt_f0_hz"], values["tt_q"]
    biquad = w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    doc = {"off": 0.0, "normal": values["doc_normal_hz"], "preamble": values["doc_preamble_hz"]}[mode]
    return values["fe_gain"] * pole * biquad / (1 + 2 * np.pi * doc / s * biquad)


def channel_response(values, frequency, mode="normal"):
    return front_end_response(values, frequency, mode) * sc_response(values, frequency)


def tone_cutoff(values):
    """The -3 dB point below the 1 MHz gain, interpolated in dB between the channel bench's tones."""
    tones = np.array(CHANNEL_TONES)
    gains = 20 * np.log10(np.abs(channel_response(values, tones)))
    level = gains[0] - 3.0103
    for low in range(len(tones) - 1):
        if gains[low] >= level > gains[low + 1]:
            return tones[low] + (gains[low] - level) / (gains[low] - gains[low + 1]) * (tones[low + 1] - tones[low])
    raise ParameterError("the response never falls 3 dB below the 1 MHz gain between the tones")


def true_cutoff(values):
    frequency = np.linspace(1e6, 20e6, 190001)
    gains = 20 * np.log10(np.abs(channel_response(values, frequency)))
    below = np.nonzero(gains < gains[0] - 3.0103)[0]
    if not len(below):
        raise ParameterError("the response never falls 3 dB below the 1 MHz gain below 20 MHz")
    return frequency[below[0]]


def group_delays(values, mode="normal", frequency=DELAY_CENTRES, offset=10.0):
    """Group delay from the phase difference across offset hertz either side of each frequency."""
    ratio = channel_response(values, frequency + offset, mode) / channel_response(values, frequency - offset, mode)
    return -np.angle(ratio) / (2 * np.pi * 2 * offset)


def figures(values):
    delay = group_delays(values)
    no_doc = group_delays(values, "off")
    return sc_figures(values) | {
        "cutoff_mhz": tone_cutoff(values) / 1e6,
        "cutoff_3db_mhz": true_cutoff(values) / 1e6,
        "rejection_11mhz_db": float(20 * np.log10(abs(channel_response(values, 1e6) / channel_response(values, 11e6)))),
        "gd_variation_ns": float(delay.max() - delay.min()) * 1e9,
        "gd_variation_no_doc_ns": float(no_doc.max() - no_doc.min()) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file, one 'name = value' a line")
    parser.add_argument("--overrides", action="store_true", help="print the iverilog -P flags, one a line")
    parser.add_argument("--code", type=int, default=0, help="gain code whose section equations are evaluated")
    args = parser.parse_args()
    print(f"model_params: reading {args.parameters}, gain code {args.code}", file=sys.stderr)
    try:
        values = read_parameters(args.parameters)
        if args.overrides:
            print("\n".join(overrides(values)))
            return 0
        found = figures(select_code(values, args.code))
    except ParameterError as error:
        print(f"model_params: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"model_params: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
