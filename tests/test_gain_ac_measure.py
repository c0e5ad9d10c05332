"""Tests of the gain-step measurement on responses with a known answer."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "gain_ac_measure.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import gain_ac_measure  # noqa: E402
import model_fit  # noqa: E402
from model_fit import ModelError  # noqa: E402

FREQUENCY = np.logspace(5, 8, 61)
STEP = 20 * math.log10(2)


def front_end(gain, pole_hz, f0_hz, q, frequency=FREQUENCY):
    return gain * model_fit.pole_response(frequency, pole_hz) * model_fit.lowpass2_response(frequency, f0_hz, q)


def gain_db(gain, pole_hz, f0_hz, q):
    return 20 * math.log10(abs(front_end(gain, pole_hz, f0_hz, q, np.array([1e6]))[0]))


def run(record):
    return subprocess.run([sys.executable, SCRIPT, record], capture_output=True, text=True)


def write_record(path, responses, garble_line=None):
    """The four codes' responses as ngspice's wrdata writes them: frequency, real; frequency, imaginary; ..."""
    columns = []
    for response in responses:
        columns += [FREQUENCY, response.real, FREQUENCY, response.imag]
    lines = [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    if garble_line is not None:
        lines[garble_line] = lines[garble_line].replace("e+05", "x+05", 1)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Code 2 is 0.1 dB low with its pole 5% high and Q at 0.90, code 1's Q is
# 0.91 and code 3's f0 is 3% low
KNOWN_CODES = [(4.0, 9e6, 14e6, 0.94), (2.0, 9e6, 14e6, 0.91), (10 ** (-0.1 / 20), 9.45e6, 14e6, 0.90),
               (0.5, 9e6, 14e6 * 0.97, 0.94)]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


class Fits(unittest.TestCase):
    def test_exact_halving_has_no_step_error(self):
        print("test: gains 4, 2, 1, 0.5 on one response give no step error and no shift", file=sys.stderr)
        responses = [front_end(4.0 / 2 ** code, 9e6, 14e6, 0.94) for code in range(4)]
        fits, worst = gain_ac_measure.measure(FREQUENCY, responses)
        self.assertAlmostEqual(fits[0]["gain_db"], gain_db(4.0, 9e6, 14e6, 0.94), delta=1e-6)
        for code in range(1, 4):
            self.assertAlmostEqual(fits[code]["gain_db"], fits[0]["gain_db"] - code * STEP, delta=1e-6)
        for name in ("step_error_db", "pole_shift_pct", "f0_shift_pct", "q_shift_pct"):
            self.assertAlmostEqual(worst[name], 0, delta=1e-5)

    def test_known_shifts_and_step_error(self):
        print("test: code 2 is 0.1 dB low, code 3's pole 5% high, code 1's Q 4% low", file=sys.stderr)
        low = 10 ** (-0.1 / 20)
        responses = [front_end(4.0, 9e6, 14e6, 0.94), front_end(2.0, 9e6, 14e6, 0.94 * 0.96),
                     front_end(low, 9e6, 14e6 * 0.97, 0.94), front_end(0.5, 9e6 * 1.05, 14e6, 0.94)]
        fits, worst = gain_ac_measure.measure(FREQUENCY, responses)
        reference = gain_db(4.0, 9e6, 14e6, 0.94)
        expected = gain_db(low, 9e6, 14e6 * 0.97, 0.94) - reference + 2 * STEP
        self.assertAlmostEqual(fits[2]["step_error_db"], expected, delta=1e-5)
        self.assertLess(expected, -0.09)
        self.assertAlmostEqual(worst["pole_shift_pct"], 5, delta=1e-4)
        self.assertAlmostEqual(worst["f0_shift_pct"], -3, delta=1e-4)
        self.assertAlmostEqual(worst["q_shift_pct"], -4, delta=1e-4)
        self.assertAlmostEqual(fits[3]["pole_hz"], 9.45e6, delta=1)

    def test_stuck_code_shows_a_whole_step(self):
        print("test: code 1 stuck at code 0's gain reads +6.02 dB", file=sys.stderr)
        responses = [front_end(4.0, 9e6, 14e6, 0.94), front_end(4.0, 9e6, 14e6, 0.94),
                     front_end(1.0, 9e6, 14e6, 0.94), front_end(0.5, 9e6, 14e6, 0.94)]
        _, worst = gain_ac_measure.measure(FREQUENCY, responses)
        self.assertAlmostEqual(worst["step_error_db"], STEP, delta=1e-5)

    def test_worst_keeps_sign_in_both_orders(self):
        print("test: the worst of +1 and -3 is -3 in either order, and of +3 and -1 is +3", file=sys.stderr)
        self.assertEqual(gain_ac_measure.signed_worst([1.0, -3.0]), -3.0)
        self.assertEqual(gain_ac_measure.signed_worst([-3.0, 1.0]), -3.0)
        self.assertEqual(gain_ac_measure.signed_worst([3.0, -1.0, 0.5]), 3.0)
        self.assertEqual(gain_ac_measure.signed_worst([0.5, -1.0, 3.0]), 3.0)

    def test_shift_worst_over_codes_in_both_orders(self):
        print("test: Q shifts of -2% and +6% at codes 1 and 3, then swapped", file=sys.stderr)
        for first, last in ((0.98, 1.06), (1.06, 0.98)):
            responses = [front_end(4.0, 9e6, 14e6, 0.9), front_end(2.0, 9e6, 14e6, 0.9 * first),
                         front_end(1.0, 9e6, 14e6, 0.9), front_end(0.5, 9e6, 14e6, 0.9 * last)]
            _, worst = gain_ac_measure.measure(FREQUENCY, responses)
            self.assertAlmostEqual(worst["q_shift_pct"], 6, delta=1e-4)

    def test_response_without_a_biquad_fails(self):
        print("test: a notch where the front end should be fails the fit", file=sys.stderr)
        notch = front_end(4.0, 9e6, 14e6, 0.94) * (1 - (FREQUENCY / 3e6) ** 2)
        responses = [notch] + [front_end(4.0 / 2 ** code, 9e6, 14e6, 0.94) for code in range(1, 4)]
        with self.assertRaises(ModelError):
            gain_ac_measure.measure(FREQUENCY, responses)

    def test_one_megahertz_must_be_in_range(self):
        print("test: a sweep that stops below 1 MHz fails", file=sys.stderr)
        frequency = np.logspace(2, 5.9, 40)
        with self.assertRaises(ModelError):
            gain_ac_measure.gain_at(frequency, front_end(4.0, 9e6, 14e6, 0.94, frequency), 1e6)

    def test_three_codes_fail(self):
        print("test: three codes where four are needed", file=sys.stderr)
        with self.assertRaises(ModelError):
            gain_ac_measure.measure(FREQUENCY, [front_end(4.0, 9e6, 14e6, 0.94)] * 3)


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.responses = [front_end(*values) for values in KNOWN_CODES]

    def record(self, name, responses, garble_line=None):
        path = os.path.join(self.folder.name, name)
        write_record(path, responses, garble_line)
        return path

    def test_record_of_four_codes(self):
        print("test: the script on a record of four codes with known shifts", file=sys.stderr)
        done = run(self.record("gain_ac_codes.dat", self.responses))
        self.assertEqual(done.returncode, 0, done.stderr)
        values = figures(done.stdout)
        self.assertAlmostEqual(values["pole_mhz_code0"], 9.0, delta=1e-4)
        self.assertAlmostEqual(values["f0_mhz_code3"], 13.58, delta=1e-4)
        self.assertAlmostEqual(values["q_code1"], 0.91, delta=1e-5)
        self.assertAlmostEqual(values["pole_shift_pct"], 5, delta=1e-3)
        self.assertAlmostEqual(values["f0_shift_pct"], -3, delta=1e-3)
        self.assertAlmostEqual(values["q_shift_pct"], 100 * (0.9 / 0.94 - 1), delta=1e-3)
        self.assertLess(values["step_error_db"], -0.09)
        self.assertGreater(values["step_error_db"], -0.11)
        self.assertNotIn("step_error_db_code0", values)

    def test_missing_record_fails(self):
        print("test: a missing record", file=sys.stderr)
        done = run(os.path.join(self.folder.name, "no_such_gain_ac.dat"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        print("test: a record with a line that is not numbers", file=sys.stderr)
        done = run(self.record("gain_ac_garbled.dat", self.responses, garble_line=4))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_record_of_three_codes_fails(self):
        print("test: a record of three codes", file=sys.stderr)
        done = run(self.record("gain_ac_three_codes.dat", self.responses[:3]))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
