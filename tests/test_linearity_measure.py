"""Tests of the two-tone intermodulation measurement on records with a known answer."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "linearity_measure.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import linearity_measure  # noqa: E402

PERIOD = 12.5e-9
LEVEL_IN = 0.0625


def synthetic(source_lines, output_lines, stop=3.2e-6, step=0.25e-9):
    """Source lines, and an output that holds its value while the clock is low and is garbage while it tracks."""
    time = np.arange(0, stop, step)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    source = sum(level * np.sin(2 * np.pi * frequency * time + phase) for frequency, level, phase in source_lines)
    tracked = sum(level * np.sin(2 * np.pi * frequency * time + phase) for frequency, level, phase in output_lines)
    falls = np.floor((time - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2
    held = np.interp(falls, time, tracked)
    track = (time % PERIOD) < PERIOD / 2
    output = np.where(track, 0.5 * np.sin(2 * np.pi * 17e6 * time), held)
    return time, clock, source, output


def in_band(low_dbc, high_dbc, gain=4.0):
    """Tones at 1.5 and 2 MHz with products at 1 and 2.5 MHz of the given levels."""
    out = gain * LEVEL_IN
    source = [(1.5e6, LEVEL_IN, 0.0), (2e6, LEVEL_IN, 0.7)]
    output = [(1.5e6, out, 0.3), (2e6, out, 1.0), (1e6, out * 10 ** (low_dbc / 20), 0.4), (2.5e6, out * 10 ** (high_dbc / 20), 1.9)]
    return synthetic(source, output)


def blockers(im3_dbc, pilot_gains=(4.0, 4.0)):
    """Blockers at 11 and 20 MHz, pilots at 1.5 and 2.5 MHz, and a product at 2 MHz of the given input-referred level."""
    gain = math.sqrt(pilot_gains[0] * pilot_gains[1])
    source = [(11e6, LEVEL_IN, 0.0), (20e6, LEVEL_IN, 0.7), (1.5e6, 0.005, 1.4), (2.5e6, 0.005, 2.1)]
    output = [(11e6, 0.02 * LEVEL_IN, 0.2), (20e6, 0.005 * LEVEL_IN, 0.5), (1.5e6, 0.005 * pilot_gains[0], 1.5),
              (2.5e6, 0.005 * pilot_gains[1], 2.3), (2e6, gain * LEVEL_IN * 10 ** (im3_dbc / 20), 0.9)]
    return synthetic(source, output)


def expected_iip3(im3_dbc):
    return LEVEL_IN * 10 ** (-im3_dbc / 40)


def write_record(path, time, clock, source, output):
    with open(path, "w") as handle:
        for row in zip(time, clock, time, source, time, output):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class KnownProducts(unittest.TestCase):
    def test_in_band_products(self):
        print("test: in-band products at -60 and -54 dBc", file=sys.stderr)
        result = linearity_measure.measure(*in_band(-60, -54), (1.5e6, 2e6), 1.2e-6, 2e-6)
        self.assertAlmostEqual(result["im3_low_dbc"], -60, delta=0.2)
        self.assertAlmostEqual(result["im3_high_dbc"], -54, delta=0.2)
        self.assertAlmostEqual(result["im3_dbc"], -54, delta=0.2)
        self.assertAlmostEqual(result["tone_out_mv"], 250, delta=1)
        self.assertAlmostEqual(result["iip3_vpeak"], expected_iip3(-54), delta=0.02 * expected_iip3(-54))

    def test_worse_product_in_either_order(self):
        print("test: the worse product is taken whichever side it lies on", file=sys.stderr)
        upper = linearity_measure.measure(*in_band(-66, -52), (1.5e6, 2e6), 1.2e-6, 2e-6)
        lower = linearity_measure.measure(*in_band(-52, -66), (1.5e6, 2e6), 1.2e-6, 2e-6)
        self.assertAlmostEqual(upper["im3_dbc"], -52, delta=0.2)
        self.assertAlmostEqual(lower["im3_dbc"], -52, delta=0.2)

    def test_factor_of_two_is_seen(self):
        print("test: a product twice as large reads 6 dB higher", file=sys.stderr)
        nominal = linearity_measure.measure(*in_band(-60, -60), (1.5e6, 2e6), 1.2e-6, 2e-6)
        doubled = linearity_measure.measure(*in_band(-60 + 20 * math.log10(2), -60), (1.5e6, 2e6), 1.2e-6, 2e-6)
        self.assertAlmostEqual(doubled["im3_dbc"] - nominal["im3_dbc"], 6.02, delta=0.2)
        self.assertAlmostEqual(nominal["iip3_vpeak"] / doubled["iip3_vpeak"], math.sqrt(2), delta=0.03)

    def test_swapped_tones_give_the_same_figures(self):
        print("test: the tone pair given in either order", file=sys.stderr)
        record = in_band(-62, -56)
        forward = linearity_measure.measure(*record, (1.5e6, 2e6), 1.2e-6, 2e-6)
        backward = linearity_measure.measure(*record, (2e6, 1.5e6), 1.2e-6, 2e-6)
        self.assertEqual(forward, backward)
        self.assertAlmostEqual(forward["im3_low_dbc"], -62, delta=0.2)

    def test_dbm_into_100_ohm(self):
        print("test: 1 V peak into 100 ohm is 5 mW", file=sys.stderr)
        self.assertAlmostEqual(linearity_measure.dbm(1.0), 10 * math.log10(5), places=6)
        self.assertAlmostEqual(linearity_measure.dbm(2.0) - linearity_measure.dbm(1.0), 6.0206, places=3)

    def test_blocker_product_referred_to_the_input(self):
        print("test: blocker product at -70 dBc at the input, pilots at a gain of 4", file=sys.stderr)
        result = linearity_measure.measure(*blockers(-70), (11e6, 20e6), 1.2e-6, 2e-6, pilots=(1.5e6, 2.5e6))
        self.assertAlmostEqual(result["gain_product_db"], 20 * math.log10(4), delta=0.05)
        self.assertAlmostEqual(result["im3_dbc"], -70, delta=0.2)
        self.assertAlmostEqual(result["iip3_dbm"], linearity_measure.dbm(expected_iip3(-70)), delta=0.1)

    def test_blocker_gain_is_the_mean_of_the_pilots(self):
        print("test: pilots at unequal gains in both orders", file=sys.stderr)
        for gains in ((3.0, 5.0), (5.0, 3.0)):
            result = linearity_measure.measure(*blockers(-70, gains), (20e6, 11e6), 1.2e-6, 2e-6, pilots=(1.5e6, 2.5e6))
            self.assertAlmostEqual(result["gain_product_db"], 20 * math.log10(math.sqrt(15)), delta=0.05)
            self.assertAlmostEqual(result["im3_dbc"], -70, delta=0.2)

    def test_missing_tone_fails(self):
        print("test: a record without the named tones", file=sys.stderr)
        with self.assertRaises(linearity_measure.RecordError):
            linearity_measure.measure(*in_band(-60, -60), (3e6, 4e6), 1.2e-6, 2e-6)

    def test_tone_off_the_bins_fails(self):
        print("test: a tone between the bins", file=sys.stderr)
        with self.assertRaises(linearity_measure.RecordError):
            linearity_measure.measure(*in_band(-60, -60), (1.5e6, 2.2e6), 1.2e-6, 2e-6)

    def test_short_record_fails(self):
        print("test: a record that ends inside the window", file=sys.stderr)
        time, clock, source, output = in_band(-60, -60)
        keep = time < 2.5e-6
        with self.assertRaises(linearity_measure.RecordError):
            linearity_measure.measure(time[keep], clock[keep], source[keep], output[keep], (1.5e6, 2e6), 1.2e-6, 2e-6)


class Records(unittest.TestCase):
    def run_script(self, path, *options):
        return subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True)

    def test_good_record_prints_figures(self):
        print("test: a whole in-band record through the command line", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "linearity.dat")
            write_record(path, *in_band(-58, -55))
            done = self.run_script(path, "--tones", "1.5e6", "2e6")
        self.assertEqual(done.returncode, 0, done.stderr)
        found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
        self.assertAlmostEqual(found["im3_dbc"], -55, delta=0.2)
        self.assertIn("iip3_dbm", found)

    def test_blocker_record_prints_figures(self):
        print("test: a whole blocker record through the command line", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "linearity_blockers.dat")
            write_record(path, *blockers(-65))
            done = self.run_script(path, "--tones", "11e6", "20e6", "--pilots", "1.5e6", "2.5e6")
        self.assertEqual(done.returncode, 0, done.stderr)
        found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
        self.assertAlmostEqual(found["im3_dbc"], -65, delta=0.2)

    def test_missing_record_fails(self):
        print("test: a missing record", file=sys.stderr)
        done = self.run_script("/nonexistent/linearity.dat", "--tones", "1.5e6", "2e6")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read the record", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        print("test: a garbled record", file=sys.stderr)
        garbled = ("0 0 0 0.03 0 0\n"
                   "1.25e-9 1.8 1.25e-9 0.031 1.25e-9 0.1\n"
                   "2.5e-9 1.8 2.5e-9 0.02x 2.5e-9 0.11\n"
                   "3.75e-9 0 3.75e-9 0.01 3.75e-9 0.12\n")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "linearity.dat")
            with open(path, "w") as handle:
                handle.write(garbled)
            done = self.run_script(path, "--tones", "1.5e6", "2e6")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not numbers", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
