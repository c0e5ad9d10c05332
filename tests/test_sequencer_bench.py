"""Tests of the sequencer bench's reading of testbench logs."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from sequencer_bench import BenchError, summary


def log(checks, failures, fail_lines=None):
    lines = ["mode_sequencer_tb: reset releases"]
    lines += [f"FAIL at {10 * index}.00 ns: case {index}" for index in range(failures if fail_lines is None else fail_lines)]
    lines += [f"mode_sequencer_tb: checks = {checks}", f"failures = {failures}"]
    return "\n".join(lines) + "\n"


class Summary(unittest.TestCase):
    def test_clean_log_reads_zero(self):
        print("sequencer summary: clean log")
        self.assertEqual(summary(log(393, 0), "checks", "failures"), 0)

    def test_failures_are_counted(self):
        print("sequencer summary: three failures")
        self.assertEqual(summary(log(393, 3), "checks", "failures"), 3)

    def test_reset_test_figure(self):
        print("sequencer summary: reset test")
        text = "mode_sequencer_reset_tb: samples = 1705\nFAIL at 5.00 ns: preamble is x\nunknown_outputs = 1\n"
        self.assertEqual(summary(text, "samples", "unknown_outputs"), 1)

    def test_missing_summary_fails(self):
        print("sequencer summary: log cut off before its summary")
        with self.assertRaises(BenchError):
            summary("mode_sequencer_tb: reset releases\n", "checks", "failures")

    def test_nothing_checked_fails(self):
        print("sequencer summary: zero checks")
        with self.assertRaises(BenchError):
            summary(log(0, 0), "checks", "failures")

    def test_count_disagreeing_with_fail_lines_fails(self):
        print("sequencer summary: two FAIL lines against a count of zero")
        with self.assertRaises(BenchError):
            summary(log(393, 0, fail_lines=2), "checks", "failures")

    def test_garbled_count_fails(self):
        print("sequencer summary: garbled count")
        with self.assertRaises(BenchError):
            summary("mode_sequencer_tb: checks = 393\nfailures = x3\n", "checks", "failures")

    def test_repeated_summary_fails(self):
        print("sequencer summary: two summaries in one log")
        with self.assertRaises(BenchError):
            summary(log(393, 0) + log(393, 0), "checks", "failures")


if __name__ == "__main__":
    unittest.main()
