"""Tests of the start-up settling measurement on synthetic records."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "settle_time.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import settle_time  # noqa: E402

PERIOD = 12.5e-9


def ramp_record(time_constants, stop=4e-6, glitch=0.3):
    """vdd ramps to 1.8 V in 1 us; each signal rises to 0.9 V after 1 us with its own time constant."""
    time = np.arange(0, stop, 0.1e-9)
    vdd = np.clip(time / 1e-6, 0, 1) * 1.8
    phase = time % PERIOD
    spikes = glitch * ((phase < 0.2e-9).astype(float) - ((phase >= 0.2e-9) & (phase < 0.4e-9)))
    signals = [0.9 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau)) + spikes for tau in time_constants]
    return time, vdd, np.array(signals)


def expected(tau):
    """The time from 0.9 us at which 0.9 (1 - exp(-t/tau)) comes within 50 mV of 0.9 V."""
    return 1e-6 + tau * np.log(0.9 / 0.05) - 0.9e-6


class KnownAnswer(unittest.TestCase):
    def test_single_signal(self):
        print("test: one common mode, known time constant", file=sys.stderr)
        time, vdd, signals = ramp_record([200e-9])
        found = settle_time.settle_time(time, vdd, signals, 1, PERIOD)
        self.assertAlmostEqual(found, expected(200e-9), delta=2 * PERIOD)

    def test_slowest_signal_wins_in_either_order(self):
        print("test: the slowest of two signals, in both orders", file=sys.stderr)
        for order in ([100e-9, 300e-9], [300e-9, 100e-9]):
            time, vdd, signals = ramp_record(order)
            found = settle_time.settle_time(time, vdd, signals, 2, PERIOD)
            self.assertAlmostEqual(found, expected(300e-9), delta=2 * PERIOD)

    def test_glitches_are_averaged_out(self):
        print("test: switching glitches do not count as leaving the band", file=sys.stderr)
        time, vdd, signals = ramp_record([100e-9], glitch=3.0)
        found = settle_time.settle_time(time, vdd, signals, 1, PERIOD)
        self.assertLess(found, expected(100e-9) + 3 * PERIOD)

    def test_wrong_target_is_seen(self):
        print("test: a common mode 0.1 V off never settles", file=sys.stderr)
        time, vdd, signals = ramp_record([100e-9])
        with self.assertRaises(settle_time.RecordError):
            settle_time.settle_time(time, vdd, signals + 0.1, 1, PERIOD)

    def test_final_value_target(self):
        print("test: a bias node is held to its own final value", file=sys.stderr)
        time, vdd, signals = ramp_record([100e-9])
        found = settle_time.settle_time(time, vdd, signals + 0.3, 0, PERIOD)
        self.assertAlmostEqual(found, expected(100e-9), delta=2 * PERIOD)

    def test_drift_at_the_end_is_refused(self):
        print("test: a bias node still moving at the end has no final value", file=sys.stderr)
        time, vdd, signals = ramp_record([100e-9])
        for slope in (20e3, -20e3):
            moving = signals + 0.3 + slope * time
            with self.assertRaises(settle_time.RecordError):
                settle_time.settle_time(time, vdd, moving, 0, PERIOD, drift=10e3)

    def test_slow_drift_is_accepted(self):
        print("test: a bias node moving at half the allowed slope", file=sys.stderr)
        time, vdd, signals = ramp_record([100e-9])
        found = settle_time.settle_time(time, vdd, signals + 0.3 + 5e3 * time, 0, PERIOD, drift=10e3)
        self.assertLess(found, expected(100e-9) + 3 * PERIOD)

    def test_slow_tail_is_refused(self):
        print("test: a tail of 1.5 us, 40 mV from its end at 4 us, is caught by its slope", file=sys.stderr)
        time, vdd, _ = ramp_record([100e-9])
        tail = 0.9 - 0.4 * np.exp(-np.clip(time - 1e-6, 0, None) / 1.5e-6)
        with self.assertRaises(settle_time.RecordError):
            settle_time.settle_time(time, vdd, tail[None, :], 0, PERIOD, drift=10e3)

    def test_drift_spares_the_common_modes(self):
        print("test: the drift limit applies only to signals held to their own final value", file=sys.stderr)
        time, vdd, signals = ramp_record([100e-9])
        found = settle_time.settle_time(time, vdd, signals + 2e3 * time, 1, PERIOD, drift=1e3)
        self.assertAlmostEqual(found, expected(100e-9), delta=3 * PERIOD)


class Records(unittest.TestCase):
    def run_script(self, text, half="1"):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "startup.dat")
            if text is not None:
                with open(path, "w") as handle:
                    handle.write(text)
            return subprocess.run([sys.executable, SCRIPT, path, "--half", half], capture_output=True, text=True)

    def test_good_record(self):
        print("test: a whole record through the command line", file=sys.stderr)
        time, vdd, signals = ramp_record([200e-9])
        text = "".join(f"{t:.6e} {v:.6e} {t:.6e} {s:.6e}\n" for t, v, s in zip(time, vdd, signals[0]))
        done = self.run_script(text)
        self.assertEqual(done.returncode, 0, done.stderr)
        value = float(done.stdout.split("=")[1])
        self.assertAlmostEqual(value, expected(200e-9) * 1e6, delta=0.03)

    def test_drift_through_the_command_line(self):
        print("test: the drift limit from the command line, in mV/us", file=sys.stderr)
        time, vdd, signals = ramp_record([200e-9])
        moving = signals[0] + 20e3 * time
        text = "".join(f"{t:.6e} {v:.6e} {t:.6e} {s:.6e}\n" for t, v, s in zip(time, vdd, moving))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "startup.dat")
            with open(path, "w") as handle:
                handle.write(text)
            refused = subprocess.run([sys.executable, SCRIPT, path, "--half", "0", "--drift", "10"], capture_output=True, text=True)
            accepted = subprocess.run([sys.executable, SCRIPT, path, "--half", "0", "--drift", "40"], capture_output=True, text=True)
        self.assertNotEqual(refused.returncode, 0)
        self.assertIn("still moves", refused.stderr)
        self.assertEqual(refused.stdout, "")
        self.assertEqual(accepted.returncode, 0, accepted.stderr)

    def test_missing_record_fails(self):
        print("test: a missing record", file=sys.stderr)
        done = self.run_script(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        print("test: a garbled record", file=sys.stderr)
        done = self.run_script("0 0 0 0\n1e-9 x 1e-9 0\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not numbers", done.stderr)

    def test_odd_columns_fail(self):
        print("test: a record with an odd number of columns", file=sys.stderr)
        done = self.run_script("0 0 0\n1e-9 1 0\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("pairs", done.stderr)


if __name__ == "__main__":
    unittest.main()
