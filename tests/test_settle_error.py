"""Tests of the OTA settling measurement on synthetic held-phase records."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "settle_error.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import settle_error  # noqa: E402

PERIOD = 12.5e-9
HIGH = 6.0e-9
EARLY_OPEN = 0.2e-9
VDD = 1.8


def phases(time, held, held_start=200e-9, held_periods=3):
    """p1 high in the first half of each period, p2 in the second; one phase held long.

    Each early complement rises EARLY_OPEN before its phase falls, so the
    window of a normal pulse is HIGH - EARLY_OPEN.
    """
    offset = time % PERIOD
    p1 = (offset < HIGH).astype(float)
    p2 = ((offset >= PERIOD / 2) & (offset < PERIOD / 2 + HIGH)).astype(float)
    hold = (time >= held_start) & (time < held_start + held_periods * PERIOD)
    after = time >= held_start + held_periods * PERIOD
    if held == 1:
        p1 = np.where(hold | ((time >= held_start + held_periods * PERIOD) & (offset < HIGH) & ~after), 1.0, p1)
        p2 = np.where(hold, 0.0, p2)
    else:
        p2 = np.where(hold, 1.0, p2)
        p1 = np.where(hold, 0.0, p1)
    early1 = p1 * (np.roll(p1, -int(EARLY_OPEN / (time[1] - time[0]))) > 0)
    early2 = p2 * (np.roll(p2, -int(EARLY_OPEN / (time[1] - time[0]))) > 0)
    return VDD * p1, VDD * p2, VDD * (1 - early1), VDD * (1 - early2)


def settling_output(time, phase, tau, step, start_value):
    """Each pulse of phase starts a first-order step of the given size from start_value."""
    output = np.full_like(time, start_value)
    level = start_value
    rising = np.nonzero((phase[1:] > VDD / 2) & (phase[:-1] <= VDD / 2))[0] + 1
    for index, begin in enumerate(rising):
        end = rising[index + 1] if index + 1 < len(rising) else len(time)
        elapsed = time[begin:end] - time[begin]
        target = level + step
        output[begin:end] = target - step * np.exp(-elapsed / tau)
        level = output[end - 1]
        step = -step
    return output


def record(held, tau1, tau2, step=0.1, value=0.3):
    time = np.arange(0, 300e-9, 0.01e-9)
    p1, p2, p1eb, p2eb = phases(time, held)
    phase = p1 if held == 1 else p2
    ota1 = settling_output(time, phase, tau1, step, value)
    ota2 = settling_output(time, phase, tau2, step, value)
    return time, p1, p2, p1eb, p2eb, ota1, ota2


def write(path, columns):
    time = columns[0]
    with open(path, "w") as handle:
        for row in zip(*[item for column in columns[1:] for item in (time, column)]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(first, second):
    return subprocess.run([sys.executable, SCRIPT, first, second], capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


class KnownAnswer(unittest.TestCase):
    def test_step_error_and_window(self):
        print("test: first-order step, error exp(-W/tau) against the step", file=sys.stderr)
        columns = record(1, 0.5e-9, 1.0e-9)
        time, p1, p2, p1eb, p2eb, ota1, ota2 = columns
        window, errors, _ = settle_error.settling(time, p1, p1eb, (ota1, ota2), ("step", "step"))
        self.assertAlmostEqual(window, HIGH - EARLY_OPEN, delta=0.05e-9)
        for tau, error in zip((0.5e-9, 1.0e-9), errors):
            self.assertAlmostEqual(error, np.exp(-window / tau), delta=0.1 * np.exp(-window / tau))

    def test_value_reference(self):
        print("test: the holding OTA is judged against its final value", file=sys.stderr)
        time, p1, p2, p1eb, p2eb, ota1, ota2 = record(2, 0.5e-9, 0.5e-9, step=0.1, value=0.3)
        _, by_step, _ = settle_error.settling(time, p2, p2eb, (ota1,), ("step",))
        _, by_value, _ = settle_error.settling(time, p2, p2eb, (ota1,), ("value",))
        final = ota1[np.searchsorted(time, 240e-9)]
        self.assertAlmostEqual(by_value[0] / by_step[0], 0.1 / abs(final), delta=0.05 * 0.1 / abs(final))

    def test_tail_constant(self):
        print("test: the tail time constant of first-order steps of 0.5 and 1.0 ns", file=sys.stderr)
        for held in (1, 2):
            time, p1, p2, p1eb, p2eb, ota1, ota2 = record(held, 0.5e-9, 1.0e-9)
            phase, opening = (p1, p1eb) if held == 1 else (p2, p2eb)
            _, _, constants = settle_error.settling(time, phase, opening, (ota1, ota2), ("step", "value"))
            self.assertAlmostEqual(constants[0], 0.5e-9, delta=0.05 * 0.5e-9)
            self.assertAlmostEqual(constants[1], 1.0e-9, delta=0.05 * 1.0e-9)

    def test_nonoverlap(self):
        print("test: the gap between the phases, 0.25 ns here, taken at 10% of the supply", file=sys.stderr)
        time, p1, p2, _, _, _, _ = record(1, 0.5e-9, 0.5e-9)
        gap = settle_error.nonoverlap(time, p1, p2)
        self.assertAlmostEqual(gap, PERIOD / 2 - HIGH, delta=0.02e-9)
        self.assertAlmostEqual(settle_error.nonoverlap(time, p2, p1), gap, delta=1e-15)
        early = np.where((time % PERIOD >= HIGH) & (time % PERIOD < HIGH + 0.15e-9), VDD, p1)
        self.assertAlmostEqual(settle_error.nonoverlap(time, early, p2), PERIOD / 2 - HIGH - 0.15e-9, delta=0.02e-9)

    def test_ringing_tail(self):
        print("test: a ringing tail is fitted by its envelope", file=sys.stderr)
        time = np.arange(0, 40e-9, 0.005e-9)
        error = 0.5 * np.exp(-time / 0.7e-9) * np.abs(np.cos(2 * np.pi * 530e6 * time))
        constant = settle_error.tail_constant(time, error)
        self.assertAlmostEqual(constant, 0.7e-9, delta=0.1 * 0.7e-9)


class WorstOfAll(unittest.TestCase):
    def test_worst_in_both_orders(self):
        print("test: the worst of four errors, the slow OTA first and last", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            for slow_first in (True, False):
                taus = (1.0e-9, 0.4e-9) if slow_first else (0.4e-9, 1.0e-9)
                first, second = os.path.join(folder, "held_1.dat"), os.path.join(folder, "held_2.dat")
                write(first, record(1, *taus))
                write(second, record(2, 0.3e-9, 0.3e-9))
                result = run(first, second)
                self.assertEqual(result.returncode, 0, result.stderr)
                found = figures(result.stdout)
                parts = [value for name, value in found.items() if name.startswith("settle_ota")]
                self.assertEqual(found["settle_error_pct"], max(parts))
                slow = "settle_ota1_p1_pct" if slow_first else "settle_ota2_p1_pct"
                self.assertEqual(found["settle_error_pct"], found[slow])

    def test_slowest_tail_in_both_orders(self):
        print("test: the slowest of four tails, in p1 and then in p2", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            first, second = os.path.join(folder, "held_1.dat"), os.path.join(folder, "held_2.dat")
            for slow_in_first in (True, False):
                write(first, record(1, 0.9e-9 if slow_in_first else 0.3e-9, 0.4e-9))
                write(second, record(2, 0.4e-9, 0.3e-9 if slow_in_first else 0.9e-9))
                result = run(first, second)
                self.assertEqual(result.returncode, 0, result.stderr)
                found = figures(result.stdout)
                parts = [value for name, value in found.items() if name.startswith("settle_tau_ota")]
                self.assertEqual(len(parts), 4)
                slow = "settle_tau_ota1_p1_ns" if slow_in_first else "settle_tau_ota2_p2_ns"
                self.assertEqual(found["settle_tau_ns"], max(parts))
                self.assertEqual(found["settle_tau_ns"], found[slow])
                self.assertAlmostEqual(found["settle_tau_ns"], 0.9, delta=0.05 * 0.9)
                self.assertAlmostEqual(found["nonoverlap_ns"], (PERIOD / 2 - HIGH) * 1e9, delta=0.02)


class BadInput(unittest.TestCase):
    def test_missing_record(self):
        print("test: a missing record fails", file=sys.stderr)
        result = run("/nonexistent/held_1.dat", "/nonexistent/held_2.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_error_pct", result.stdout)

    def test_garbled_record(self):
        print("test: a record with the wrong columns fails", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "held.dat")
            with open(path, "w") as handle:
                handle.write("0 1 2\n1e-9 1 x\n")
            result = run(path, path)
            self.assertNotEqual(result.returncode, 0)

    def test_no_held_pulse(self):
        print("test: a record without a held phase fails", file=sys.stderr)
        time = np.arange(0, 300e-9, 0.01e-9)
        p1, p2, p1eb, p2eb = phases(time, 1, held_periods=0)
        output = settling_output(time, p1, 0.5e-9, 0.1, 0.3)
        with self.assertRaises(settle_error.RecordError):
            settle_error.settling(time, p1, p1eb, (output,), ("step",))

    def test_no_decay(self):
        print("test: an error that never decays below the fit span fails", file=sys.stderr)
        time = np.arange(0, 40e-9, 0.01e-9)
        with self.assertRaises(settle_error.RecordError):
            settle_error.tail_constant(time, np.full_like(time, 0.05))
        with self.assertRaises(settle_error.RecordError):
            settle_error.tail_constant(time, 0.05 * (1 + time / 40e-9))

    def test_overlapping_phases(self):
        print("test: phases that never leave a gap fail", file=sys.stderr)
        time = np.arange(0, 100e-9, 0.01e-9)
        with self.assertRaises(settle_error.RecordError):
            settle_error.nonoverlap(time, np.full_like(time, VDD), np.full_like(time, VDD))

    def test_truncated_record(self):
        print("test: a record cut inside the held pulse fails", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            columns = record(1, 0.5e-9, 0.5e-9)
            keep = columns[0] < 215e-9
            first = os.path.join(folder, "held_1.dat")
            write(first, [column[keep] for column in columns])
            second = os.path.join(folder, "held_2.dat")
            write(second, record(2, 0.5e-9, 0.5e-9))
            result = run(first, second)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("settle_tau_ns", result.stdout)


if __name__ == "__main__":
    unittest.main()
