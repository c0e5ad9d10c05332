"""Tests of the model's parameter file, group-delay measurement and Icarus run."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
MEASURE = os.path.join(SCRIPTS, "model_measure.py")
PARAMS = os.path.join(SCRIPTS, "model_params.py")
RUN = os.path.join(SCRIPTS, "model_run.py")
CHANNEL = os.path.join(SCRIPTS, "channel_measure.py")
NOMINAL = os.path.join(HERE, "cases", "model_params_nominal.txt")
sys.path.insert(0, SCRIPTS)

import model_measure  # noqa: E402
import model_params  # noqa: E402

PERIOD = 12.5e-9
QUARTER = PERIOD / 4


def pair_tones(centres=model_measure.CENTRES):
    frequencies = np.concatenate([centres - model_measure.PAIR_OFFSET, centres + model_measure.PAIR_OFFSET])
    phases = np.pi * np.arange(len(frequencies)) ** 2 / len(frequencies)
    return frequencies, phases


def tone_record(lag, length=model_measure.WINDOW, centres=model_measure.CENTRES, start=50e-6):
    """Rows as the model testbench writes them, each tone lagging by lag(f) radians and held from each clock fall."""
    frequencies, phases = pair_tones(centres)
    time = start + (np.arange(int(round((length + 2 * PERIOD) / QUARTER))) + 0.5) * QUARTER
    clock = np.where((time % PERIOD) >= PERIOD / 2, 1.8, 0.0)
    falls = np.floor(time / PERIOD) * PERIOD
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for frequency, phase in zip(frequencies, phases):
        omega = 2 * np.pi * frequency
        source += 2e-3 * np.sin(omega * time + phase)
        output += 8e-3 * np.sin(omega * falls - lag(frequency) + phase)
    return time, clock, source, output


def write_record(path, time, clock, source, output):
    with open(path, "w") as handle:
        for row in zip(time, clock, time, source, time, output):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def delay(seconds):
    return lambda f: 2 * np.pi * f * seconds


def quadratic(low, high):
    """The lag of a group delay going from low at 0 Hz to high at 4 MHz with the square of frequency."""
    return lambda f: 2 * np.pi * (low * f + (high - low) * f ** 3 / (3 * 4e6 ** 2))


def quadratic_delay(low, high, f):
    return low + (high - low) * (f / 4e6) ** 2


class KnownDelay(unittest.TestCase):
    def delays(self, lag, **options):
        time, clock, source, output = tone_record(lag, **options)
        return model_measure.group_delays(time, clock, source, output, time[0], model_measure.WINDOW)

    def test_pure_delay(self):
        print("test: a pure 40 ns delay reads 40 ns plus the quarter period at every centre", file=sys.stderr)
        found = self.delays(delay(40e-9))
        np.testing.assert_allclose(found, 40e-9 + QUARTER, atol=1e-12)
        self.assertLess((found.max() - found.min()) * 1e9, 0.001)

    def test_rising_delay(self):
        print("test: delay rising from 40 to 52 ns, variation 11.93 ns and positive delays", file=sys.stderr)
        found = self.delays(quadratic(40e-9, 52e-9))
        expected = quadratic_delay(40e-9, 52e-9, model_measure.CENTRES) + QUARTER
        np.testing.assert_allclose(found, expected, atol=2e-12)
        self.assertAlmostEqual((found.max() - found.min()) * 1e9, 12 * (1 - (0.3 / 4) ** 2), delta=0.01)

    def test_falling_delay(self):
        print("test: the same variation with the delay falling, the other order", file=sys.stderr)
        found = self.delays(quadratic(52e-9, 40e-9))
        self.assertGreater(found[0], found[-1])
        self.assertAlmostEqual((found.max() - found.min()) * 1e9, 12 * (1 - (0.3 / 4) ** 2), delta=0.01)

    def test_doubled_curve_is_seen(self):
        print("test: twice the curve reads twice the variation", file=sys.stderr)
        single = self.delays(quadratic(40e-9, 52e-9))
        double = self.delays(quadratic(40e-9, 64e-9))
        self.assertAlmostEqual((double.max() - double.min()) / (single.max() - single.min()), 2.0, delta=0.005)

    def test_short_record_fails(self):
        print("test: a record shorter than the window", file=sys.stderr)
        with self.assertRaises(model_measure.RecordError):
            self.delays(delay(40e-9), length=60e-6)

    def test_missing_tones_fail(self):
        print("test: a record with every other pair left out", file=sys.stderr)
        with self.assertRaisesRegex(model_measure.RecordError, "no input tone"):
            self.delays(delay(40e-9), centres=model_measure.CENTRES[::2])


class CommandLine(unittest.TestCase):
    def run_measure(self, text=None, rows=None, path=None):
        with tempfile.TemporaryDirectory() as folder:
            if path is None:
                path = os.path.join(folder, "group_delay.dat")
                if rows is not None:
                    write_record(path, *rows)
                elif text is not None:
                    with open(path, "w") as handle:
                        handle.write(text)
            return subprocess.run([sys.executable, MEASURE, path], capture_output=True, text=True)

    def test_good_record(self):
        print("test: a whole record through the command line", file=sys.stderr)
        done = self.run_measure(rows=tone_record(quadratic(40e-9, 52e-9)))
        self.assertEqual(done.returncode, 0, done.stderr)
        name, value = done.stdout.strip().split(" = ")
        self.assertEqual(name, "gd_variation_ns")
        self.assertAlmostEqual(float(value), 12 * (1 - (0.3 / 4) ** 2), delta=0.01)
        self.assertIn("4.00 MHz group delay", done.stderr)

    def assert_fails(self, done, message):
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(message, done.stderr)
        self.assertNotIn("gd_variation_ns", done.stdout)

    def test_missing_record(self):
        print("test: a missing record", file=sys.stderr)
        self.assert_fails(self.run_measure(path="/nonexistent/group_delay.dat"), "cannot read")

    def test_empty_record(self):
        print("test: an empty record", file=sys.stderr)
        self.assert_fails(self.run_measure(text=""), "empty")

    def test_garbled_record(self):
        print("test: a record with a line that is not numbers", file=sys.stderr)
        self.assert_fails(self.run_measure(text="0 0 0 0 0 0\n1e-9 1.8 1e-9 x 1e-9 0\n"), "not numbers")

    def test_wrong_columns(self):
        print("test: a record of four columns", file=sys.stderr)
        self.assert_fails(self.run_measure(text="0 0 0 0\n1e-9 1.8 1e-9 0\n"), "needs 6 columns")

    def test_channel_multitone_is_not_a_delay_record(self):
        print("test: a record of the channel bench's tones instead of the pairs", file=sys.stderr)
        time = (np.arange(40000) + 0.5) * QUARTER
        clock = np.where((time % PERIOD) >= PERIOD / 2, 1.8, 0.0)
        source = sum(np.sin(2 * np.pi * f * time) for f in (1e6, 3.5e6, 4e6, 4.5e6, 5e6, 11e6))
        self.assert_fails(self.run_measure(rows=(time, clock, source, 4 * source)), "no input tone")

    def test_dead_output_is_not_finite(self):
        print("test: an output that never moves gives no phase", file=sys.stderr)
        time, clock, source, _ = tone_record(delay(40e-9))
        self.assert_fails(self.run_measure(rows=(time, clock, source, np.zeros_like(time))), "not finite")


class ParameterFile(unittest.TestCase):
    def nominal_lines(self):
        with open(NOMINAL) as handle:
            return handle.read().splitlines()

    def read(self, lines):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            return model_params.read_parameters(path)

    def replaced(self, name, text):
        return [text if line.split("=")[0].strip() == name else line for line in self.nominal_lines()]

    def test_nominal_file(self):
        print("test: the nominal parameter file reads every name once", file=sys.stderr)
        values = self.read(self.nominal_lines())
        self.assertEqual(sorted(values), sorted(model_params.NAMES))
        self.assertEqual(values["clock_hz"], 80e6)
        self.assertEqual(values["c2"], 0.2e-12)

    def test_missing_name(self):
        print("test: a parameter left out", file=sys.stderr)
        lines = [line for line in self.nominal_lines() if not line.startswith("cp2")]
        with self.assertRaisesRegex(model_params.ParameterError, "missing cp2"):
            self.read(lines)

    def test_unknown_name(self):
        print("test: a name the model does not have", file=sys.stderr)
        with self.assertRaisesRegex(model_params.ParameterError, "unknown parameter 'c3'"):
            self.read(self.nominal_lines() + ["c3 = 1e-13"])

    def test_duplicated_name(self):
        print("test: a name given twice", file=sys.stderr)
        with self.assertRaisesRegex(model_params.ParameterError, "'tt_q' is given twice"):
            self.read(self.nominal_lines() + ["tt_q = 0.8"])

    def test_non_numeric_value(self):
        print("test: a value that is not a number", file=sys.stderr)
        with self.assertRaisesRegex(model_params.ParameterError, "'ca' is not a number"):
            self.read(self.replaced("ca", "ca = 32u"))

    def test_non_finite_value(self):
        print("test: values that are not finite", file=sys.stderr)
        for text in ("nan", "inf", "-inf"):
            with self.assertRaisesRegex(model_params.ParameterError, "not finite"):
                self.read(self.replaced("fe_gain", f"fe_gain = {text}"))

    def test_line_without_value(self):
        print("test: a line with no equals sign or no value", file=sys.stderr)
        for text in ("pole_hz 12e6", "pole_hz ="):
            with self.assertRaisesRegex(model_params.ParameterError, "expected 'name = value'"):
                self.read(self.replaced("pole_hz", text))

    def test_negative_capacitance(self):
        print("test: a negative capacitance", file=sys.stderr)
        with self.assertRaisesRegex(model_params.ParameterError, "'c6' must be positive"):
            self.read(self.replaced("c6", "c6 = -0.45e-12"))

    def test_overrides(self):
        print("test: one iverilog override a name, values exact", file=sys.stderr)
        values = self.read(self.nominal_lines())
        flags = model_params.overrides(values)
        self.assertEqual(len(flags), len(model_params.NAMES))
        self.assertIn("-Phybrid_filter_model_tb.TT_F0_HZ=13000000.0", flags)
        for flag in flags:
            name, value = flag[len("-Phybrid_filter_model_tb."):].split("=")
            self.assertEqual(float(value), values[name.lower()])

    def test_command_line_fails_on_bad_file(self):
        print("test: the converter exits non-zero on a bad file", file=sys.stderr)
        done = subprocess.run([sys.executable, PARAMS, "/nonexistent/params.txt", "--overrides"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read", done.stderr)


class SectionEquations(unittest.TestCase):
    def setUp(self):
        self.values = model_params.read_parameters(NOMINAL)

    def ideal(self):
        return self.values | {"ota1_gain": 1e12, "ota2_gain": 1e12, "cp1": 0.0, "cp2": 0.0}

    def test_ideal_zeros_on_the_unit_circle(self):
        print("test: ideal OTAs put the zeros where cos(w T) = 1 - C5 C1 / (2 CA C2)", file=sys.stderr)
        found = model_params.sc_figures(self.ideal())
        angle = math.acos(1 - 10 * 9 / (2 * 32 * 4))
        self.assertAlmostEqual(found["sc_zero_mhz"], angle * 80 / (2 * math.pi), delta=1e-4)
        self.assertAlmostEqual(found["sc_zero_radius"], 1.0, delta=1e-6)

    def test_ideal_poles(self):
        print("test: ideal OTAs give pole radius sqrt(1 - C6/CB) and unity DC gain", file=sys.stderr)
        _, denominator = model_params.sc_polynomials(self.ideal())
        poles = np.roots(denominator)
        np.testing.assert_allclose(np.abs(poles), math.sqrt(1 - 9 / 30), rtol=1e-6)
        self.assertAlmostEqual(model_params.sc_figures(self.ideal())["sc_dc_gain"], 1.0, delta=1e-6)

    def test_nominal_biquad(self):
        print("test: nominal SC biquad is a low-pass near 4.3 MHz, Q 0.94, zeros near 11 MHz", file=sys.stderr)
        found = model_params.sc_figures(self.values)
        self.assertAlmostEqual(found["sc_f0_mhz"], 4.27, delta=0.01)
        self.assertAlmostEqual(found["sc_q"], 0.939, delta=0.005)
        self.assertAlmostEqual(found["sc_zero_mhz"], 11.01, delta=0.01)
        # Finite OTA 1 gain leaves (C1 + C4) C6 / A1 beside C5 C4 at DC
        self.assertAlmostEqual(found["sc_dc_gain"], 10 * 9 / (10 * 9 + 18 * 9 / 2000), delta=1e-5)
        response = np.abs(model_params.sc_response(self.values, [1e6, 4.4e6, 11.01e6, 20e6]))
        self.assertLess(response[2], 1e-2)
        self.assertLess(response[3], 0.2)

    def test_doc_lowers_the_variation(self):
        print("test: the DOC adds delay at 0.3 MHz and its preamble corner adds far more", file=sys.stderr)
        normal = model_params.group_delays(self.values)
        off = model_params.group_delays(self.values, "off")
        preamble = model_params.group_delays(self.values, "preamble")
        self.assertAlmostEqual((normal[0] - off[0]) * 1e9, 1e4 / (2 * math.pi * 0.3e6 ** 2) * 1e9, delta=0.5)
        self.assertGreater(preamble.max() - preamble.min(), 4 * (normal.max() - normal.min()))


class IcarusRun(unittest.TestCase):
    def test_nominal_model(self):
        print("test: iverilog and vvp run the nominal model; cutoff and delay variation against the "
              "section equations", file=sys.stderr)
        expected = model_params.figures(model_params.read_parameters(NOMINAL))
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, RUN, NOMINAL, folder], capture_output=True, text=True,
                                  timeout=900)
            self.assertEqual(done.returncode, 0, done.stderr[-2000:])
            times = dict(line.split(" = ") for line in done.stdout.splitlines())
            self.assertEqual(sorted(times), ["model_group_delay_cpu_s", "model_multitone_cpu_s"])
            for value in times.values():
                self.assertGreater(float(value), 0)
            print(f"test: model CPU time {times['model_multitone_cpu_s']} s multitone, "
                  f"{times['model_group_delay_cpu_s']} s group delay", file=sys.stderr)

            channel = subprocess.run([sys.executable, CHANNEL, os.path.join(folder, "multitone.dat")],
                                     capture_output=True, text=True)
            self.assertEqual(channel.returncode, 0, channel.stderr)
            figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in channel.stdout.splitlines()}
            print(f"test: cutoff {figures['cutoff_mhz']:.4f} MHz, section equations "
                  f"{expected['cutoff_mhz']:.4f} MHz", file=sys.stderr)
            self.assertAlmostEqual(figures["cutoff_mhz"] / expected["cutoff_mhz"], 1.0, delta=0.01)
            self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(4 * expected["sc_dc_gain"]), delta=0.2)

            delay = subprocess.run([sys.executable, MEASURE, os.path.join(folder, "group_delay.dat")],
                                   capture_output=True, text=True)
            self.assertEqual(delay.returncode, 0, delay.stderr)
            name, value = delay.stdout.strip().split(" = ")
            print(f"test: gd_variation_ns {float(value):.3f}, section equations "
                  f"{expected['gd_variation_ns']:.3f}", file=sys.stderr)
            self.assertEqual(name, "gd_variation_ns")
            self.assertAlmostEqual(float(value), expected["gd_variation_ns"], delta=0.1)

    def test_bad_parameters_stop_the_run(self):
        print("test: model_run exits non-zero on a parameter file with a missing name", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            with open(NOMINAL) as source, open(path, "w") as target:
                target.writelines(line for line in source if not line.startswith("ota2_gain"))
            done = subprocess.run([sys.executable, RUN, path, folder], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("missing ota2_gain", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
