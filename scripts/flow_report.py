#!/usr/bin/env python3
"""Routing violations and corner slack of the mode sequencer's flow run."""

import argparse
import re
import sys

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read the {what} {path}: {error.strerror}") from error


def drc_entries(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and not count:
        raise ReportError("the DRC report is not empty but lists no 'violation type:' entry")
    return count


def router_count(text):
    """The router's last violation count, from a log that reached the end of detailed routing."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)$", text, re.MULTILINE)
    if not counts:
        raise ReportError("the routing log has no 'Number of violations' line")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.MULTILINE):
        raise ReportError("the routing log does not reach the end of detailed routing")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise ReportError(f"cannot read the violation count '{counts[-1]}'")
    return int(last)


def violations(drc_text, log_text):
    listed = drc_entries(drc_text)
    counted = router_count(log_text)
    if listed != counted:
        raise ReportError(f"the DRC report lists {listed} violations but the router counted {counted}")
    return listed


def worst_slack(text, kind):
    """The single 'worst slack max|min X' line of an OpenSTA session."""
    lines = re.findall(rf"^worst slack {kind}\b(.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(lines)}")
    value = lines[0].strip()
    if not re.fullmatch(FLOAT, value):
        raise ReportError(f"cannot read the worst {kind} slack '{value}'")
    return float(value)


def corner_slack(text):
    """The worse of the worst setup and hold slack at one corner, in ns."""
    errors = re.findall(r"^\[ERROR [^\]]*\].*$|^Error: .*$", text, re.MULTILINE)
    if errors:
        raise ReportError(f"the timing session failed: {errors[0]}")
    return min(worst_slack(text, "max"), worst_slack(text, "min"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True, help="the router's DRC report (5_route_drc.rpt)")
    parser.add_argument("--route-log", required=True, help="the detailed routing log (5_2_route.log)")
    parser.add_argument("--slow", required=True, help="the timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="the timing log at the fast corner")
    args = parser.parse_args()

    try:
        print(f"flow_report: reading {args.drc_report} and {args.route_log}", file=sys.stderr)
        count = violations(read_text(args.drc_report, "DRC report"), read_text(args.route_log, "routing log"))
        slacks = {}
        for corner in ("slow", "fast"):
            path = getattr(args, corner)
            print(f"flow_report: reading {path}", file=sys.stderr)
            slacks[corner] = corner_slack(read_text(path, f"{corner} timing log"))
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {count}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
