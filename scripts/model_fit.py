"""Fits and netlist reading for the model bench."""

import math
import re

import numpy as np

from model_params import NAMES as PARAMETER_NAMES
from records import RecordError, crossings, read_columns


class ModelError(Exception):
    pass


# Plates of each SC biquad capacitor, per side, as named in design/sc_biquad.sp
CAPACITORS = {
    "ca": (("g1a", "v1p"), ("g1b", "v1n")),
    "cb": (("g2a", "outp"), ("g2b", "outn")),
    "c1": (("c1rp", "c1lp"), ("c1rn", "c1ln")),
    "c2": (("g2a", "inn"), ("g2b", "inp")),
    "c4": (("c4rp", "c4lp"), ("c4rn", "c4ln")),
    "c5": (("c5rp", "c5lp"), ("c5rn", "c5ln")),
    "c6": (("c6rp", "c6lp"), ("c6rn", "c6ln")),
}
VIRTUAL_GROUNDS = {"cp1": ("g1a", "g1b"), "cp2": ("g2a", "g2b")}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5p, 20f, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise ModelError(f"'{text}' is not a finite number")
    return value


# Response fits

def _in_band(frequency, response, band):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise ModelError("frequencies and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ModelError("the response holds values that are not finite")
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 5:
        raise ModelError(f"fewer than 5 points between {band[0]:g} and {band[1]:g} Hz")
    if np.any(response[chosen] == 0):
        raise ModelError("the response is zero in the fitted band")
    return frequency[chosen], response[chosen]


def _weighted_inverse_fit(frequency, response, powers):
    """Real a_k of 1/H = sum a_k (j w)^k, rows weighted by |H| so that the error is relative."""
    # Scale the frequency to near 1 so that the columns are of similar size
    scale = 2 * math.pi * float(np.max(frequency))
    omega = 2 * math.pi * frequency / scale
    inverse = 1 / response
    weight = np.abs(response)
    columns = [(1j * omega) ** power * weight for power in powers]
    matrix = np.concatenate([np.stack([c.real for c in columns], 1), np.stack([c.imag for c in columns], 1)])
    target = np.concatenate([(inverse * weight).real, (inverse * weight).imag])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return [value / scale ** power for value, power in zip(solution, powers)]


def fit_pole(frequency, response, band):
    """DC gain and pole frequency of H = g / (1 + j f / fp) fitted over band (Hz)."""
    frequency, response = _in_band(frequency, response, band)
    a0, a1 = _weighted_inverse_fit(frequency, response, (0, 1))
    if a0 == 0 or a1 / a0 <= 0:
        raise ModelError("the response is not a stable first-order low-pass in the fitted band")
    return 1 / a0, a0 / (2 * math.pi * a1)


def fit_front_end(frequency, response, band):
    """DC gain, real pole (Hz), f0 (Hz) and Q of g / ((1 + s / wp) (s^2 / w0^2 + s / (w0 Q) + 1)) fitted over band."""
    frequency, response = _in_band(frequency, response, band)
    coefficients = _weighted_inverse_fit(frequency, response, (0, 1, 2, 3))
    if coefficients[0] == 0 or coefficients[3] == 0:
        raise ModelError("the response is not a third-order low-pass in the fitted band")
    roots = np.roots(coefficients[::-1])
    real = [root for root in roots if abs(root.imag) <= 1e-9 * abs(root)]
    pair = [root for root in roots if root.imag > 1e-9 * abs(root)]
    if len(real) != 1 or len(pair) != 1:
        raise ModelError("the fitted front end has no real pole beside a complex pole pair")
    if real[0].real >= 0 or pair[0].real >= 0:
        raise ModelError("the fitted front end has a pole in the right half-plane")
    omega0 = abs(pair[0])
    return 1 / coefficients[0], -real[0].real / (2 * math.pi), omega0 / (2 * math.pi), omega0 / (-2 * pair[0].real)


def pole_response(frequency, pole_hz):
    return 1 / (1 + 1j * np.asarray(frequency) / pole_hz)


def lowpass2_response(frequency, f0_hz, q):
    x = 1j * np.asarray(frequency) / f0_hz
    return 1 / (x * x + x / q + 1)


def fit_error(frequency, response, fitted, band):
    """Largest magnitude (dB) and phase (deg) error of a fit over band."""
    frequency, response = _in_band(frequency, response, band)
    ratio = fitted(frequency) / response
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


# Band of a front-end fit, the group-delay band up to the 11 MHz rejection
# tone, and the largest error of a fit that still counts as a pole and biquad
FIT_BAND = (0.3e6, 11e6)
FIT_LIMIT_DB = 0.5
FIT_LIMIT_DEG = 5.0


def fit_checked(frequency, response):
    """Gain, pole (Hz), f0 (Hz) and Q over FIT_BAND, with the fit's largest errors, within the limits."""
    gain, pole_hz, f0_hz, q = fit_front_end(frequency, response, FIT_BAND)
    error_db, error_deg = fit_error(
        frequency, response, lambda f: gain * pole_response(f, pole_hz) * lowpass2_response(f, f0_hz, q), FIT_BAND)
    if error_db > FIT_LIMIT_DB or error_deg > FIT_LIMIT_DEG:
        raise ModelError(f"the response is no pole and biquad: the fit misses by {error_db:.2f} dB, {error_deg:.1f} deg")
    return gain, pole_hz, f0_hz, q, error_db, error_deg


def _log_crossing(frequency, magnitude, level, falling, what):
    """First frequency where magnitude falls (or rises) through level, interpolated on log scales."""
    if frequency.shape != magnitude.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ModelError(f"frequencies and {what} differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ModelError(f"the {what} holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequencies do not rise from above zero")
    above = magnitude > level if falling else magnitude >= level
    if above[0] != falling:
        side = "under" if falling else "already over"
        raise ModelError(f"the {what} is {magnitude[0]:.3g} at {frequency[0]:g} Hz, {side} {level:.3g}")
    passes = np.nonzero(above[:-1] != above[1:])[0]
    if len(passes) == 0:
        raise ModelError(f"the {what} never {'falls' if falling else 'rises'} through {level:.3g}")
    low = passes[0]
    if magnitude[low] == 0 or magnitude[low + 1] == 0:
        raise ModelError(f"the {what} is zero at its crossing")
    log_f = np.log(frequency[low:low + 2])
    log_m = np.log(magnitude[low:low + 2])
    return math.exp(log_f[0] + (math.log(level) - log_m[0]) * (log_f[1] - log_f[0]) / (log_m[1] - log_m[0]))


def unity_crossing(frequency, loop):
    """First frequency where |L| falls through 1, log-interpolated, and the sign of the loop.

    A loop of positive gain starts as an integrator at -90 deg, so its imaginary
    part at the lowest frequency is negative; a reversed loop starts at +90 deg.
    """
    loop = np.asarray(loop, dtype=complex)
    crossing = _log_crossing(np.asarray(frequency, dtype=float), np.abs(loop), 1.0, True, "loop gain")
    if loop[0].imag == 0:
        raise ModelError("the loop's phase at the lowest frequency is 0 or 180 deg, so its sign is unknown")
    return crossing, (1 if loop[0].imag < 0 else -1)


def highpass_corner(frequency, closed_over_open):
    """First frequency where the canceller's closed-over-open magnitude rises through -3 dB, log-interpolated."""
    magnitude = np.abs(np.asarray(closed_over_open, dtype=complex))
    return _log_crossing(np.asarray(frequency, dtype=float), magnitude, 1 / math.sqrt(2), False, "response")


def integrator_rate(corner_hz, f0_hz, q):
    """Unity rate of an ideal integrator around the normalised biquad whose high-pass has its -3 dB point at corner_hz.

    The model's canceller is an ideal integrator, while the circuit's loop has a
    finite DC gain and excess phase near its crossover; matching the corner keeps
    the model's high-pass where the circuit's is, which the crossover does not
    (0.75 against 0.61 MHz in preamble mode at tt).
    """
    if not (corner_hz > 0 and f0_hz > 0 and q > 0):
        raise ModelError("the corner, f0 and Q must be positive")
    shaping = lowpass2_response(corner_hz, f0_hz, q)

    # |1 + rate H / (j f)| = sqrt(2) at the corner, a quadratic in the rate
    term = shaping / (1j * corner_hz)
    a = abs(term) ** 2
    b = 2 * term.real
    roots = [(-b + sign * math.sqrt(b * b + 4 * a)) / (2 * a) for sign in (1, -1)]
    positive = [root for root in roots if root > 0]
    if len(positive) != 1:
        raise ModelError(f"no single positive integrator rate gives a corner at {corner_hz:g} Hz")
    return positive[0]


def read_ac(path, count):
    """count complex vectors from a wrdata file of real and imaginary parts in turn."""
    try:
        data = read_columns(path)
    except RecordError as error:
        raise ModelError(str(error)) from None
    if data.shape[1] != 4 * count:
        raise ModelError(f"the record {path} needs {4 * count} columns, not {data.shape[1]}")
    frequency = data[:, 0]
    if np.any(data[:, 0::2] != frequency[:, None]):
        raise ModelError(f"the record {path} holds columns of different frequencies")
    values = [data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3] for k in range(count)]
    return frequency, values


# Capacitors of the SC biquad from a netlist

def subcircuit_elements(text, name):
    """(instance, nodes, model, parameters) of each element line of subcircuit name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    elements, inside, found = [], False, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ModelError("a .subckt line without a name")
            inside = words[1].lower() == name.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        elements.append((words[0], [node.lower() for node in positional], parameters))
    if not found:
        raise ModelError(f"the netlist holds no subcircuit {name}")
    return elements


def read_capacitors(text, name="sc_biquad"):
    """MIM units of each named capacitor by geometry, the wiring beside them, and the virtual-ground wiring.

    Returns units {capacitor: [{(w, l): count}, {(w, l): count}]} per side,
    wiring {capacitor: [farads, farads]} of the extracted capacitors in
    parallel, and ground {cp1: [farads, farads], ...} of every other
    extracted capacitor on each virtual ground, a capacitor between the
    two virtual grounds of a pair counted twice (the differential half circuit).
    """
    elements = subcircuit_elements(text, name)
    plates = {}
    for capacitor, sides in CAPACITORS.items():
        for side, nets in enumerate(sides):
            plates[frozenset(nets)] = (capacitor, side)
    units = {capacitor: [{}, {}] for capacitor in CAPACITORS}
    wiring = {capacitor: [0.0, 0.0] for capacitor in CAPACITORS}
    ground = {name: [0.0, 0.0] for name in VIRTUAL_GROUNDS}
    for instance, words, parameters in elements:
        kind = instance[0].lower()
        if kind == "x" and words and words[-1].lower() == MIM_MODEL:
            if len(words) != 3:
                raise ModelError(f"{instance}: a MIM capacitor needs two nets")
            pair = frozenset(words[:2])
            try:
                geometry = (spice_number(parameters["w"]), spice_number(parameters["l"]))
            except KeyError:
                raise ModelError(f"{instance}: a MIM capacitor without w and l") from None
            count = spice_number(parameters.get("m", parameters.get("mult", "1")))
            if count <= 0 or count != int(count):
                raise ModelError(f"{instance}: multiplier {count:g} is not a whole number of units")
            if pair in plates:
                capacitor, side = plates[pair]
                units[capacitor][side][geometry] = units[capacitor][side].get(geometry, 0) + int(count)
            else:
                _add_ground(ground, words[:2], None, instance, plates)
        elif kind == "c":
            if len(words) < 3:
                raise ModelError(f"{instance}: a capacitor needs two nets and a value")
            value = spice_number(words[2])
            pair = frozenset(words[:2])
            if pair in plates:
                capacitor, side = plates[pair]
                wiring[capacitor][side] += value
            else:
                _add_ground(ground, words[:2], value, instance, plates)
    for capacitor, sides in CAPACITORS.items():
        for side, nets in enumerate(sides):
            if not units[capacitor][side]:
                raise ModelError(f"no MIM unit between {nets[0]} and {nets[1]} ({capacitor})")
    return units, wiring, ground


def _add_ground(ground, nets, value, instance, plates):
    if value is None:
        if any(net in pair for net in nets for pair in VIRTUAL_GROUNDS.values()):
            raise ModelError(f"{instance}: a MIM capacitor on a virtual ground between unexpected nets {nets[0]} and {nets[1]}")
        return
    if nets[0] == nets[1]:
        return
    for name, pair in VIRTUAL_GROUNDS.items():
        if set(nets) == set(pair):
            ground[name][0] += 2 * value
            ground[name][1] += 2 * value
            continue
        for side, net in enumerate(pair):
            if net in nets:
                ground[name][side] += value


def mim_geometries(units):
    return sorted({geometry for sides in units.values() for side in sides for geometry in side})


def capacitor_values(units, wiring, ground, unit_capacitance):
    """Per-side capacitances (F), each the mean of its two sides, and the sides that differ."""
    values, unequal = {}, []
    for capacitor in CAPACITORS:
        sides = []
        for side in (0, 1):
            total = wiring[capacitor][side]
            for geometry, count in units[capacitor][side].items():
                if geometry not in unit_capacitance:
                    raise ModelError(f"no unit capacitance for a MIM unit of {geometry[0]:g} by {geometry[1]:g} um")
                total += count * unit_capacitance[geometry]
            sides.append(total)
        if units[capacitor][0] != units[capacitor][1]:
            unequal.append(capacitor)
        values[capacitor] = 0.5 * (sides[0] + sides[1])
    for name in VIRTUAL_GROUNDS:
        values[name] = 0.5 * (ground[name][0] + ground[name][1])
    return values, unequal


def net_wiring(text, name, net, partner, exclude=()):
    """Extracted capacitance on net in subcircuit name, a capacitor to partner counted twice, none to exclude."""
    total = 0.0
    for instance, words, _ in subcircuit_elements(text, name):
        if instance[0].lower() != "c" or len(words) < 3 or net not in words[:2] or words[0] == words[1]:
            continue
        other = words[1] if words[0] == net else words[0]
        if other in exclude:
            continue
        total += spice_number(words[2]) * (2 if other == partner else 1)
    return total


# Offsets from a transient of the SC biquad and the track-and-hold

def sampled_offsets(time, clock, sc, held, start):
    """Mean SC biquad output at each falling edge of the track phase, and mean held output less it."""
    for values in (time, clock, sc, held):
        if len(values) != len(time):
            raise ModelError("the offset record's columns differ in length")
    if clock.max() - clock.min() < 0.1:
        raise ModelError("the track phase in the offset record does not switch")
    edges = crossings(time, clock, 0.5 * (clock.max() + clock.min()), False)
    if len(edges) < 3:
        raise ModelError("the offset record holds fewer than three track phases")
    period = float(np.median(np.diff(edges)))
    edges = edges[(edges >= start) & (edges + period / 4 <= time[-1])]
    if len(edges) < 4:
        raise ModelError(f"fewer than 4 track phases after {start * 1e9:g} ns in the offset record")
    sc_offset = float(np.mean(np.interp(edges, time, sc)))
    held_offset = float(np.mean(np.interp(edges + period / 4, time, held)))
    return sc_offset, held_offset - sc_offset


# Parameter file

def format_parameters(values, comments=()):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    extra = [name for name in values if name not in PARAMETER_NAMES]
    if missing or extra:
        raise ModelError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(extra) or 'none'}")
    lines = [f"# {comment}" for comment in comments]
    for name in PARAMETER_NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number")
        lines.append(f"{name} = {value:.9g}")
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in PARAMETER_NAMES:
            raise ModelError(f"line {number}: '{raw.strip()}' is not a known name = value")
        if name in values:
            raise ModelError(f"line {number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"line {number}: the value of {name} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"line {number}: the value of {name} is not finite")
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    return values
