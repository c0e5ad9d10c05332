"""Tests of the model's gain codes: parameter file, code selection and the bench's worst figures."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ROOT = os.path.join(HERE, "..")
SCRIPTS = os.path.join(ROOT, "scripts")
sys.path.insert(0, SCRIPTS)

import model_bench  # noqa: E402
import model_fit  # noqa: E402
import model_params  # noqa: E402
from model_fit import ModelError  # noqa: E402
from model_params import ParameterError  # noqa: E402

CODED = os.path.join(CASES, "model_params_codes.txt")
MISSING = os.path.join(CASES, "model_params_code_missing.txt")
GARBLED = os.path.join(CASES, "model_params_code_garbled.txt")
RUN = os.path.join(SCRIPTS, "model_run.py")
CHANNEL = os.path.join(SCRIPTS, "channel_measure.py")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("hybrid_filter_model.sv", "hybrid_filter_model_tb.sv")]

# Front end of each code in tests/cases/model_params_codes.txt
FRONT_ENDS = {
    0: (4.0, 12e6, 13e6, 0.8),
    1: (2.0, 10e6, 7e6, 0.6),
    2: (1.0, 14e6, 16e6, 1.0),
    3: (0.5, 8e6, 5e6, 0.7),
}


def text(path):
    with open(path) as handle:
        return handle.read()


class CodedParameterFile(unittest.TestCase):
    def test_every_code_is_read(self):
        print("test: a file with four front ends gives each code its own", file=sys.stderr)
        values = model_params.read_parameters(CODED)
        for code, expected in FRONT_ENDS.items():
            selected = model_params.select_code(values, code)
            got = tuple(selected[name] for name in model_params.CODE_NAMES)
            self.assertEqual(got, expected, f"gain code {code}")
            self.assertEqual(selected["ca"], values["ca"])
            self.assertEqual(selected["doc_normal_hz"], values["doc_normal_hz"])

    def test_code_zero_keeps_the_bare_names(self):
        print("test: code 0 is the file's fe_gain, pole_hz, tt_f0_hz and tt_q", file=sys.stderr)
        values = model_params.read_parameters(CODED)
        self.assertEqual(model_params.select_code(values, 0), values)
        self.assertNotIn("fe_gain_0", model_params.NAMES)

    def test_missing_code_parameter_fails(self):
        print("test: a file without tt_q_2 must fail", file=sys.stderr)
        with self.assertRaisesRegex(ParameterError, "missing tt_q_2"):
            model_params.read_parameters(MISSING)
        with self.assertRaisesRegex(ModelError, "tt_q_2"):
            model_fit.parse_parameters(text(MISSING))

    def test_garbled_code_parameter_fails(self):
        print("test: a file with pole_hz_3 in words must fail", file=sys.stderr)
        with self.assertRaisesRegex(ParameterError, "'pole_hz_3' is not a number"):
            model_params.read_parameters(GARBLED)
        with self.assertRaisesRegex(ModelError, "pole_hz_3"):
            model_fit.parse_parameters(text(GARBLED))

    def test_code_parameters_must_be_positive(self):
        print("test: a zero or negative gain, pole, f0 or Q at code 1 must fail", file=sys.stderr)
        for name in model_params.CODE_NAMES:
            for value in ("0", "-1"):
                garbled = text(CODED).replace(f"\n{name}_1 = ", f"\n{name}_1 = {value}  # was ")
                with tempfile.TemporaryDirectory() as folder:
                    path = os.path.join(folder, "params.txt")
                    with open(path, "w") as handle:
                        handle.write(garbled)
                    with self.assertRaisesRegex(ParameterError, f"'{name}_1' must be positive"):
                        model_params.read_parameters(path)

    def test_unknown_code_fails(self):
        print("test: gain codes -1, 4 and 1.5 must fail", file=sys.stderr)
        values = model_params.read_parameters(CODED)
        for code in (-1, 4, 1.5):
            with self.assertRaises(ParameterError):
                model_params.select_code(values, code)

    def test_round_trip_keeps_every_code(self):
        print("test: the bench's writer and reader keep the four front ends", file=sys.stderr)
        values = model_fit.parse_parameters(text(CODED))
        again = model_fit.parse_parameters(model_fit.format_parameters(values))
        self.assertEqual(again, values)
        self.assertEqual(again["tt_f0_hz_3"], 5e6)

    def test_overrides_name_every_code(self):
        print("test: iverilog gets each code's parameters under its own name", file=sys.stderr)
        flags = model_params.overrides(model_params.read_parameters(CODED))
        self.assertIn("-Phybrid_filter_model_tb.TT_F0_HZ_1=7000000.0", flags)
        self.assertIn("-Phybrid_filter_model_tb.POLE_HZ_3=8000000.0", flags)
        self.assertIn("-Phybrid_filter_model_tb.TT_Q=0.8", flags)


class CodeSelection(unittest.TestCase):
    def setUp(self):
        self.values = model_params.read_parameters(CODED)

    def test_section_equations_follow_the_code(self):
        print("test: each code's DC gain and 2 MHz response come from its own front end", file=sys.stderr)
        for code, (gain, pole_hz, f0_hz, q) in FRONT_ENDS.items():
            selected = model_params.select_code(self.values, code)
            dc = model_params.front_end_response(selected, 1.0, "off")
            self.assertAlmostEqual(abs(dc), gain, delta=1e-9 * gain)
            at_2mhz = model_params.front_end_response(selected, 2e6, "off")
            expected = gain * model_fit.pole_response(2e6, pole_hz) * model_fit.lowpass2_response(2e6, f0_hz, q)
            self.assertAlmostEqual(abs(at_2mhz / expected), 1.0, delta=1e-9)

    def run_model(self, code, folder):
        done = subprocess.run([sys.executable, RUN, CODED, folder, "--code", str(code)],
                              capture_output=True, text=True, timeout=900)
        self.assertEqual(done.returncode, 0, done.stderr[-2000:])
        self.assertIn(f"model_tb: gain code {code}", done.stderr)
        measured = subprocess.run([sys.executable, CHANNEL, os.path.join(folder, "multitone.dat")],
                                  capture_output=True, text=True)
        self.assertEqual(measured.returncode, 0, measured.stderr)
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in measured.stdout.splitlines()}

    def test_model_runs_at_the_chosen_code(self):
        print("test: Icarus at codes 1 and 3 gives each code's cutoff and gain from the section equations",
              file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            for code in (1, 3):
                selected = model_params.select_code(self.values, code)
                expected = model_params.figures(selected)
                gain_db = 20 * math.log10(abs(model_params.channel_response(selected, 1e6)))
                found = self.run_model(code, os.path.join(folder, f"code{code}"))
                print(f"test: code {code} cutoff {found['cutoff_mhz']:.4f} MHz, section equations "
                      f"{expected['cutoff_mhz']:.4f} MHz; gain {found['gain_db']:.2f} dB, {gain_db:.2f} dB",
                      file=sys.stderr)
                self.assertAlmostEqual(found["cutoff_mhz"] / expected["cutoff_mhz"], 1.0, delta=0.003)
                self.assertAlmostEqual(found["gain_db"], gain_db, delta=0.2)

    def test_unknown_plusarg_code_stops_the_testbench(self):
        print("test: the testbench refuses +gain_code=4", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            program = os.path.join(folder, "model.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", program, "-s", "hybrid_filter_model_tb", *SOURCES],
                           check=True, capture_output=True)
            done = subprocess.run(["vvp", "-n", program, "+gain_code=4", f"+out={folder}"],
                                  capture_output=True, text=True, timeout=300)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("gain code 4, expected 0 to 3", done.stdout + done.stderr)
        self.assertNotIn("model_tb: done", done.stdout)


class WorstOverCodes(unittest.TestCase):
    def per_code(self, cutoffs, rejections, delays):
        return {code: {"cutoff_mhz": c, "rejection_11mhz_db": r, "gd_variation_ns": d}
                for code, c, r, d in zip(model_params.CODES, cutoffs, rejections, delays)}

    def test_worst_in_both_orders(self):
        for order in (1, -1):
            print(f"test: worst of four codes, values {'rising' if order > 0 else 'falling'}", file=sys.stderr)
            cutoffs = [4.1, 4.3, 4.6, 4.9][::order]
            rejections = [33.0, 40.0, 45.0, 50.0][::order]
            delays = [20.0, 30.0, 60.0, 140.0][::order]
            found = model_bench.code_summary(self.per_code(cutoffs, rejections, delays), 45.0)
            # the transistors' 45 dB at code 0, moved by the model's worst change from code 0
            rejection = 45.0 if order > 0 else 45.0 - 17.0
            self.assertEqual(found, {"code_cutoff_low_mhz": 4.1, "code_cutoff_high_mhz": 4.9,
                                     "code_rejection_db": rejection, "code_gd_variation_ns": 140.0})

    def test_missing_code_fails(self):
        print("test: figures for three codes must fail", file=sys.stderr)
        figures = self.per_code([4.1, 4.3, 4.6, 4.9], [33.0, 40.0, 45.0, 50.0], [20.0, 30.0, 60.0, 140.0])
        del figures[2]
        with self.assertRaisesRegex(ModelError, "gain codes"):
            model_bench.code_summary(figures, 45.0)


class CodeFit(unittest.TestCase):
    def test_fit_at_each_code(self):
        frequency = np.logspace(2, 8, 301)
        for code, values in FRONT_ENDS.items():
            print(f"test: front-end fit at code {code}", file=sys.stderr)
            gain, pole_hz, f0_hz, q = values
            response = gain * model_fit.pole_response(frequency, pole_hz) * model_fit.lowpass2_response(frequency, f0_hz, q)
            fitted = model_bench.fit_code(frequency, response, code)
            for name, wanted in zip(model_params.CODE_NAMES, values):
                self.assertAlmostEqual(fitted[name] / wanted, 1.0, delta=1e-5)

    def test_poor_fit_fails(self):
        frequency = np.logspace(2, 8, 301)
        for zero_hz, reason in ((20e6, "misses by"), (6e6, "right half-plane")):
            print(f"test: a front end with a zero at {zero_hz / 1e6:g} MHz is no pole and biquad and must fail",
                  file=sys.stderr)
            response = (0.5 * (1 + 1j * frequency / zero_hz) * model_fit.pole_response(frequency, 8e6)
                        * model_fit.lowpass2_response(frequency, 5e6, 0.7))
            with self.assertRaisesRegex(ModelError, f"gain code 3.*{reason}"):
                model_bench.fit_code(frequency, response, 3)

if __name__ == "__main__":
    unittest.main()
