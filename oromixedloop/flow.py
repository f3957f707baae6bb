"""Figures of the self-test logic's OpenROAD run: violations and worst slack of both corners.

Run by flow/run.sh as `python3 -m oromixedloop.flow --drc RPT --route-log LOG TIMING...`.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import MeasurementError

CLOCK_PERIOD_NS = 390.6
CORNERS = ("slow", "fast")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
TIMING_LINE = re.compile(r"^(setup|hold) (\w+) (\S+)$")
ANTENNA_LINE = re.compile(r"^antenna_nets (\S+)$")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def route_violations(drc_report, route_log):
    """Detailed-routing DRC violations, the larger of the router's last count and its report."""
    counts = ROUTE_VIOLATIONS.findall(route_log)
    if not counts:
        raise MeasurementError("the routing log has no final violation count")
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type:"))
    if drc_report.strip() and listed == 0:
        raise MeasurementError("the DRC report is not empty but lists no violation")
    return max(int(counts[-1]), listed)


def timing(text, corner):
    """Antenna nets, setup and hold slack (ns) from one corner's timing log."""
    found = {}
    antennas = []
    for line in text.splitlines():
        line = line.strip()
        match = TIMING_LINE.match(line)
        if match:
            check, name, value = match.groups()
            if name != corner:
                raise MeasurementError(f"{check} slack of corner {name} in the log of corner {corner}")
            if check in found:
                raise MeasurementError(f"{check} slack printed twice for corner {corner}")
            found[check] = number(value, f"{check} slack at {corner}")
        match = ANTENNA_LINE.match(line)
        if match:
            antennas.append(number(match.group(1), "antenna nets"))
    for check in ("setup", "hold"):
        if check not in found:
            raise MeasurementError(f"no {check} slack for corner {corner}")
        # An unconstrained design reports an infinite slack, and no path can have more than a period
        if not -CLOCK_PERIOD_NS < found[check] < CLOCK_PERIOD_NS:
            raise MeasurementError(f"{check} slack {found[check]} ns at {corner} is not a timed path's")
    if len(antennas) != 1 or antennas[0] < 0 or antennas[0] != int(antennas[0]):
        raise MeasurementError(f"expected one antenna count for corner {corner}")
    return int(antennas[0]), found["setup"], found["hold"]


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {text}")
    return value


def figures(drc_report, route_log, timing_logs):
    """violations, setup_slack_ns and hold_slack_ns over the corners' logs ({corner: text})."""
    missing = [corner for corner in CORNERS if corner not in timing_logs]
    if missing:
        raise MeasurementError(f"no timing log for {', '.join(missing)}")
    corners = {corner: timing(timing_logs[corner], corner) for corner in CORNERS}
    antennas = max(result[0] for result in corners.values())
    return {
        "violations": route_violations(drc_report, route_log) + antennas,
        "setup_slack_ns": min(result[1] for result in corners.values()),
        "hold_slack_ns": min(result[2] for result in corners.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("timing", nargs="+", help="timing_CORNER.log of each corner")
    args = parser.parse_args(argv)
    try:
        logs = {}
        for path in args.timing:
            match = re.search(r"timing_(\w+)\.log$", path)
            if not match:
                raise MeasurementError(f"{path} is not named timing_CORNER.log")
            logs[match.group(1)] = read(path)
        result = figures(read(args.drc), read(args.route_log), logs)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
