"""Tests of the channel measurement on synthetic records with a known answer."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "channel_measure.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import channel_measure  # noqa: E402

PERIOD = 12.5e-9
TONES_MHZ = [1.0, 3.0, 4.0, 4.5, 5.0, 5.5, 11.0]


def first_order(frequency, cutoff, gain=4.0):
    return gain / (1 + 1j * frequency / cutoff)


def synthetic(response, stop=3.2e-6, step=0.25e-9, garbage_in_track=True):
    """Source tones, and an output that holds the filtered value while the clock is low."""
    time = np.arange(0, stop, step)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    source = np.zeros_like(time)
    tracked = np.zeros_like(time)
    for index, megahertz in enumerate(TONES_MHZ):
        frequency, phase = megahertz * 1e6, 0.7 * index
        gain = response(frequency)
        source += 0.03 * np.sin(2 * np.pi * frequency * time + phase)
        tracked += 0.03 * abs(gain) * np.sin(2 * np.pi * frequency * time + phase + np.angle(gain))
    falls = np.floor((time - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2
    held = np.interp(falls, time, tracked)
    track = (time % PERIOD) < PERIOD / 2
    output = np.where(track, 0.5 * np.sin(2 * np.pi * 17e6 * time) if garbage_in_track else tracked, held)
    return time, clock, source, output


def write_record(path, time, clock, source, output):
    with open(path, "w") as handle:
        for row in zip(time, clock, time, source, time, output):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def expected_cutoff(cutoff, reference=1e6):
    """The -3 dB point below the 1 MHz gain of a first-order low-pass."""
    return cutoff * np.sqrt(2 * (1 + (reference / cutoff) ** 2) - 1)


class KnownResponse(unittest.TestCase):
    def measure(self, response, **options):
        return channel_measure.measure(*synthetic(response, **options), 1.2e-6, 2e-6)

    def test_first_order_cutoff(self):
        print("test: first-order low-pass at 4.5 MHz, gain 4", file=sys.stderr)
        result = self.measure(lambda f: first_order(f, 4.5e6))
        self.assertAlmostEqual(result["gain_db"], 20 * np.log10(abs(first_order(1e6, 4.5e6))), delta=0.05)
        self.assertAlmostEqual(result["cutoff_mhz"], expected_cutoff(4.5e6) / 1e6, delta=0.05)
        rejection = 20 * np.log10(abs(first_order(1e6, 4.5e6)) / abs(first_order(11e6, 4.5e6)))
        self.assertAlmostEqual(result["rejection_11mhz_db"], rejection, delta=0.1)

    def test_factor_of_two_moves_the_cutoff(self):
        print("test: cutoff halved and doubled", file=sys.stderr)
        nominal = self.measure(lambda f: first_order(f, 4.5e6))["cutoff_mhz"]
        lower = self.measure(lambda f: first_order(f, 2.25e6))["cutoff_mhz"]
        self.assertLess(lower, 0.6 * nominal)
        higher = self.measure(lambda f: first_order(f, 9e6))["cutoff_mhz"]
        self.assertGreater(higher, 1.6 * nominal)

    def test_attenuation_gives_negative_gain(self):
        print("test: an attenuating channel reads as a loss", file=sys.stderr)
        result = self.measure(lambda f: first_order(f, 4.5e6, gain=0.25))
        self.assertLess(result["gain_db"], -11.5)

    def test_wrong_edge_is_seen(self):
        print("test: the hold half of the clock is the one read", file=sys.stderr)
        time, clock, source, output = synthetic(lambda f: first_order(f, 4.5e6))
        good = channel_measure.measure(time, clock, source, output, 1.2e-6, 2e-6)
        swapped = channel_measure.measure(time, 1.8 - clock, source, output, 1.2e-6, 2e-6)
        self.assertGreater(abs(swapped["gain_db"] - good["gain_db"]), 1.0)

    def test_short_record_fails(self):
        print("test: a record that ends inside the window", file=sys.stderr)
        with self.assertRaises(channel_measure.RecordError):
            self.measure(lambda f: first_order(f, 4.5e6), stop=2.5e-6)


class Records(unittest.TestCase):
    def run_script(self, text=None, path=None):
        with tempfile.TemporaryDirectory() as folder:
            if path is None:
                path = os.path.join(folder, "channel.dat")
                if text is not None:
                    with open(path, "w") as handle:
                        handle.write(text)
            return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)

    def test_good_record_prints_figures(self):
        print("test: a whole record through the command line", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "channel.dat")
            write_record(path, *synthetic(lambda f: first_order(f, 4.5e6)))
            done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
        self.assertEqual(names, ["gain_db", "cutoff_mhz", "rejection_11mhz_db"])

    def test_two_tones_without_cutoff(self):
        print("test: --no-cutoff prints gain and rejection of a known response", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sc_tones.dat")
            write_record(path, *synthetic(lambda f: first_order(f, 4.5e6, gain=1.0)))
            done = subprocess.run([sys.executable, SCRIPT, path, "--no-cutoff"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
        self.assertEqual(sorted(found), ["gain_db", "rejection_11mhz_db"])
        expected = 20 * np.log10(abs(first_order(1e6, 4.5e6)) / abs(first_order(11e6, 4.5e6)))
        self.assertAlmostEqual(found["rejection_11mhz_db"], expected, delta=0.3)

    def test_missing_record_fails(self):
        print("test: a missing record", file=sys.stderr)
        done = self.run_script(path="/nonexistent/channel.dat")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read the record", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        print("test: a garbled record", file=sys.stderr)
        done = self.run_script("0 0 0 0 0 0\n1e-9 0.5 1e-9 nonsense 1e-9 0\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not numbers", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_wrong_columns_fail(self):
        print("test: a record with the wrong columns", file=sys.stderr)
        done = self.run_script("0 0 0 0\n1e-9 1 1e-9 1\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("needs 6 columns", done.stderr)

    def test_empty_record_fails(self):
        print("test: an empty record", file=sys.stderr)
        done = self.run_script("")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("empty", done.stderr)


if __name__ == "__main__":
    unittest.main()
