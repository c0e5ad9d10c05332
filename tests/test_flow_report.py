"""Tests of the flow bench's report reader on excerpts of routed runs."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "flow_report.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow_report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def with_slack(text, setup, hold):
    """A timing log with its two worst slack lines replaced."""
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


class Violations(unittest.TestCase):
    def test_clean_route(self):
        print("test: a clean route with an empty DRC report reads 0", file=sys.stderr)
        self.assertEqual(flow_report.violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")), 0)

    def test_three_violations(self):
        print("test: three listed and counted violations read 3", file=sys.stderr)
        self.assertEqual(flow_report.violations(case("flow_drc_three.rpt"), case("flow_route_three.log")), 3)

    def test_last_iteration_counts(self):
        print("test: the last iteration's count is used, not the first", file=sys.stderr)
        self.assertEqual(flow_report.router_count(case("flow_route_clean.log")), 0)
        self.assertEqual(flow_report.router_count(case("flow_route_three.log")), 3)

    def test_report_and_log_disagree(self):
        print("test: a DRC report that disagrees with the router fails", file=sys.stderr)
        with self.assertRaises(flow_report.ReportError):
            flow_report.violations(case("flow_drc_three.rpt"), case("flow_route_clean.log"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.violations(case("flow_drc_clean.rpt"), case("flow_route_three.log"))

    def test_unfinished_route(self):
        print("test: a routing log cut before the end of routing fails", file=sys.stderr)
        text = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
        with self.assertRaises(flow_report.ReportError):
            flow_report.router_count(text)

    def test_no_count(self):
        print("test: a routing log without a violation count fails", file=sys.stderr)
        text = "".join(line for line in case("flow_route_clean.log").splitlines(True) if "DRT-0199" not in line)
        with self.assertRaises(flow_report.ReportError):
            flow_report.router_count(text)

    def test_garbled_count(self):
        print("test: an unreadable violation count fails", file=sys.stderr)
        text = case("flow_route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
        with self.assertRaises(flow_report.ReportError):
            flow_report.router_count(text)

    def test_garbled_report(self):
        print("test: a DRC report with text but no entries fails", file=sys.stderr)
        with self.assertRaises(flow_report.ReportError):
            flow_report.drc_entries("bbox = (30.4850, 12.0050) - (30.7750, 12.0900) on Layer met1\n")


class Slack(unittest.TestCase):
    def test_routed_corners(self):
        print("test: routed excerpts give hold at both corners", file=sys.stderr)
        self.assertAlmostEqual(flow_report.corner_slack(case("flow_slack_slow.log")), 0.6376, places=6)
        self.assertAlmostEqual(flow_report.corner_slack(case("flow_slack_fast.log")), 0.1618, places=6)

    def test_worse_in_both_orders(self):
        print("test: the worse of setup and hold, in both orders", file=sys.stderr)
        text = case("flow_slack_slow.log")
        self.assertAlmostEqual(flow_report.corner_slack(with_slack(text, "0.3125", "2.5000")), 0.3125, places=6)
        self.assertAlmostEqual(flow_report.corner_slack(with_slack(text, "2.5000", "0.3125")), 0.3125, places=6)

    def test_negative_stays_negative(self):
        print("test: a negative slack stays negative", file=sys.stderr)
        text = case("flow_slack_fast.log")
        self.assertAlmostEqual(flow_report.corner_slack(with_slack(text, "0.4000", "-0.0730")), -0.073, places=6)
        self.assertAlmostEqual(flow_report.corner_slack(with_slack(text, "-1.2500", "0.0500")), -1.25, places=6)

    def test_missing_line(self):
        print("test: a log without its hold line fails", file=sys.stderr)
        text = "".join(line for line in case("flow_slack_fast.log").splitlines(True) if "worst slack min" not in line)
        with self.assertRaises(flow_report.ReportError):
            flow_report.corner_slack(text)

    def test_unreadable_values(self):
        print("test: INF, a doubled point and an empty value fail", file=sys.stderr)
        text = case("flow_slack_fast.log")
        for setup, hold in (("INF", "0.16"), ("7.59", "0.16.1"), ("7.59", "")):
            with self.assertRaises(flow_report.ReportError):
                flow_report.corner_slack(with_slack(text, setup, hold))

    def test_doubled_line(self):
        print("test: two setup lines fail", file=sys.stderr)
        with self.assertRaises(flow_report.ReportError):
            flow_report.corner_slack(case("flow_slack_fast.log") + "worst slack max 7.5905\n")

    def test_session_error(self):
        print("test: an error in the timing session fails", file=sys.stderr)
        with self.assertRaises(flow_report.ReportError):
            flow_report.corner_slack("[ERROR ORD-0007] 6_final.odb does not exist.\n" + case("flow_slack_fast.log"))


class Command(unittest.TestCase):
    def run_script(self, drc, route, slow, fast):
        return subprocess.run(
            [sys.executable, SCRIPT, "--drc-report", drc, "--route-log", route, "--slow", slow, "--fast", fast],
            capture_output=True, text=True)

    def test_three_figures(self):
        print("test: the command prints exactly the three figures", file=sys.stderr)
        result = self.run_script(*(os.path.join(CASES, name) for name in (
            "flow_drc_three.rpt", "flow_route_three.log", "flow_slack_slow.log", "flow_slack_fast.log")))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["violations = 3", "slack_slow_ns = 0.6376", "slack_fast_ns = 0.1618"])

    def test_negative_figure_printed(self):
        print("test: the command prints a negative slack with its sign", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            fast = os.path.join(folder, "fast.log")
            with open(fast, "w", encoding="utf-8") as handle:
                handle.write(with_slack(case("flow_slack_fast.log"), "7.5905", "-0.0312"))
            result = self.run_script(os.path.join(CASES, "flow_drc_clean.rpt"),
                                     os.path.join(CASES, "flow_route_clean.log"),
                                     os.path.join(CASES, "flow_slack_slow.log"), fast)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("slack_fast_ns = -0.0312", result.stdout.splitlines())

    def test_missing_report(self):
        print("test: a missing report fails with a message and no figures", file=sys.stderr)
        result = self.run_script(os.path.join(CASES, "flow_drc_nonexistent.rpt"),
                                 os.path.join(CASES, "flow_route_clean.log"),
                                 os.path.join(CASES, "flow_slack_slow.log"),
                                 os.path.join(CASES, "flow_slack_fast.log"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read the DRC report", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
