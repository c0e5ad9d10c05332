"""Tests of the model bench's fits, capacitor reading and parameter file."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import ModelError  # noqa: E402

FREQUENCY = np.logspace(2, 8, 301)
BAND = (0.3e6, 11e6)
UNIT = {(4.85, 4.85): 50e-15}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def front_end(gain, pole_hz, f0_hz, q, frequency=FREQUENCY):
    return gain * model_fit.pole_response(frequency, pole_hz) * model_fit.lowpass2_response(frequency, f0_hz, q)


class Fits(unittest.TestCase):
    def test_first_order_pole(self):
        print("test: first-order pole at 12 MHz, gain 0.64", file=sys.stderr)
        gain, pole_hz = model_fit.fit_pole(FREQUENCY, 0.64 * model_fit.pole_response(FREQUENCY, 12e6), BAND)
        self.assertAlmostEqual(gain, 0.64, delta=1e-6)
        self.assertAlmostEqual(pole_hz / 12e6, 1, delta=1e-6)

    def test_inverted_pole_keeps_its_sign(self):
        print("test: inverted first-order pole", file=sys.stderr)
        gain, pole_hz = model_fit.fit_pole(FREQUENCY, -2 * model_fit.pole_response(FREQUENCY, 5e6), BAND)
        self.assertAlmostEqual(gain, -2, delta=1e-6)
        self.assertAlmostEqual(pole_hz / 5e6, 1, delta=1e-6)

    def test_front_end_pole_and_biquad(self):
        for values in ((4.0, 12e6, 13e6, 0.8), (4.0, 13e6, 8e6, 1.6), (-3.0, 25e6, 11e6, 0.6)):
            print(f"test: front end gain {values[0]}, pole {values[1] / 1e6} MHz, f0 {values[2] / 1e6} MHz, Q {values[3]}",
                  file=sys.stderr)
            fitted = model_fit.fit_front_end(FREQUENCY, front_end(*values), BAND)
            for got, wanted in zip(fitted, values):
                self.assertAlmostEqual(got / wanted, 1, delta=1e-5)

    def test_front_end_fit_error_is_small_only_for_the_fit(self):
        print("test: fit error of a right and a wrong model", file=sys.stderr)
        response = front_end(4.0, 12e6, 13e6, 0.8)
        exact = model_fit.fit_error(FREQUENCY, response, lambda f: front_end(4.0, 12e6, 13e6, 0.8, f), BAND)
        self.assertLess(max(exact), 1e-9)
        wrong = model_fit.fit_error(FREQUENCY, response, lambda f: front_end(4.0, 12e6, 6.5e6, 0.8, f), BAND)
        self.assertGreater(wrong[0], 1)

    def test_unstable_biquad_fails(self):
        print("test: a biquad with negative damping must fail", file=sys.stderr)
        with self.assertRaises(ModelError):
            model_fit.fit_front_end(FREQUENCY, front_end(4.0, 12e6, 13e6, -0.8), BAND)

    def test_unstable_pole_fails(self):
        print("test: a right half-plane pole must fail", file=sys.stderr)
        with self.assertRaises(ModelError):
            model_fit.fit_pole(FREQUENCY, 1 / (1 - 1j * FREQUENCY / 12e6), BAND)

    def test_garbled_response_fails(self):
        print("test: non-finite, short and mismatched responses must fail", file=sys.stderr)
        response = front_end(4.0, 12e6, 13e6, 0.8)
        response[150] = np.nan
        with self.assertRaises(ModelError):
            model_fit.fit_front_end(FREQUENCY, response, BAND)
        with self.assertRaises(ModelError):
            model_fit.fit_pole(FREQUENCY, model_fit.pole_response(FREQUENCY, 12e6), (1e6, 1.01e6))
        with self.assertRaises(ModelError):
            model_fit.fit_pole(FREQUENCY[:-1], model_fit.pole_response(FREQUENCY, 12e6), BAND)


class Crossing(unittest.TestCase):
    def test_integrator_crossing_and_sign(self):
        for unity in (1e4, 6e5):
            print(f"test: integrator loop crossing at {unity:g} Hz, both signs", file=sys.stderr)
            loop = unity / (1j * FREQUENCY)
            crossing, sign = model_fit.unity_crossing(FREQUENCY, loop)
            self.assertAlmostEqual(crossing / unity, 1, delta=1e-9)
            self.assertEqual(sign, 1)
            crossing, sign = model_fit.unity_crossing(FREQUENCY, -loop)
            self.assertAlmostEqual(crossing / unity, 1, delta=1e-9)
            self.assertEqual(sign, -1)

    def test_lossy_integrator_sign(self):
        print("test: lossy integrator with a DC gain of 70, both signs", file=sys.stderr)
        loop = 70 / (1 + 1j * FREQUENCY / 1e4)
        crossing, sign = model_fit.unity_crossing(FREQUENCY, loop)
        self.assertAlmostEqual(crossing / (1e4 * np.sqrt(70 ** 2 - 1)), 1, delta=2e-3)
        self.assertEqual(sign, 1)
        self.assertEqual(model_fit.unity_crossing(FREQUENCY, -loop)[1], -1)

    def test_no_crossing_fails(self):
        print("test: a loop that starts below 1 or never falls through it must fail", file=sys.stderr)
        with self.assertRaises(ModelError):
            model_fit.unity_crossing(FREQUENCY, 1e-3 / (1j * FREQUENCY))
        with self.assertRaises(ModelError):
            model_fit.unity_crossing(FREQUENCY, 1e12 / (1j * FREQUENCY))
        loop = 1e4 / (1j * FREQUENCY)
        loop[3] = np.inf
        with self.assertRaises(ModelError):
            model_fit.unity_crossing(FREQUENCY, loop)


class Corner(unittest.TestCase):
    def test_integrator_corner_gives_its_rate(self):
        for rate in (1.1e4, 6.3e5):
            print(f"test: high-pass of an integrator of {rate:g} Hz around a 13 MHz biquad", file=sys.stderr)
            shaping = model_fit.lowpass2_response(FREQUENCY, 13e6, 0.8)
            highpass = 1 / (1 + rate / (1j * FREQUENCY) * shaping)
            corner = model_fit.highpass_corner(FREQUENCY, highpass)
            self.assertAlmostEqual(corner / rate, 1, delta=0.08)
            self.assertAlmostEqual(model_fit.integrator_rate(corner, 13e6, 0.8) / rate, 1, delta=0.005)

    def test_rate_from_a_known_corner(self):
        print("test: the rate that puts the corner at 0.6 MHz, solved and checked", file=sys.stderr)
        rate = model_fit.integrator_rate(0.6e6, 13e6, 0.8)
        response = 1 / (1 + rate / (1j * 0.6e6) * model_fit.lowpass2_response(0.6e6, 13e6, 0.8))
        self.assertAlmostEqual(abs(response), 1 / np.sqrt(2), delta=1e-9)
        self.assertLess(abs(rate / 0.6e6 - 1), 0.08)

    def test_corner_below_the_crossing_of_an_excess_phase_loop(self):
        print("test: a loop with a 0.7 MHz pole has its corner below its crossing", file=sys.stderr)
        loop = 7.5e5 / (1j * FREQUENCY) / (1 + 1j * FREQUENCY / 7e5)
        corner = model_fit.highpass_corner(FREQUENCY, 1 / (1 + loop))
        crossing, _ = model_fit.unity_crossing(FREQUENCY, loop)
        self.assertLess(corner, 0.9 * crossing)

    def test_bad_response_fails(self):
        print("test: a response already above -3 dB, one that never rises, and bad values must fail", file=sys.stderr)
        with self.assertRaises(ModelError):
            model_fit.highpass_corner(FREQUENCY, np.ones_like(FREQUENCY))
        with self.assertRaises(ModelError):
            model_fit.highpass_corner(FREQUENCY, 0.01 * np.ones_like(FREQUENCY))
        with self.assertRaises(ModelError):
            model_fit.highpass_corner(FREQUENCY[:-1], np.ones_like(FREQUENCY))
        with self.assertRaises(ModelError):
            model_fit.integrator_rate(-1e4, 13e6, 0.8)


class Capacitors(unittest.TestCase):
    def test_known_units(self):
        print("test: capacitors of a small netlist, one extra unit of C1 on one side", file=sys.stderr)
        units, wiring, ground = model_fit.read_capacitors(case("model_fit_core.spice"))
        self.assertEqual(units["c1"], [{(4.85, 4.85): 9}, {(4.85, 4.85): 10}])
        values, unequal = model_fit.capacitor_values(units, wiring, ground, UNIT)
        self.assertEqual(unequal, ["c1"])
        expected = {"ca": 1600e-15, "cb": 1515e-15, "c1": 485e-15, "c2": 204e-15, "c4": 450e-15,
                    "c5": 500e-15, "c6": 450e-15, "cp1": 120e-15, "cp2": 50e-15}
        for name, value in expected.items():
            self.assertAlmostEqual(values[name] / value, 1, delta=1e-9, msg=name)

    def test_equal_sides_show_no_difference(self):
        print("test: the C1 sides made equal report no difference", file=sys.stderr)
        text = case("model_fit_core.spice").replace("X10 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=10",
                                                    "X10 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=9")
        values, unequal = model_fit.capacitor_values(*model_fit.read_capacitors(text), UNIT)
        self.assertEqual(unequal, [])
        self.assertAlmostEqual(values["c1"] / 460e-15, 1, delta=1e-9)

    def test_wiring_on_a_net(self):
        print("test: wiring on the OTA input and on the SC biquad input", file=sys.stderr)
        text = case("model_fit_core.spice")
        self.assertAlmostEqual(model_fit.net_wiring(text, "ota_folded_cascode", "inp", "inn") / 14e-15, 1, delta=1e-9)
        self.assertAlmostEqual(model_fit.net_wiring(text, "sc_biquad", "inp", "inn", ("g2b",)) / 40e-15, 1, delta=1e-9)

    def test_missing_capacitor_fails(self):
        print("test: a side of C4 without units must fail", file=sys.stderr)
        with self.assertRaisesRegex(ModelError, "c4rn"):
            model_fit.read_capacitors(case("model_fit_missing.spice"))

    def test_garbled_value_fails(self):
        print("test: a garbled capacitance must fail", file=sys.stderr)
        with self.assertRaises(ModelError):
            model_fit.read_capacitors(case("model_fit_garbled.spice"))

    def test_missing_subcircuit_fails(self):
        print("test: a netlist without sc_biquad must fail", file=sys.stderr)
        with self.assertRaisesRegex(ModelError, "no subcircuit"):
            model_fit.read_capacitors(case("model_fit_core.spice"), "nokit_core")

    def test_unknown_unit_size_fails(self):
        print("test: a MIM unit of unmeasured size must fail", file=sys.stderr)
        with self.assertRaises(ModelError):
            model_fit.capacitor_values(*model_fit.read_capacitors(case("model_fit_core.spice")), {(5.0, 5.0): 54e-15})

    def test_stray_mim_on_a_virtual_ground_fails(self):
        print("test: a MIM unit from a virtual ground to an unknown net must fail", file=sys.stderr)
        text = case("model_fit_core.spice").replace(".ends sc_biquad", "X99 g1a vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85\n.ends sc_biquad")
        with self.assertRaises(ModelError):
            model_fit.read_capacitors(text)


class Offsets(unittest.TestCase):
    def test_sampled_offsets(self):
        print("test: SC biquad offset -0.6 mV, track-and-hold 0.05 mV", file=sys.stderr)
        period = 12.5e-9
        time = np.arange(0, 600e-9, 0.05e-9)
        clock = np.where((time % period) < period / 2, 1.8, 0.0)
        late = (time % period) > 0.6 * period
        sc = -0.6e-3 + 0.3 * np.where(late, np.sin(2 * np.pi * 170e6 * time), 0.0)
        held = -0.55e-3 + np.where((time % period) < period / 2, 0.2, 0.0)
        sc_offset, th_offset = model_fit.sampled_offsets(time, clock, sc, held, 400e-9)
        self.assertAlmostEqual(sc_offset, -0.6e-3, delta=1e-6)
        self.assertAlmostEqual(th_offset, 0.05e-3, delta=1e-6)

    def test_still_clock_fails(self):
        print("test: a clock that does not switch must fail", file=sys.stderr)
        time = np.arange(0, 600e-9, 0.05e-9)
        with self.assertRaises(ModelError):
            model_fit.sampled_offsets(time, np.zeros_like(time), time, time, 400e-9)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        print("test: parameter file written and read back", file=sys.stderr)
        values = model_fit.parse_parameters(case("model_fit_params.txt"))
        self.assertEqual(values["th_offset_v"], 5e-5)
        text = model_fit.format_parameters(values, ("test",))
        self.assertEqual(model_fit.parse_parameters(text), values)
        self.assertEqual(len([line for line in text.splitlines() if "=" in line]), len(model_fit.PARAMETER_NAMES))

    def test_bad_files_fail(self):
        text = case("model_fit_params.txt")
        bad = {
            "a missing name": text.replace("tt_q = 0.8\n", ""),
            "an unknown name": text + "tt_gain = 4\n",
            "a name given twice": text + "tt_q = 0.9\n",
            "a value that is no number": text.replace("tt_q = 0.8", "tt_q = high"),
            "a value that is not finite": text.replace("tt_q = 0.8", "tt_q = nan"),
            "no equals sign": text.replace("tt_q = 0.8", "tt_q 0.8"),
        }
        for reason, garbled in bad.items():
            print(f"test: parameter file with a {reason} must fail", file=sys.stderr)
            with self.assertRaises(ModelError, msg=reason):
                model_fit.parse_parameters(garbled)

    def test_writing_incomplete_parameters_fails(self):
        print("test: writing a parameter set with a name missing or not finite must fail", file=sys.stderr)
        values = model_fit.parse_parameters(case("model_fit_params.txt"))
        with self.assertRaises(ModelError):
            model_fit.format_parameters({name: value for name, value in values.items() if name != "cp2"})
        with self.assertRaises(ModelError):
            model_fit.format_parameters(values | {"cp2": float("inf")})


class AcRecord(unittest.TestCase):
    def test_garbled_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.dat")
            for reason, body in (("missing column", "1 2 1 3 1\n2 2 2 3 2\n"), ("words", "1 2 1 x\n"),
                                 ("mixed frequencies", "1 2 1 3\n2 2 3 3\n"), ("empty file", "")):
                print(f"test: .ac record with {reason} must fail", file=sys.stderr)
                with open(path, "w") as handle:
                    handle.write(body)
                with self.assertRaises(ModelError, msg=reason):
                    model_fit.read_ac(path, 1)
            print("test: a missing .ac record must fail", file=sys.stderr)
            with self.assertRaises(ModelError):
                model_fit.read_ac(os.path.join(folder, "none.dat"), 1)

    def test_complex_columns(self):
        print("test: .ac record of real and imaginary columns", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.dat")
            with open(path, "w") as handle:
                handle.write("1 0.5 1 -0.25\n2 0.4 2 -0.3\n")
            frequency, (value,) = model_fit.read_ac(path, 1)
            self.assertEqual(list(frequency), [1, 2])
            self.assertEqual(value[1], 0.4 - 0.3j)


class Simulator(unittest.TestCase):
    DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 {lower}
.control
op
let half = v(b)
echo "half = $&half"
.endc
.end
"""

    def test_figures_of_a_deck(self):
        print("test: a divider deck prints its figure", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            bench = model_bench.Bench(ROOT, folder, "", "")
            figures, _ = bench.ngspice("divider", self.DECK.replace("{lower}", "3k"))
        self.assertAlmostEqual(figures["half"], 0.75, delta=1e-9)

    def test_failed_decks_fail(self):
        cases = {"an unknown subcircuit": self.DECK.replace("r2 b 0 {lower}", "x2 b 0 nokit_resistor"),
                 "a missing vector": self.DECK.replace("v(b)", "v(c)")}
        for reason, deck in cases.items():
            print(f"test: a deck with {reason} must fail", file=sys.stderr)
            with tempfile.TemporaryDirectory() as folder:
                bench = model_bench.Bench(ROOT, folder, "", "")
                with self.assertRaises(ModelError, msg=reason):
                    bench.ngspice("broken", deck)


class Command(unittest.TestCase):
    def run_bench(self, environment):
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")], cwd=ROOT,
                              env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | environment,
                              capture_output=True, text=True, timeout=60)

    def test_outside_signoff_fails(self):
        print("test: the bench without its environment must fail", file=sys.stderr)
        result = self.run_bench({})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_missing_netlist_fails(self):
        print("test: the bench with a missing netlist must fail", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_bench({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                                     "SIGNOFF_NETLIST": os.path.join(folder, "none.spice"), "SIGNOFF_CORNER": "tt"})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read the netlist", result.stderr)

    def test_netlist_without_clock_buffer_fails(self):
        print("test: the bench with no kit clock buffer in its netlist must fail", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_bench({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                                     "SIGNOFF_NETLIST": os.path.join(CASES, "model_fit_core.spice"), "SIGNOFF_CORNER": "tt"})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("clkbuf_4", result.stderr)


if __name__ == "__main__":
    unittest.main()
